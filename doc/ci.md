# Continuous integration

`.ci/run` installs the Debian packages it needs, checks that the tools are on the PATH and runs `make check`.
That builds the cells from source, extracts and characterises them, writes the library views, places and
routes csla16_central, runs the project's tests, and then runs each sign-off configuration in turn. After each
run it prints the time of every check and planted fault, and it ends by printing `signoff/pending`. A run that
ends in SIGNOFF FAIL stops CI. SIGNOFF OPEN passes, because every open item is a row of the pending list.

## Sign-off configurations

The routed check needs every cell that a block places in the configuration that judges the block, and a
planted fault re-runs its whole check over every cell of its configuration, even when `fails` names one item.
The model checks of sp_dfrbp4_1 cost far more than those of the other three cells together, so a fault of
sp_dca_1 in the configuration of the block would simulate sp_dfrbp4_1 again each time. The central cells are
therefore judged in two configurations.

| Configuration | Cells | Routed block | Benches | Planted faults |
|---|---|---|---|---|
| signoff/central.toml | sp_tgmux2_1, sp_xnx2_1, sp_dca_1, sp_dfrbp4_1 | csla16_central | swing_sp_tgmux2_1, swing_sp_xnx2_1, chain_sp_dca_1, xskew_sp_xnx2_1, clkq_sp_dfrbp4_1 | the two of sp_dfrbp4_1 |
| signoff/central-dca.toml | sp_dca_1 | none | none | the six of sp_dca_1 |

Both include the locked `signoff/central.limits.toml`. signoff/central.toml reads the merged Liberty of
`build/lib/`, and signoff/central-dca.toml a Liberty of sp_dca_1 alone, which `make views` writes to
`build/lib/central-dca/` from the same results, because the liberty check fails a library that holds a cell
the configuration does not list. The rebuilt check of `signoff/central.toml` compares the committed merged
views and `rtl/csla16_central.v` with the ones just built.

sp_dca_1 is judged in both configurations, which costs the clean checks of one combinational cell. In
signoff/central-dca.toml `signoff` judges every row of the locked specification, and the width and bench rows
of the other three cells fail with "has no layout yet" or "there is no [[bench]] named ...". Each such row is
a row of `signoff/pending` whose reason starts with `tool:` and names signoff/central.toml, where it is judged.

`make abut` places the cells of one group beside those of another and runs the kit's three deck runs on the
array. It stood in while sp_dfrbp4_1 was judged apart from the other three cells, and it runs outside CI now,
because signoff/central.toml checks the abutment of every pair of central cells. It will be needed again for
the further cells, whose configuration cannot place them beside the central ones.

### A routed block

The routed check was probed with small blocks on 2026-12-20: a one-row DEF with supply nets only and a GDS of
the same placement, each judged with `signoff run FILE --only routed` by a configuration that includes
`central.limits.toml`.

| Configuration lists | Block places | Result |
|---|---|---|
| sp_tgmux2_1, sp_xnx2_1, sp_dca_1 | the same three | pass: every cell as now drawn, LVS of 40 devices, DRC clean |
| the same three | those three and sp_dfrbp4_1 | error: "lvs: sp_dfrbp4_1 is not in library.cells and has no [[cell]] entry" |
| all four | all four | pass, LVS of 156 devices |
| all four | three, without sp_dfrbp4_1 | fail: "uses/sp_dfrbp4_1: ... has no instance of it" |
| the three | the three and one signal net without wiring | fail: LVS finds the net open |
| the three, no [routed] table | none | error: "the configuration has no routed.odb" |

A configuration that holds a routed block must therefore list every cell that the block places, and the
block must place every cell that the configuration lists. csla16_central uses all four central cells, so
signoff/central.toml lists all four. On 2026-12-21 its routed check passed on csla16_central: every central
cell as now drawn, LVS of 2460 devices and the kit's DRC with no violation, in 69 s.

## Times

`make check` prints each step's wall and CPU time (`scripts/step`), and after each sign-off run the wall time
of each of its checks and planted faults, read from its `report.json` and from the logs in its `faults/`
folder (`sprig signoff-times build/signoff/NAME`). The checks of one run overlap, so their wall times do not
add up to the run's.

### The CI run on 2 cores

`.ci/run` ran on a clean clone of commit 5cf7484 on 2026-12-20, held to 2 cores (`taskset -c 0,1`) with an
empty HOME, while a second clean clone ran on the other 6 cores. It passed in 6352 s and 179.85 core-minutes,
and both sign-off runs ended SIGNOFF OPEN with every planted fault caught (six of six and two of two).

| Step | Wall (s) | Core-minutes |
|---|---|---|
| Debian packages and the Python environment | 52 | not timed |
| Cells, extraction and library views | 18 | 0.3 |
| Characterisation of the four cells at two corners | 1950 | 64.2 |
| Abutment across configurations (`make abut`) | 98 | 1.6 |
| The project's tests (350 passed, 1 listed miss) | 222 | 3.5 |
| signoff/central.toml | 284 | 8.6 |
| signoff/central-dfrbp4.toml | 3728 | 100.8 |

Characterisation took 0.82 and 0.77 core-minutes for sp_tgmux2_1 (typical and slow), 1.86 and 1.79 for
sp_xnx2_1, 4.37 and 4.17 for sp_dca_1, and 25.41 and 24.98 for sp_dfrbp4_1.

Wall time of each check and planted fault in the same run:

| Check | central (s) | central-dfrbp4 (s) |
|---|---|---|
| arcs | 194 | 1670 |
| spec | 165 | 1029 |
| logic | 142 | 1534 |
| abutment | 85 | 1050 |
| drc | 44 | 1203 |
| pex, lvs, liberty, rebuilt, lef, original, lock | 19 | 14 |
| faults | 89 | 2056 |

| Fault | Configuration | Wall (s) |
|---|---|---|
| dfrbp4_clkq_halved | central-dfrbp4 | 2053 |
| dfrbp4_d0_d2_swap | central-dfrbp4 | 926 |
| dca_co1_swap, dca_a_ci1_swap, dca_s1_swap, dca_s2_swap, dca_co2_swap | central | 26 to 29 each |
| dca_xn_cut | central | 10 |

On 2 cores the checks of central-dfrbp4 share the cores, so each one's wall time is about twice what it would
be alone. The two faults then run at the same time with one job each, and the halved clock-to-Q keeps one core
busy for 2053 s.

The clone on 6 cores (`taskset -c 2-7`) passed in 3577 s and 179.87 core-minutes. There the faults of
central-dfrbp4 ran with three jobs each, the halved clock-to-Q in 893 s, and the configuration took 1576 s and
103.3 core-minutes.

### Core-minutes by check

Each check was run alone, `signoff run CONFIG --only CHECK -j 2` on 2 cores (`taskset`), on commit 8791276,
whose configurations and build are those of 5cf7484, and timed with `/usr/bin/time`. A run of
`--only faults` first runs each faulted check once without the fault. Every planted fault is a run of its own
check with one job in a patched copy of the project, so its wall time is its CPU time.

| Check | central (core-minutes) | central-dfrbp4 (core-minutes) |
|---|---|---|
| arcs | 1.42 | 25.09 |
| logic | 0.30 | 15.41 |
| spec | 2.50 | 0.82 |
| abutment | 0.71 | 1.09 |
| drc | 0.51 | 0.57 |
| lock, lvs, pex, lef, original, liberty, rebuilt, routed, goals | 0.11 | 0.09 |
| faults, without the runs of the clean checks | 2.27 | 45.1 |
| Sum | 7.8 | 88.2 |

| Fault | Check | Wall (s) | Core-minutes |
|---|---|---|---|
| dfrbp4_clkq_halved | arcs of sp_dfrbp4_1, one job | 1892 | 31.5 |
| dfrbp4_d0_d2_swap | logic of sp_dfrbp4_1, one job | 814 | 13.6 |
| each of the five logic faults of sp_dca_1 | logic of the three cells, one job | 21 to 29 | about 0.45 each |
| dca_xn_cut | lvs of the three cells | 7 to 11 | under 0.2 |

The central configuration holds its share, and sp_dfrbp4_1 alone costs 88 to 101 core-minutes, against the
share of 36 for every sign-off run of CI together. Its arcs and logic take 40 core-minutes, and its two faults
run them again, one job each, for 45 more. On 2 cores, where each fault gets one job, the halved clock-to-Q
alone keeps one core busy for 31 to 34 minutes at the end of the run. Before the split, the single configuration took
10411 s of user time, 173 core-minutes, on 6 cores (commit a2882d8), because each of the six logic faults of
sp_dca_1 simulated the logic of sp_dfrbp4_1 too. On 6 cores the two configurations now take 112 core-minutes
(8.7 and 103.3, at commit 5cf7484). The rows `brief:budget:signoff` and `brief:budget:ci` of
`signoff/pending` hold the misses.

The same work varies by up to a third in CPU time between runs on this machine, depending on what runs beside
it. The logic of sp_dfrbp4_1 took 11.7 core-minutes in a run of `--only logic` on the same build earlier that day,
and 15.4 in the run above.

## The project's tests

The tests take 193 to 222 s on one core in CI. The slowest are cross-checks that simulate sp_dfrbp4_1 against runs
of another form.

| Test | Time (s) |
|---|---|
| tests/test_dfrbp4_crosscheck.py, setup against a sweep | 48 |
| tests/test_char_repeat.py, a second characterisation of sp_tgmux2_1 against the build's | 40 |
| tests/test_dfrbp4_crosscheck.py, clock-to-Q against the bench | 19 |
| tests/test_dfrbp4_crosscheck.py, clear of every bit against one run | 10 |
| tests/test_abutment.py, planted overlap (back-end deck only) | 10 |
| tests/test_xskew_crosscheck.py, the bench's setup | 10 |

These times come from `pytest --durations` on 2026-12-20 at commit f3edcf7 (the repeat test from a run of its
own at commit 0b42885). The setup sweep took 401 s before it was split into a coarse sweep of 32 ps steps and a
fine one of 4 ps inside the bracket, on a shorter transient, and the repeat test took 72 s before it compared
one run with the build's Liberty instead of characterising twice.
