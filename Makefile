PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := core sampler bias
GDS ?= $(DRAWN:%=build/gds/%.gds)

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

# the drawn blocks' layouts, each drawn by its script with the kit's PCells
layout:
	@for cell in $(DRAWN); do echo "$(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds"; \
		$(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# the project's own checks of LU.b and of the space beside wide metal lines
rules:
	@for gds in $(GDS); do test -f $$gds || { echo "rules: $$gds is missing" >&2; exit 1; }; \
		echo "$(PYTHON_EXE) rules/check.py $$gds"; $(PYTHON_EXE) rules/check.py $$gds || exit 1; done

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

# Magic's extraction of each drawn block, matched with its schematic
extraction: layout
	@for cell in $(DRAWN); do echo "$(SIGNOFF) extract signoff/$$cell.toml $$cell"; \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done

# the drawn blocks' extractions with their parallel fingers as one device each, which the stage's
# benches simulate (the extracted keys in signoff/notaboost.toml)
fingers: extraction
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/fingers/$$cell.spice || exit 1; done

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
