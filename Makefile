# SPRIG library build

VENV := build/venv
PYTHON := $(VENV)/bin/python
SPRIG := $(PYTHON) -m sprig.cli
STEP := scripts/step
CONFIGS := signoff/central.toml signoff/central-dca.toml
CENTRAL := sp_tgmux2_1 sp_xnx2_1 sp_dca_1
CENTRAL_FLOPS := sp_dfrbp4_1
CELLS := $(CENTRAL) $(CENTRAL_FLOPS)
comma := ,
empty :=
space := $(empty) $(empty)
CORNERS := typ,slow
OTHER_CORNERS := fast_1p32V_m40C,typ_1p50V_25C,slow_1p35V_125C,fast_1p65V_m40C
BENCH_JOBS := 3
BLOCK_CORES := $(shell nproc)

.PHONY: all cells abut extract char bench-char views block vectors corners commit-views check test signoff pending clean

all: views

# Python environment, remade when pyproject.toml changes
$(VENV)/ready: pyproject.toml
	@echo "[make] Python environment in $(VENV)"
	rm -rf $(VENV)
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# cells through their PCells: GDS, CDL, LEF and Verilog
cells: $(VENV)/ready
	@$(STEP) cells $(SPRIG) cell $(CELLS) --out build

# the combinational cells beside the flip-flops through the kit's DRC decks, outside CI, since central.toml now
# checks every pair of central cells
abut: cells
	@$(STEP) abut $(SPRIG) abut --left $(subst $(space),$(comma),$(CENTRAL)) --right $(subst $(space),$(comma),$(CENTRAL_FLOPS)) --out build/abut

# netlists with parasitics, as signoff simulates them
extract: cells
	@$(STEP) extract signoff extract signoff/central.toml $(CELLS)

# Liberty at the typical and slow corners
char: extract
	@$(STEP) char $(SPRIG) char --corner $(CORNERS) $(CELLS) --out build

# core-minutes of each cell's characterisation against its share, outside CI
bench-char: extract
	@$(STEP) bench-char $(SPRIG) bench-char $(CELLS) --out build/bench --jobs $(BENCH_JOBS)

# merged Liberty, LEF and Verilog with delays from the typical Liberty, and the Liberty of central-dca.toml
views: char
	@$(STEP) views $(SPRIG) views $(CELLS) --out build
	@$(STEP) "views of central-dca" $(SPRIG) views sp_dca_1 --part central-dca --out build

# csla16_central placed and routed, with its OpenSTA reports
block: views
	@$(STEP) "block csla16_central" $(SPRIG) block csla16_central --out build --cores $(BLOCK_CORES)

# Liberty at the kit's other corners, outside CI
corners: extract
	@$(STEP) "char at the other corners" $(SPRIG) char --corner $(OTHER_CORNERS) $(CELLS) --out build
	@$(STEP) "other corners' Liberty" $(SPRIG) views --corner $(OTHER_CORNERS) $(CELLS) --out build

# copy the built library views over the committed ones
commit-views:
	cp build/lib/sprig_typ_1p20V_25C.lib build/lib/sprig_slow_1p08V_125C.lib lib/
	cp build/lef/sprig.lef lef/
	cp build/verilog/sprig.v verilog/

test: $(VENV)/ready
	@$(STEP) tests $(PYTHON) -m pytest -v -p no:cacheprovider

# each configuration in turn, then the time of each of its checks and faults
signoff: views block
	@for config in $(CONFIGS); do \
		$(STEP) "signoff $$config" signoff run $$config || exit 1; \
		$(SPRIG) signoff-times build/signoff/$$(basename $$config .toml) || exit 1; \
	done

# Table 1 vectors on the routed block in Icarus and ngspice, and the last stage against OpenSTA
vectors: block
	@$(STEP) vectors $(SPRIG) vectors table1

pending:
	@echo "[make] open items in signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "[make] none"

check: views block vectors test signoff pending

clean:
	rm -rf build
