# Isotail: cells into build/, then sign-off.

VENV ?= .venv
PYTHON := $(VENV)/bin/python
ISOTAIL := $(VENV)/bin/isotail
STAGE := python3 .ci/stage.py
CELLS := stscl_buf
SOURCES := $(wildcard isotail/*.py isotail/views/*.py rules/*.toml)
BUDGET := tests/cases/stscl_dff1.spice tests/cases/stscl_dff4.spice

.PHONY: all setup cells rules signoff unit test views clean

all: cells signoff

setup:
	bash .ci/setup

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.py $(SOURCES)
	$(ISOTAIL) synth $< --out build/

signoff: cells
	@mkdir -p build
	$(STAGE) signoff "$(words $(CELLS)) cells" signoff run signoff/isotail.toml
	@echo "pending rows:"
	@grep -v '^#' signoff/pending | grep . || true

rules:
	@mkdir -p build
	$(STAGE) rules "$$(grep -c '^"' rules/sg13g2.toml) rules" $(ISOTAIL) rules --check

unit:
	@mkdir -p build
	$(STAGE) unit "$$(ls tests/test_*.py | wc -l) test files" $(PYTHON) -m pytest -q tests

test:
	@mkdir -p build
	rm -rf build/gds build/lef build/spice build/reports
	$(STAGE) synth "$(words $(CELLS)) cells" $(MAKE) --no-print-directory cells
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff

# copy freshly built views over the committed ones, after a deliberate change
views: cells
	cp build/lef/*.lef lef/
	cp build/spice/*.spice spice/

clean:
	rm -rf build
