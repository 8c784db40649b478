# SPRIG library build

PYTHON ?= python3
SPRIG ?= $(PYTHON) -m sprig.cli
STEP := scripts/step
CONFIGS := signoff/central.toml

.PHONY: all cells check test widths signoff pending clean

all: cells

# cells through their PCells: GDS, CDL, LEF and Verilog
cells:
	@$(STEP) cells $(SPRIG) cell --all --out build

test:
	@$(STEP) tests $(PYTHON) -m pytest -v -p no:cacheprovider

# own width check from the prBoundary, in place of signoff's bounding box
widths: cells
	@$(STEP) widths $(SPRIG) widths signoff/central.limits.toml

signoff: cells
	@for config in $(CONFIGS); do $(STEP) "signoff $$config" signoff run $$config || exit 1; done

pending:
	@echo "[make] open items in signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "[make] none"

check: cells test widths signoff pending

clean:
	rm -rf build
