# Characterisation cost

`make bench-char` measures what characterisation costs for each cell. It builds and extracts the four central
cells (sp_tgmux2_1, sp_xnx2_1, sp_dca_1 and sp_dfrbp4_1) as `make` does, then characterises each of them at
typ_1p20V_25C and slow_1p08V_125C in `build/bench`, each cell and corner in a process of its own and three
processes at a time. It ends by writing the table `build/bench/char.md` and printing it. The command is a
benchmark and not a test, so it runs outside CI, and a cell over its share does not fail it.

The run is the same as that of `make char`, with the extracted netlists of `build/extracted`. Only the output
folder differs, so the Liberty in `build/lib` is left alone. Because the characteriser starts from nothing but
the netlist, the Liberty in `build/bench/lib` is the one that `make char` writes.

## Measurement

Every cell and corner writes `cost.json` beside its result, in `build/bench/char/CELL/CORNER/`.

| Key | Contents |
|---|---|
| cell, corner | the cell and the corner of the run |
| wall_s | wall time of the run (s) |
| cpu_s | CPU time of the run's Python process and of the ngspice runs it started (s) |
| parts_s | time of each part of the run (s), as the characteriser reports it, empty where it reports none |

The CPU time is read with getrusage for the process and for its children, at the start and at the end of the
run. Because a worker process can run several cells and corners in turn, only the difference is kept. A
core-minute is 60 s of this CPU time. `sprig char` writes the same file and prints the core-minutes after each
run.

The table holds one row for each run and one row for each cell, whose total at the two corners is set against
its share. A cell whose total is at most its share is met, and any other cell is over. A missing or unreadable
`cost.json` stops the table with an error that names the file, and a cell without a share is refused before
anything is characterised.

| Cell | Share (core-minutes at both corners) |
|---|---|
| sp_tgmux2_1, sp_tgmux2_2, sp_xnx2_1, sp_dca0_1, sp_cbuf_4 | 2 |
| sp_dca_1 | 3 |
| sp_dfrbp4_1, sp_dfrbp4_2, sp_sdfrbp4_1 | 8 |
| sp_dfrbp2_1 | 5 |

To use more processes, set `BENCH_JOBS` (for example `make bench-char BENCH_JOBS=8`). Other cells can be
measured with `sprig bench-char NAME ... --out FOLDER`, which takes `--jobs` and `--netlist` as `sprig char`
does.

## Results

The table below is the run of `make bench-char BENCH_JOBS=8` on 2026-12-20 at commit 7fcbda5, on a machine of
8 cores (nproc) with the eight runs at once and a load average of 2 to 3 while the flip-flop ran alone. The run
took 1691.9 s of wall time.

| Cell | Corner | Core-minutes | Wall (s) | Parts (s) |
|---|---|---|---|---|
| sp_dca_1 | typ_1p20V_25C | 4.83 | 292.9 | none reported |
| sp_dca_1 | slow_1p08V_125C | 4.76 | 287.9 | none reported |
| sp_dfrbp4_1 | typ_1p20V_25C | 28.08 | 1691.9 | leakage 19.0, delay tables 232.5, constraints 1440.3 |
| sp_dfrbp4_1 | slow_1p08V_125C | 27.47 | 1654.6 | leakage 18.3, delay tables 213.2, constraints 1423.1 |
| sp_tgmux2_1 | typ_1p20V_25C | 0.81 | 49.1 | none reported |
| sp_tgmux2_1 | slow_1p08V_125C | 0.78 | 47.1 | none reported |
| sp_xnx2_1 | typ_1p20V_25C | 1.87 | 114.1 | none reported |
| sp_xnx2_1 | slow_1p08V_125C | 1.84 | 111.3 | none reported |

| Cell | Core-minutes at typ_1p20V_25C and slow_1p08V_125C | Share | Result |
|---|---|---|---|
| sp_dca_1 | 9.59 | 3 | over |
| sp_dfrbp4_1 | 55.55 | 8 | over |
| sp_tgmux2_1 | 1.58 | 2 | met |
| sp_xnx2_1 | 3.71 | 2 | over |

The four cells took 70.43 core-minutes against shares of 15. The pin figures of the flip-flop come from the
table runs and from the leakage run, so its leakage part is their own cost. Its constraint searches took 14
steps at each corner, with 128 segments in the first step and fewer in each step after it, about 1.1 to 1.9 s of CPU
for each segment. The leakage run of that commit used trapezoidal steps of 5 ns, which rang and gave a wrong
cell leakage. The next commit runs it with gear, in 16.4 s at typ and 16.5 s at slow, and its Liberty is the
committed one.

The same command on the commit before, 0691fec, took 3.63 and 3.57 core-minutes at the two corners of sp_dca_1
and 1.58 and 1.63 at those of sp_xnx2_1 at a lower load, and its flip-flop delay tables took 153.5 and
154.3 s, so the CPU time of one run can differ from the next by a third on this machine. That run stopped at
a removal search that the aimed steps kept from converging, which the commit of the table above fixed.

Before the characteriser was reworked, the same command at commit 71c1426, three runs at a time on a busier
machine, took 39.98 core-minutes for sp_dfrbp4_1 with its searches seeded from the committed Liberty, 18.70
for sp_dca_1, 6.33 for sp_xnx2_1 and 2.28 for sp_tgmux2_1. Started cold, the characteriser of that time took
65 core-minutes for sp_dfrbp4_1 (a run of 2026-12-19).
