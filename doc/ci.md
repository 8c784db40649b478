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

`.ci/run` ran on a clean clone of commit a938c23 on 2026-12-21, held to 2 cores (`taskset -c 4,5`) with an
empty HOME, while a second clean clone ran on 4 other cores. It passed in 6127 s and 176.81 core-minutes.
signoff/central.toml ended SIGNOFF OPEN with only the spec check open (the rows dca_chain_sta_rise and
dca_chain_sta_fall), and signoff/central-dca.toml ended SIGNOFF OPEN with its tool rows. Every planted fault
was caught, two of two and six of six.

| Step | Wall (s) | Core-minutes |
|---|---|---|
| Cells, extraction and library views | 13 | 0.2 |
| Characterisation of the four cells at two corners | 1878 | 61.3 |
| csla16_central, synthesis to merged GDS and reports | 144 | 3.0 |
| Table 1 vectors, Icarus and ngspice | 586 | 17.2 |
| The project's tests (423 passed, 1 listed miss) | 216 | 3.6 |
| signoff/central.toml | 3103 | 86.5 |
| signoff/central-dca.toml | 135 | 4.2 |

Characterisation took 0.80 and 0.76 core-minutes for sp_tgmux2_1 (typical and slow), 1.80 and 1.75 for
sp_xnx2_1, 4.23 and 4.13 for sp_dca_1, and 24.38 and 23.41 for sp_dfrbp4_1.

Wall time of each check and planted fault in the same run:

| Check | central (s) | central-dca (s) |
|---|---|---|
| arcs | 1412 | 74 |
| spec | 1207 | 0 |
| logic | 626 | 41 |
| routed | 132 | no block |
| drc | 109 | 60 |
| abutment | 101 | 74 |
| pex, lvs, liberty, rebuilt, lef, original, lock | 33 | 4 |
| faults | 1689 | 59 |

| Fault | Configuration | Wall (s) |
|---|---|---|
| dfrbp4_clkq_halved | central | 1686 |
| dfrbp4_d0_d2_swap | central | 697 |
| dca_a_ci1_swap, dca_co1_swap, dca_co2_swap, dca_s1_swap, dca_s2_swap | central-dca | 17 to 18 each |
| dca_xn_cut | central-dca | 7 |

The clone on 4 cores (`taskset -c 0-3`) passed in 4265 s and 183.55 core-minutes. There signoff/central.toml
took 1853 s and 93.4 core-minutes, with the halved clock-to-Q in 889 s, and the vectors 17.5 core-minutes.
The same work varies by up to a third in CPU time between runs on this machine, depending on what runs beside
it.

### Core-minutes by check before csla16_central

The figures below come from the two configurations that judged the central cells before csla16_central, when
sp_dfrbp4_1 sat in a configuration of its own (central-dfrbp4) with its two faults. Its checks and faults are
the same in signoff/central.toml now, and the three combinational cells add about 8 core-minutes there.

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

The tests take 189 to 216 s on one core in CI (the two clean-clone runs of a938c23), 423 of them with one
listed miss. The slowest are cross-checks that simulate sp_dfrbp4_1 against runs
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
