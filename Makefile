# LEIDA proving case

SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/proving.toml
BUILT := build/proving

# Kit tests in two halves of about equal time, run side by side
KIT_HALF := tests/test_opamp.py tests/test_spice.py

.PHONY: run test test-unit test-kit setup size netlist layout system bench views signoff clean

run: setup
	$(PYTHON) -m leida.cli run $(DESIGN)

test: test-unit test-kit

# Tests that need no kit and no EDA tool
test-unit: setup
	$(PYTHON) -m pytest -p no:cacheprovider -m "not kit"

# Tests that run ngspice, Magic or netgen on the kit, each line tagged with its half
test-kit: setup
	@set -o pipefail; \
	( $(PYTHON) -m pytest -p no:cacheprovider -m kit $(KIT_HALF) 2>&1 | sed -u 's/^/[kit 1] /' ) & first=$$!; \
	( $(PYTHON) -m pytest -p no:cacheprovider -m kit $(addprefix --ignore=,$(KIT_HALF)) 2>&1 | sed -u 's/^/[kit 2] /' ); \
	second=$$?; wait $$first; first=$$?; \
	echo "test-kit: first half exit $$first, second half exit $$second"; \
	test $$first -eq 0 -a $$second -eq 0

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

size: setup
	$(PYTHON) -m leida.cli size $(DESIGN)

netlist: setup
	$(PYTHON) -m leida.cli netlist $(DESIGN)

layout: setup
	$(PYTHON) -m leida.cli layout $(DESIGN)

system: setup
	$(PYTHON) -m leida.cli system $(DESIGN)

# Time the Python loop on one thread; this is a benchmark, not a test
bench: setup
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m leida.cli bench $(DESIGN)

# Copy the built schematics, bench decks and opamp wiring over the committed ones
views:
	cp $(BUILT)/netlist/*.spice netlist/
	cp $(BUILT)/benches/*.sp benches/
	cp $(BUILT)/opamp_wiring.spice designs/proving_opamp_wiring.spice

signoff:
	signoff run signoff/frontend.toml

clean:
	rm -rf build
