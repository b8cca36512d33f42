# LEIDA proving case

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/proving.toml
BUILT := build/proving

.PHONY: run test setup size netlist layout system bench views signoff clean

run: setup
	$(PYTHON) -m leida.cli run $(DESIGN)

test: setup
	$(PYTHON) -m pytest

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

# Copy the built schematics and bench decks over the committed ones
views: netlist
	cp $(BUILT)/netlist/*.spice netlist/
	cp $(BUILT)/benches/*.sp benches/

signoff:
	signoff run signoff/frontend.toml

clean:
	rm -rf build
