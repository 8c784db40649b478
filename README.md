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
| sp_xnx2_1 | X = A ^ B, XN = !(A ^ B), switching together | A B X XN | 10 | [cells/sp_xnx2_1.md](cells/sp_xnx2_1.md) |
| sp_dca_1 | two sum-carry pairs from X, XN and CI1 or CI2, X = !XN | A X XN CI1 CI2 S1 CO1 S2 CO2 | 17 | [cells/sp_dca_1.md](cells/sp_dca_1.md) |
| sp_dfrbp4_1 | four D flip-flops with active-low asynchronous reset, one clock path | D0-D3 CLK RESET_B Q0-Q3 Q_N0-Q_N3 | 109 | [cells/sp_dfrbp4_1.md](cells/sp_dfrbp4_1.md) |

The other cells of the library (sp_dca0_1, sp_tgmux2_2, sp_cbuf_4, sp_dfrbp2_1, sp_dfrbp4_2 and sp_sdfrbp4_1)
are not drawn yet. `signoff/pending` lists them with every other open item.

## Use

You need the ihp-sg13g2 PDK under `$PDK_ROOT`, Python 3.11 as `python3.11`, KLayout, Magic, Netgen, ngspice
and the sign-off command `signoff`. Two commands build and check the library in a fresh clone:

    make          # the cells, their extracted netlists, Liberty at two corners and the library views
    make check    # the same, then csla16_central and its vectors, the project's tests and every signoff configuration

The first of them creates the Python environment `build/venv` from `pyproject.toml` and installs the package
`sprig` in it. Both commands make it again when `pyproject.toml` is newer, and every Python step runs in it.

`make` runs these steps, which you can also run one at a time. Each prints its steps and their times.

| Step | Command | Output in build/ |
|---|---|---|
| Layout and cell views | `sprig cell NAME --out build` | gds/, cdl/, lef/ and verilog/ for each cell |
| Extraction | `signoff extract signoff/central.toml NAME` | extracted/NAME.spice |
| Characterisation | `sprig char --corner typ,slow NAME` | lib/CORNER/NAME.lib, with the runs in char/NAME/CORNER/ |
| Library views | `sprig views NAME ...` | lib/sprig_CORNER.lib, lef/sprig.lef, verilog/sprig.v |
| Liberty of a sign-off configuration | `sprig views NAME ... --part CONFIG` | lib/CONFIG/sprig_CORNER.lib |
| Kit comparison | `sprig compare NAME KITCELL` | compare/NAME_KITCELL_CORNER/table.md |
| Adder RTL | `sprig rtl csla16_central` | rtl/csla16_central.v |
| Routed block | `sprig block csla16_central` | block/csla16_central/ |
| Table 1 vectors | `sprig vectors table1` | vectors/ |

`make corners` characterises the cells at the kit's four other corners (fast_1p32V_m40C, typ_1p50V_25C,
slow_1p35V_125C and fast_1p65V_m40C) and writes their Liberty to `build/lib/sprig_CORNER.lib`. It runs outside
CI, its Liberty is not committed, and no `signoff` configuration re-simulates it yet.

`make bench-char` characterises the four cells again in `build/bench`, three processes at a time, and writes
`build/bench/char.md`, which gives the core-minutes of every cell and corner and sets each cell's total against
its share. The guide Characterisation cost describes the table and gives a recorded run.

The library views are committed in `lib/`, `lef/` and `verilog/`. After a change that moves them, run
`make commit-views` and commit the result. `signoff` compares the committed views with the ones just built.

To place the PCells in the KLayout application, start it with the library macro:

    klayout -rm scripts/sprig_pcells.py

The library SPRIG then holds one PCell for each cell, with the device widths as parameters.

## Characterisation

`sprig char` runs one ngspice session for each cell and corner, on the netlist that `signoff extract` writes,
with the kit's models (cornerMOSlv.lib, sections mos_tt and mos_ss). Corners run in parallel as separate
processes, and each ngspice run is single-threaded in its own folder. A failed ngspice run, a missing
crossing or an output that has not settled stops the command, and nothing is written for that cell.

| Item | Setting |
|---|---|
| Corners | typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C) |
| Units | ns, pF, V, uA, kohm and pW, as in the kit's Liberty |
| Thresholds | delay at 50%, slew from 20% to 80%, slew_derate_from_library 1 |
| Grid | the kit's 7 input slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF) |
| Driver | a straight ramp, whose 20 to 80% time is the table's input slew |
| Side inputs | each table holds the slowest side state that its `when` allows at every entry |
| Pin capacitance | charge over swing at the smallest load and the second slew, the larger of the side states that the delay tables simulate, which is not always the largest (X of sp_dca_1 draws more charge with A, CI1 and CI2 high, and XN with them low) |
| Internal power | supply energy per output edge, less leakage and less the load's CV2 where the supply charged the load |
| Leakage states | every legal input state, from every source at VDD |
| Simulator | trapezoidal integration with trtol 1, reltol 1e-4 and chgtol 1e-15, steps of at most 1 ns, 15 ns for each edge to settle (30 ns for sp_xnx2_1, whose restoring devices are small) |

Every cell and corner is one deck. It holds one instance for each arc, sensitising side state and load,
each with its own supply and input source, and ngspice repeats the transient for each input slew. The
leakage and probe instances form a second circuit, which the same session loads after the transients, so
that they cost no time steps. An arc whose sense changes with the side state (the select of sp_tgmux2_1, either input of sp_xnx2_1) is split by
`when`. The supply counts as charging a rising output when a small current drawn from that output in its
final state comes from VDD and not from an input.

Two kinds of cell need more. Where two inputs are always each other's inverse (X and XN of sp_dca_1), the
follower is driven with the inverse ramp of its leader, only legal input states are simulated, and the
follower's arcs copy the leader's with the sense turned over. Where the outputs cannot load each other
(sp_dca_1, whose outputs are pass-gate nodes), or where the outputs load each other and the block loads
both alike (X and XN of sp_xnx2_1 meet in its feedback pair, and one sp_dca_1 loads both), one instance times
every output that an input edge moves, all at the same load, and the edge's energy is shared among them.
Other cells time each output with the smallest load of the grid on the others.

A transmission-gate data input passes its load to X, so the capacitance of A0 and A1 of sp_tgmux2_1 holds
the smallest load of the grid (0.001 pF), and the Liberty says so in a comment on the pin.

### Flip-flops

A flip-flop is characterised in three parts, with every bit of the cell in each transient:

| Part | Method |
|---|---|
| Delay tables | for each input slew, one transient for each group of four loads, one load on each bit, with a sequence of 35 edges (29 after the first group of loads, which alone times the pin figures): CLK to Q and Q_N both ways with every bit moving, and RESET_B to Q and Q_N with CLK low and with CLK high for each half of the bits, the other half holding Q low; each arc keeps its slowest sample |
| Constraints | setup and hold of each D, recovery and removal of RESET_B against CLK, and the minimum pulse widths of CLK (high and low) and RESET_B (low), each found to 2 ps on the kit's 4 by 4 constraint grid (0.0186, 0.51636, 1.263 and 2.5074 ns for the constrained and the clock edge) |
| Pins | capacitance as charge over swing at the second slew, the clock's energy with D held, the data pins' energy split by `when` (CLK low, CLK high, cleared), and leakage in 7 states after 400 ns of quiet |

The bits of a cell share one table for each arc. Each entry is measured on the bit that carried that load in
its transient, and a load carried by two bits keeps the slower one. Output loads turn between the bits from
one slew to the next. The energy of an edge is shared equally by the outputs that it moves, whatever their
loads, and the CV2 of each load that the supply charged is taken off first. Each RESET_B arc is timed with
half of the bits clearing (bits 0 and 1, or bits 2 and 3) and the others already low, and the Liberty says so
in a comment above the arc. The clear of every bit at once is measured in the same transients and given in
the datasheet.

A constraint holds where clock-to-Q (or clear-to-Q) is pushed out by at most 10% of its delay with ample
margin and Q ends within 10% of VDD from its rail; a removal holds while Q stays within 10% of VDD from 0.
Every trial is a segment of one long transient of one instance, which opens with a clock edge or a clear that
sets a known state and closes with CLK low, and each step of the searches runs one such transient. The four
bits of a setup and hold segment carry four kinds of search at one grid point, rotated so that each bit meets
each kind, so every bit shares one table per constraint. A trial gives a measure as well as a pass or fail:
the push-out as a share of the reference delay, or the largest excursion as a share of VDD. A search first
tries the ends of a bracket around its guess, which comes from the cell's own clock-to-Q at the smallest slew
in the same run. It then aims at the value where the measure reaches 10%, on a straight line through the
logarithms of the two nearest measures, and tries a pair of values 2 ps apart around it, so that a pass and a
fail 2 ps apart end the search. Where no line can be drawn, or two aimed steps in a row leave it open, the
search halves its interval or moves its bracket. Where ngspice passes a value and fails one above it, the
higher fail wins, so that the value found stays on the safe side. The clock-to-Q that sets the push-out comes
from the delay tables at the smallest load, on a straight line between the two nearest slews for 0.51636 ns.

The flip-flop decks use trapezoidal integration with trtol 1, reltol 1e-3 and chgtol 1e-15, and steps of at
most 0.5 ns. A deck that stops on a time step too small runs again with gear integration, which the result
names, and the leakage run always uses gear, because its steps of 5 ns ring with the trapezoidal rule.

The Liberty depends on the extracted netlist, the models and these settings alone: no search starts from a
committed or earlier result, and two runs on the same sources give the same file.

A cell needs at least four bits, one for each kind of setup and hold at every grid point. `sprig compare`
therefore characterises the one-bit sg13g2_dfrbp_1 without constraints and takes its setup and hold from the
kit's Liberty.

The Verilog models take their specify delays from the typical Liberty, at the entry of the second input
slew (0.0966 ns) and the second load (0.0234 pF). `sprig cell` reads them from the cell's freshly
characterised Liberty where there is one, and otherwise from the committed library, and the model's header
names the file.

## csla16_central

csla16_central is the registered 16-bit carry select adder built from the four central cells and kit cells,
so that the central cells are placed, routed and signed off before the rest of the library exists. Its stages
are 2, 2, 3, 4 and 5 bits wide (bits 0-1, 2-3, 4-6, 7-10 and 11-15), and each stage is selected by its
carry-in C.

| Part | Cells |
|---|---|
| Every bit | sp_xnx2_1 for X and XN, sp_dca_1 for both sum-carry pairs, sp_tgmux2_1 for the sum (A0 = S1, A1 = S2, S = C) |
| First bit of a stage | sp_dca_1 with CI1 tied low and CI2 tied high |
| Restoring pair | two sg13g2_inv_1 on each of CO1 and CO2, after every second carry TG while at least two TGs follow |
| Stage carry | sp_tgmux2_1 (A0 = last CO1, A1 = last CO2, S = C) and sg13g2_buf_4, whose output is the next stage's C |
| Registers | thirteen sp_dfrbp4_1: four for A, four for B, four for S, and one for CI (D0) and CO (D1) with D2 and D3 tied low |

| Port | Direction | Width |
|---|---|---|
| CLK | input | 1 |
| RESET_B | input, active low, clears every register | 1 |
| A, B | input | 16 each |
| CI | input | 1 |
| S | output | 16 |
| CO | output | 1 |

The restoring pairs fall after bit 5 (stage 4-6), bit 8 (stage 7-10), and bits 12 and 14 (stage 11-15).

### RTL

`sprig rtl csla16_central` writes the structural Verilog from the split, which it takes as a list
(`--split 2,2,3,4,5`), and from the number of carry TGs between restoring pairs (`--interval 2`). Every
instance carries `(* keep *)`, so Yosys maps nothing in the adder itself. The committed `rtl/csla16_central.v`
is this output, and the `rebuilt` check of `signoff/central.toml` compares it with the one that `sprig block`
writes.

### Place and route

`sprig block csla16_central --cores N` first proves in Yosys that the adder between its registers equals
{CO, S} = A + B + CI, with each cell's Liberty function, and then runs OpenROAD-flow-scripts from synthesis
(Yosys with read_slang) to the merged GDS, with the configuration in `flow/csla16_central/`. The platform
needs these settings:

| Setting | Reason |
|---|---|
| ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS with CORNERS = typ slow | the platform leaves ADDITIONAL_LIBS out of LIB_FILES |
| set_dont_touch on every datapath instance, before the floorplan and again after the PDN step (`flow/keep.tcl`) | global placement removes buffers, such as each stage's sg13g2_buf_4, and the PDN step skips instances that are dont_touch |
| no dont_touch on the registers | the resizer must buffer RESET_B and CLK at their pins, and stops with RSZ-3006 where a load is dont_touch |
| MAKE_TRACKS = `flow/tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, where the shipped script swaps them |
| FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 | decap cells break M1.b |
| DIE_AREA 141.12 by 138.60 um, CORE_AREA from (20.16, 20.16) | the power ring stops with PDN-0185 on a core narrower than about 79 um, and the core sits on the 0.48 by 0.42 grid |
| OR_SEED = 7 | the only seed of the flow |

The command then reads the final database in OpenROAD (`flow/report.tcl`) and fails unless the block holds as
many of each sprig cell as the RTL and at least as many of each kit cell, every supply pin of every instance
is on a net, the flow logs read the sprig Liberty at both corners, and OpenSTA times a path through an
sp_dca_1 carry at both corners. It writes these files to `build/block/csla16_central/`:

| File | Contents |
|---|---|
| csla16_central.gds, .odb, .def, .v, .spef, .sdc | the routed block, its final netlist and the flow's parasitics |
| summary.json | instances of each master, core and die size, cell area without fill, unconnected supply pins, worst setup and hold slack at each corner |
| sta_typ_max.rpt, sta_slow_max.rpt (and _min) | OpenSTA's worst setup (hold) path at each corner, with the flow's SPEF and propagated clocks |
| sta_typ_dca.rpt, sta_slow_dca.rpt | the worst path through a CO1 pin of sp_dca_1 |
| power_typ.rpt, power_slow.rpt | OpenSTA's power with its default activity, not a simulated workload |
| orfs/ | the flow's own logs, reports and results |

### Vectors

`sprig vectors table1` (`make vectors`) runs the six vectors of Table 1 of the dual carry adder paper on the
routed csla16_central, at gate level in Icarus Verilog and on the block as extracted by Magic in ngspice at the
typical corner, and sets the clock period from the ngspice delays. The vector guide in `doc/` describes the
runs and gives a recorded one.

### Recorded block

`make block` and `make vectors` on 2026-12-21, at commits 13a1533 and 4cfa107 (the block's sources are the
same in both), gave these figures.

| Figure | Value |
|---|---|
| Core | 100.8 by 94.5 um, 9525.6 um2 |
| Cells | 145 without fill (87 of the RTL, 52 port buffers, 3 clock buffers, 1 sg13g2_inv_2 that balances the clock tree, 2 ties), 1650 with fill |
| Cell area | 4185.8 um2 without fill, 44% of the core |
| Worst setup path, OpenSTA | 1.970 ns at typ and 3.240 ns at slow from the CLK port to carry_reg D1 |
| Setup and hold slack at the SDC's 5 ns | 3.080 and 0.340 ns at typ, 1.820 and 0.231 ns at slow |
| Flow | 118 s wall and 2.50 core-minutes on 2 cores, synthesis to merged GDS and reports |
| Vectors, ngspice | every sum right in both models, worst delay 2543.6 ps (vector 2), period 3.2 ns at typ |
| OpenSTA against ngspice | 1.358 on the carry of vector 2, above 1.25 and listed |

The SDC's 5 ns clock only guides the flow. At the typical corner the block's period is the one that `sprig
vectors` takes from ngspice. At the slow corner the block fails at that period of 3.2 ns, because the carry
of Table 1 vector 2 is not captured, and OpenSTA's worst setup path there takes 3.240 ns alone.

## Sign-off

The library is signed off by `signoff`, a tool the project needs and does not contain. `make check` runs
`signoff run signoff/central.toml` (the four central cells and csla16_central) and then
`signoff run signoff/central-dca.toml` (sp_dca_1 with its planted faults) on what it has just built. The CI
guide in `doc/` says why sp_dca_1 is judged twice and what each configuration costs. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item has a row in `signoff/pending` with its reason, and
SIGNOFF FAIL fails the build.

The specification's limits are the locked files `signoff/central.limits.toml` and `signoff/sprig.limits.toml`.
They are copies made with `rsync -rl --exclude pending` from the project's lock and are never edited here.

Where `signoff` cannot judge a figure as the library needs, the pending row starts with `tool:` and a check of
the project's own stands in. The rows for the split into two configurations are described in the CI guide.
Another is `brief:tool:arcs_shared_outputs`. Because X and XN of
sp_xnx2_1 load each other, the arcs check accepts a slew of that cell anywhere between the other output at 1 fF
and at the table's load, and it passed the fall slew from B to X with A low at 2.5074 ns and 0.108 pF scaled by
0.7. `tests/test_entrycheck.py` covers the row. It re-simulates that entry by the characteriser's own
definition, both outputs at the table's load, and passes within 5% or 2 ps, whichever is larger. You can run
the same check on other entries of a combinational cell without paired inputs, where `when` fixes every other
input, with index positions counted from 0:

    build/venv/bin/python -m sprig.entrycheck build/lib/sprig_typ_1p20V_25C.lib sp_xnx2_1 B X fall_transition 6 4 --when '!A'

It prints the table value against ngspice and exits with 0 for a pass, 1 for a fail and 2 where it cannot run.

### Abutment across configurations

`signoff` checks the abutment of the row cells of one configuration only. signoff/central.toml lists every
central cell, so its own check covers them. The further cells will be signed off in another configuration, and
`make abut`, which runs outside CI, checks two groups of cells against each other with the same decks:

    build/venv/bin/python -m sprig.cli abut --left sp_tgmux2_1,sp_xnx2_1,sp_dca_1 --right sp_dfrbp4_1 --out build/abut

Every cell of the first group is placed beside every cell of the second, in both orders and in both horizontal
orientations (R0 and MY), which gives 8 slots for each pair of cells. Each slot is repeated in a row above and a
row below, with the order reversed and mirrored (MX), so that the cells also meet across the VDD and the VSS
rail. The slots are 10 sites apart, so a violation belongs to one slot, and the command prints the slot of each.
The array is written to `build/abut/abutment.gds`, and the kit's decks run on it three times, one thread each,
as `signoff` runs them on its own array:

| Run | Deck | Mode | Switches besides no_recommended=false |
|---|---|---|---|
| back | ihp-sg13g2.drc | flat | no_feol |
| extra | rule_decks/sg13g2_maximal.drc | flat | none |
| front | ihp-sg13g2.drc | deep | no_beol, no_offgrid, no_angle, no_pin, no_forbidden |

Each run leaves NAME.lyrdb, NAME.log and the command line in NAME.cmd. The check passes only when every report
reads back with zero items. A deck that exits non-zero and a report that is missing or cannot be parsed fail
it. On 2026-12-20 the four central cells passed, and `make abut` took 70.6 s of wall time and 71 s of CPU time.
`tests/test_abutment.py` runs a planted case through the back deck alone.

## CI budget

CI must end within 60 minutes on a machine with as few as 2 cores. The whole of `make check` must therefore fit
in 100 core-minutes for the finished library, ten cells and two routed blocks, and each part keeps to its
share from the start.

| Part of `make check` | Core-minutes |
|---|---|
| Characterisation of a combinational cell at two corners | 2 (sp_dca_1: 3) |
| Characterisation of a flip-flop at two corners | 8 for 4 bits, 5 for 2 bits |
| All characterisation of the ten cells | 42 |
| Every `signoff run` of CI together, faults included | 36 |
| Block flows, synthesis to merged GDS, both blocks | 8 |
| ngspice on the extracted csla16, six vectors, typical corner | 5 |
| Build, extraction, the project's tests and the rest | 9 |

`.ci/run` prints its wall time and core-minutes at the end, and `make bench-char` measures each cell's
characterisation against its share (see the characterisation cost guide in `doc/`). Every share that is not
met is a row of `signoff/pending` with its measured figure.

The CI guide in `doc/` gives the measured time of every step, sign-off check and planted fault. On 2 cores,
in the run of 2026-12-21 at commit a938c23, `.ci/run` passed in 6127 s and 176.81 core-minutes:
characterisation took 61.3 core-minutes (47.8 of them for sp_dfrbp4_1), csla16_central 3.0, its vectors 17.2,
the tests 3.6, `signoff/central.toml` 86.5 and `signoff/central-dca.toml` 4.2. CI is therefore over its budget
of 100 core-minutes and 60 minutes (rows brief:budget:ci, brief:budget:signoff and brief:budget:vectors).

## Repository

| Path | Contents |
|---|---|
| sprig/ | the Python package: command line, template reader, drawing kit, PCells, view writers, characteriser, kit comparison, entry check, abutment check, adder RTL, block flow and vectors |
| tech/template.toml | row template numbers and corners |
| cells/ | schematics (NAME.spice) and datasheets (NAME.md) |
| benches/ | ngspice decks that `signoff` runs at both corners on the extracted netlists |
| lib/, lef/, verilog/ | committed library views, written by `sprig views` and copied by `make commit-views` |
| rtl/ | csla16_central.v, written by `sprig rtl` |
| flow/ | the ORFS configuration and SDC of csla16_central, tracks, dont_touch and report scripts |
| signoff/ | configurations, locked limits, pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/fixtures (taken from elsewhere) |
| doc/ | design review table, characterisation cost guide, CI guide with the measured times |
