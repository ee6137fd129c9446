PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stage test check build signoff pending clean

all: stage

# the whole stage at the typical corner, figures printed
stage:
	$(SIGNOFF) sim signoff/notaboost.toml settle --corner tt

# measurement package tests; pytest's exit 5 (nothing collected) counts as a failure
test:
	$(PYTHON) -m pytest -q tests

# everything that CI runs
check: build test
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

build:
	$(PYTHON) -m compileall -q notaboost benches

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
