# Table 1 vectors

`sprig vectors table1` runs the six vectors of Table 1 on the routed block csla16_central in two models, the
gate-level netlist in Icarus Verilog and the extracted layout in ngspice, and sets the clock period of the
typical corner from the ngspice delays. It then compares the ngspice delay of the last stage's carry with
OpenSTA. You run it with `make vectors`, which builds the block first, and it writes its results to
`build/vectors/`. The command exits non-zero when any vector or run fails, when the comparison cannot be made,
and when the comparison misses its bound while `signoff/pending` has no row `brief:check:sta_against_ngspice`.
It prints its core-minutes against its share of 15 and does not fail on them.

| No | A | B | CI | {CO, S} |
|---|---|---|---|---|
| 1 | FFFF | 0000 | 1 | 1 0000 |
| 2 | 0000 | FFFF | 1 | 1 0000 |
| 3 | FFFF | 0001 | 0 | 1 0000 |
| 4 | FFFF | 0800 | 0 | 1 07FF |
| 5 | 0800 | FFFF | 0 | 1 07FF |
| 6 | A800 | 5000 | 0 | 0 F800 |

Every vector starts from cleared registers. RESET_B clears every register, then the inputs move from 0, one
rising CLK edge launches them and the next one captures the sum.

## Gate level

The command writes the testbench `build/vectors/icarus/table1_tb.v` and compiles it with the routed netlist
`csla16_central.v`, `verilog/sprig.v` and the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`. For each vector it
pulses RESET_B, sets the inputs, clocks twice with a period of 20 ns and prints {CO, S}. The path delays of
the models' specify blocks apply (`-gspecify`). Icarus does not support their timing checks, so setup and hold
are not checked at gate level, and it skips the 68 edge-sensitive `ifnone` paths of the kit's models with a
"sorry" line each.

## Extraction

Magic extracts the block from the routed DEF rather than from the merged GDS, because the merged GDS carries
labels on the block's pins only. The script `build/vectors/magic/extract.tcl` reads the kit's cell GDS and
the GDS of the sprig cells read-only, the kit's technology LEF for its fixed vias, and then the DEF with
`-labels`, so that every routed net keeps its DEF name (for example `sum[3]` and `c5`). It extracts the
hierarchy with coupling capacitance and writes it with `ext2spice cthresh 0`.

The netlist is then cleaned into `build/vectors/csla16_central.spice`:

- Node names lose their brackets and `#` (`sum[3]` becomes `sum_3`), so that the control language can read them.
- Every MOS device gets `pre_layout=0`, as `signoff` gives the extracted cells, because the wiring capacitance is drawn.
- Capacitors of value 0 are left out, and so are the capacitors to the metal of the fill cells, which reaches no
  device and would leave the operating point singular. The command prints how many.

The command checks that every result net and every Q net of the routed netlist is a node of the extracted
block. Note that the routed netlist calls the stage carry at carry_reg D1 `c5`, since the flow removed the
assignment to `carry_out`.

## Transistor level

The transients run in ngspice on one thread with the kit's `mos_tt` section at 1.20 V and 25 C. Each stage
runs the six vectors in three processes at once (`--jobs`), and each process runs its two vectors in one
session, which alters the input sources between the transients. The folder of a session is
`build/vectors/STAGE_vectorsNM/`, for example `first_vectors14` for vectors 1 and 4. Reading the netlist and
expanding the kit's device subcircuits takes 9 to 14 s of CPU time in each session, so the sessions save
that once for every second vector.

Every source is at 0 at time 0, so every transient starts from the same operating point. The command solves
it once in `build/vectors/operating_point/` and gives it to every transient as `.nodeset` lines, which
ngspice releases before it solves. The operating point of each transient then takes a few Newton iterations
instead of about 300, most of them in gmin stepping, and on vector 3 the carry delay came out the same to
0.01 ps.

| Time (ns) | Event |
|---|---|
| 0 | RESET_B low, every input 0, CLK low |
| 0.05 | RESET_B rises in 20 ps |
| 0.15 | the inputs that are 1 in the vector rise in 20 ps |
| 2.30 | CLK rises in 20 ps and launches |
| 2.30 + period | CLK rises again and captures |
| 3.10 + period | end of the run, where Q of every capture register is read |

The launch waits for the RESET_B nets inside the block. Each of them is driven by one sg13g2_buf_1
(input34 and place55) with six or seven registers on it, and reaches 90% of the supply about 2 ns after the
port. A vector fails when a RESET_B pin is below 90% of the supply at the launch.

The delay of a vector runs from CLK at 50% on the launching edge, at the CLK port, to the last 50% crossing
of the last result bit that changes. The result bits are the 17 nets at the capture registers' D pins:
`sum[0]` to `sum[15]` at s_reg0 to s_reg3, and the stage carry at carry_reg D1. Because every register is
clear before the launch, every result net starts at 0, and a bit changes when its expected value is 1. In
vectors 1 to 3 only CO changes, so their delay is that of the carry. A bit that glitches counts with its last
crossing, and a bit that stays 0 does not count even when it glitches.

The first run ends 3 ns after the launch and has no capture edge. It fails a vector when a bit is not at its
expected level at the end, or when a bit that must change has no crossing after the launch. The clock period
is then the worst delay of the six plus the largest setup value of any D pin of sp_dfrbp4_1 in
`build/lib/sprig_typ_1p20V_25C.lib`, rounded up to 0.1 ns. The second run uses that period and must capture
{CO, S} of every vector, each Q within 20% of the supply of 0 or 1 at the end of the run.

The transient keeps the characterisation's reltol of 1e-4 and chgtol of 1e-15 with trapezoidal integration
and KLU. It leaves trtol at the ngspice default of 7 and allows steps of up to 100 ps. On vector 3, trtol 7
with steps of at most 50 ps moved the carry delay by 0.1 ps against trtol 1 with steps of at most 10 ps, at
57% of the CPU time.

## OpenSTA

OpenSTA reads the routed netlist, the kit's and sprig's Liberty at typ and slow under `define_corners typ
slow`, the SPEF and the SDC of the block. At the typ corner it gives the arrival at carry_reg/D1, from the
CLK port with the propagated clock tree, of the path that the carry of vector 2 takes: b_reg0 Q0 or Q1
rising, dca1/CO2, cmux0, the select pins of cmux1 to cmux4 and their buffers, rising at D1. In vector 2
(A = 0000, B = FFFF, CI = 1) every X rises, so the carry of bits 0 and 1 rises through CO2, and every stage
multiplexer then passes it on its select. The summary gives the ratio of the ngspice delay of CO in vector 2
to that arrival, and also the worst path through cmux4/X that rises at D1. A ratio above 1.25 is a miss,
and it must be a row of `signoff/pending`.

Vector 3 cannot time this path. Every bit has A = 1, so each sp_dca_1 raises both of its carries through A
while X is still 0, and cmux4 passes the rising co1[15] on its A0 input before c4 rises.

## Results

| File | Contents |
|---|---|
| build/vectors/table1.csv | each vector with its expected, Icarus and ngspice {CO, S}, its first-run delay in ps and its last bit |
| build/vectors/summary.json | the delays of every bit, the period and its terms, the OpenSTA comparison, the cost of every part and run, and the failures |
| build/vectors/STAGE_vectorsNM/ | the deck and log of a session, and the waveforms of each of its vectors |

The command prints the core-minutes of every part and session. A core-minute is 60 s of CPU time of the command
and of every process it waited for.

## Recorded run

On 2026-12-21, at commit 4cfa107, `sprig vectors table1` passed on 3 cores in 407 s wall and 16.88
core-minutes, while a CI run held 2 other cores of the machine.

| No | {CO, S}, Icarus and ngspice | Delay (ps) | Last bit |
|---|---|---|---|
| 1 | 1 0000 | 824.5 | CO |
| 2 | 1 0000 | 2543.6 | CO |
| 3 | 1 0000 | 824.5 | CO |
| 4 | 1 07FF | 1797.3 | S[7] |
| 5 | 1 07FF | 1561.5 | CO |
| 6 | 0 F800 | 1098.9 | S[14] |

The clock period was 3.2 ns, from 2543.6 ps in vector 2 and the setup of 626.7 ps. The largest setup value
of the D pins lies at the slowest data transition of the table (2.5 ns) and the sharpest clock, so the period
holds a wide margin at the typical corner. The command runs no other corner, and at the slow corner the block
fails at 3.2 ns.

| Part | Core-minutes |
|---|---|
| Icarus | 0.00 |
| Magic extraction | 1.19 |
| ngspice operating point | 0.23 |
| ngspice first run, six vectors | 6.94 |
| ngspice second run, six vectors | 8.52 |
| OpenSTA | 0.01 |

An earlier run of the same ngspice decks at commit f26ede0, with the rest of the machine less busy, took 12.48
core-minutes in all.

OpenSTA gave 1873.6 ps for the path of vector 2, against 2543.6 ps in ngspice, a ratio of 1.358, which is above
1.25 and is listed. The worst path through cmux4 that rises at D1 took 1974.9 ps; it starts at a_reg0/Q0
falling and passes xnx0, dca0 and dca1 through CO1. In the waveforms of vector 2 of the run at f26ede0, c1
rose about 340 ps after co2[1], where OpenSTA gives 191 ps for cmux0 and cbuf0 together.
