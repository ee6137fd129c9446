PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS ?= build/gds/core.gds

.PHONY: all stage test check build layout extraction fingers rules signoff pending crossings views wires wires-update datasheet clean

all: stage

# the whole stage at the typical corner, figures printed
stage: fingers
	$(SIGNOFF) sim signoff/notaboost.toml settle --corner tt

# measurement package and rule check tests; pytest's exit 5 (nothing collected) counts as a failure
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs
check: build test rules
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

build: layout wires fingers
	$(PYTHON) -m compileall -q notaboost benches rules layout crossings

# the core's layout, drawn by its script with the kit's PCells
layout:
	$(PYTHON_EXE) layout/core.py $(GDS)

# the project's own checks of LU.b and of the space beside wide metal lines
rules:
	@test -f $(GDS) || { echo "rules: $(GDS) is missing" >&2; exit 1; }
	$(PYTHON_EXE) rules/check.py $(GDS)

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench at the crossings beyond the five corners, outside CI;
# writes doc/crossings.rst and fails where a row is missed
crossings: fingers
	$(PYTHON) crossings/run.py

# Magic's extraction of the drawn core, matched with its schematic
extraction: layout
	$(SIGNOFF) extract signoff/core.toml core

# the drawn core's extraction with its parallel fingers as one device each, which the stage's
# benches simulate (the extracted key of core in signoff/notaboost.toml)
fingers: extraction
	$(PYTHON) layout/core_fingers.py build/extracted/core.spice build/fingers/core.spice

# the drawn core's capacitance for the loop benches, typed out from its extraction into build/;
# signoff holds the committed copy in benches/ equal to it, and `make wires-update` renews that copy
wires: extraction
	$(PYTHON) benches/core_wires.py build/extracted/core.spice build/wires/core_wires.spice

wires-update: wires
	cp build/wires/core_wires.spice benches/core_wires.spice

# noise and the model of both modes at every corner on the schematics of the core's blocks, outside
# CI, for the datasheet's comparison with the extracted core
views: fingers
	$(SIGNOFF) sim signoff/notaboost.toml noise noise_fast model model_fast --schematic --samples 0 --out build/views

# tables and curves of doc/datasheet.rst from the stage's last signoff run, and from `make views`
# where it has been run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/notaboost $(if $(wildcard build/views/spec),--views build/views)

clean:
	rm -rf build
