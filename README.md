# SPRIG

SPRIG is a library of custom standard cells for IHP SG13G2 (the ihp-sg13g2 PDK), placed in rows with
sg13g2_stdcell, and the registered 16-bit carry select adder (csla16) that proves them. The circuit follows
the dual carry adder of "Carry select adder with dual carry adder cell" (sections 2.1 to 2.3): a shared
XOR/XNOR cell drives transmission-gate multiplexers that form two sum-carry pairs.

Every cell is drawn by its own KLayout PCell from the row template in `tech/template.toml` and the rule values
of the kit's KLayout deck. Its schematic in `cells/` is written apart from the layout, and its datasheet
beside it gives the topology, the sizes and the reasons for them.

## Cells

| Cell | Function | Pins | Sites | Datasheet |
|---|---|---|---|---|
| sp_tgmux2_1 | X = S ? A1 : A0, transmission gates, select inverter inside | A0 A1 S X | 6 | [cells/sp_tgmux2_1.md](cells/sp_tgmux2_1.md) |
| sp_xnx2_1 | X = A ^ B, XN = !(A ^ B) | A B X XN | 10 | [cells/sp_xnx2_1.md](cells/sp_xnx2_1.md) |

The other cells of the library (sp_dca_1, sp_dca0_1, sp_tgmux2_2, sp_cbuf_4 and the multi-bit flip-flops)
are not drawn yet. `signoff/pending` lists them with every other open item.

## Use

You need the ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3.11 as `python3.11`, KLayout, Magic, Netgen, ngspice
and the sign-off command `signoff`. Two commands build and check the library in a fresh clone:

    make          # every cell through its PCell: build/gds, build/cdl, build/lef, build/verilog
    make check    # the cells, the project's tests and signoff run signoff/central.toml

The first of them creates the Python environment `build/venv` from `pyproject.toml` and installs the package
`sprig` in it. Both commands make it again when `pyproject.toml` is newer, and every Python step runs in it.

`sprig cell NAME --out build/` builds one cell. Each script prints its steps and their times as it runs.

To place the PCells in the KLayout application, start it with the library macro:

    klayout -rm scripts/sprig_pcells.py

The library SPRIG then holds one PCell for each cell, with the device widths as parameters.

## Sign-off

The library is signed off by `signoff`, a tool the project needs and does not contain. `make check` runs
`signoff run signoff/central.toml` on what it has just built. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item has a row in `signoff/pending` with its reason, and
SIGNOFF FAIL fails the build.

The specification's limits are the locked files `signoff/central.limits.toml` and `signoff/sprig.limits.toml`.
They are copies made with `rsync -rl --exclude pending` from the project's lock and are never edited here.

Where `signoff` cannot judge a figure as the library needs, the pending row starts with `tool:` and a check of
the project's own stands in. No such row is open today.

## CI budget

CI must end within 60 minutes on a machine with as few as 2 cores, which is 120 core-minutes at best.
The budget of `.ci/run` is therefore 100 core-minutes, split as follows.

| Step | Core-minutes |
|---|---|
| Package installation and the project's tests | 5 |
| Characterisation of the six combinational cells, two corners each | 12 |
| Characterisation of the three 4-bit and one 2-bit flip-flops, two corners each | 36 |
| Block flows of csla16_central and csla16 | 10 |
| ngspice on the extracted block, typical corner | 10 |
| Both `signoff run` configurations | 20 |
| Margin for steps that run on one core | 7 |

`.ci/run` prints its wall time and core-minutes at the end. Today it builds two cells and runs one
configuration, far inside the budget.

## Repository

| Path | Contents |
|---|---|
| sprig/ | the Python package: command line, template reader, drawing kit, PCells, view writers, checks |
| tech/template.toml | row template numbers and corners |
| cells/ | schematics (NAME.spice) and datasheets (NAME.md) |
| benches/ | ngspice decks that `signoff` runs at both corners on the extracted netlists |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/fixtures (taken from elsewhere) |
| doc/ | design review table |
