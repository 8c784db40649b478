# Characterisation cost

`make bench-char` measures what characterisation costs for each cell. It builds and extracts the four central
cells (sp_tgmux2_1, sp_xnx2_1, sp_dca_1 and sp_dfrbp4_1) as `make` does, then characterises each of them at
typ_1p20V_25C and slow_1p08V_125C in `build/bench`, each cell and corner in a process of its own and three
processes at a time. It ends by writing the table `build/bench/char.md` and
printing it. The command is a benchmark and not a test, so it runs outside CI, and a cell over its share does
not fail it.

The run is the same as that of `make char`, with the extracted netlists of `build/extracted` and the
flip-flop constraint searches seeded from the committed Liberty. Only the output folder differs, so the
Liberty in `build/lib` is left alone.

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

The table below is the run of `make bench-char` on 2026-12-20 at commit 71c1426, which holds the code before
the characteriser rework. The machine has 8 cores (nproc) and was shared with other jobs while the run lasted,
at a load average between 3 and 18, read each minute from the tenth minute on. The run took 2085 s of wall
time, and the `bench-char` step took 4038 s of CPU, all but 1 s of which is in the eight runs below.

| Cell | Corner | Core-minutes | Wall (s) | Parts (s) |
|---|---|---|---|---|
| sp_dca_1 | typ_1p20V_25C | 9.71 | 798.0 | none reported |
| sp_dca_1 | slow_1p08V_125C | 8.99 | 722.9 | none reported |
| sp_dfrbp4_1 | typ_1p20V_25C | 20.94 | 1430.3 | none reported |
| sp_dfrbp4_1 | slow_1p08V_125C | 19.04 | 1179.7 | none reported |
| sp_tgmux2_1 | typ_1p20V_25C | 1.09 | 93.9 | none reported |
| sp_tgmux2_1 | slow_1p08V_125C | 1.19 | 106.1 | none reported |
| sp_xnx2_1 | typ_1p20V_25C | 3.13 | 273.0 | none reported |
| sp_xnx2_1 | slow_1p08V_125C | 3.20 | 284.1 | none reported |

| Cell | Core-minutes at typ_1p20V_25C and slow_1p08V_125C | Share | Result |
|---|---|---|---|
| sp_dca_1 | 18.70 | 3 | over |
| sp_dfrbp4_1 | 39.98 | 8 | over |
| sp_tgmux2_1 | 2.28 | 2 | over |
| sp_xnx2_1 | 6.33 | 2 | over |

The four cells took 67.29 core-minutes against shares of 15. The characteriser of this commit reports no
parts, so the flip-flop rows have none.

Note that the CPU time depends on the load of the machine. Right after this run, at a load average of about 3,
`sprig bench-char sp_tgmux2_1 sp_xnx2_1 --jobs 2` on the same commit took 1.76 core-minutes for sp_tgmux2_1
(met) and 6.23 for sp_xnx2_1, so compare runs made at a similar load.
