# SPRIG library build

VENV := build/venv
PYTHON := $(VENV)/bin/python
SPRIG := $(PYTHON) -m sprig.cli
STEP := scripts/step
CONFIGS := signoff/central.toml

.PHONY: all cells check test signoff pending clean

all: cells

# Python environment, remade when pyproject.toml changes
$(VENV)/ready: pyproject.toml
	@echo "[make] Python environment in $(VENV)"
	rm -rf $(VENV)
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# cells through their PCells: GDS, CDL, LEF and Verilog
cells: $(VENV)/ready
	@$(STEP) cells $(SPRIG) cell --all --out build

test: $(VENV)/ready
	@$(STEP) tests $(PYTHON) -m pytest -v -p no:cacheprovider

signoff: cells
	@for config in $(CONFIGS); do $(STEP) "signoff $$config" signoff run $$config || exit 1; done

pending:
	@echo "[make] open items in signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "[make] none"

check: cells test signoff pending

clean:
	rm -rf build
