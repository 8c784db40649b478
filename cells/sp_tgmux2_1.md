# sp_tgmux2_1

sp_tgmux2_1 is a two-input multiplexer built from two transmission gates, with the select inverter inside
the cell. It selects the sum of each bit of the adder (A0 = S1, A1 = S2, S = stage carry) and, in
csla16_central, the stage carry.

| Pin | Direction | Function |
|---|---|---|
| A0 | input | passed to X while S is low |
| A1 | input | passed to X while S is high |
| S | input | select |
| X | output | X = S ? A1 : A0 |
| VDD, VSS | supply | rails |

The cell is 6 sites wide (2.88 um by 3.78 um).

## Circuit

| Device | Type | W (um) | L (um) | Drain, gate, source |
|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.42 | 0.13 | SN, S, VSS |
| XP0 | sg13_lv_pmos | 0.60 | 0.13 | SN, S, VDD |
| XN1 | sg13_lv_nmos | 0.60 | 0.13 | X, SN, A0 |
| XP1 | sg13_lv_pmos | 0.80 | 0.13 | X, S, A0 |
| XN2 | sg13_lv_nmos | 0.60 | 0.13 | X, S, A1 |
| XP2 | sg13_lv_pmos | 0.80 | 0.13 | X, SN, A1 |

Each transmission gate pairs an NMOS and a PMOS, so X follows its data input to either rail. The PMOS is
1.33 times the NMOS width, close to the ratio of the data devices in the kit's sg13g2_mux2_1 (1.00 um
against 0.74 um). The select inverter only drives the two SN gates (1.4 um of gate), so it is kept at
0.42 um and 0.60 um.

X is not restored. A data input passes its load straight to the output, so the delay from A0 or A1 to X
depends on the driver in front of the cell. The Liberty gives A0 and A1 a capacitance that holds the
smallest load of the grid, as the README's section Characterisation says.

## Layout

The two gates share the X diffusion between their gate columns. Their gates cross: the NMOS of the A0
gate is driven by SN and its PMOS by S, and the other way round for the A1 gate. The layout keeps every
wire on Metal1 and GatPoly as follows.

- S runs in GatPoly from the inverter gate above the PMOS row to the A0 gate, and below the NMOS row to the
  A1 gate. Both runs pass under Metal1 only.
- SN runs in GatPoly through the middle of the cell, under the A0 and X Metal1, from the inverter drain
  to the NMOS of the A0 gate and the PMOS of the A1 gate.
- The pins reach Via1 on the Metal2 tracks at x = 0.48 um (S), 1.44 um (A0), 1.92 um (X) and 2.40 um (A1),
  each at y = 1.68 um and 2.10 um.

## Results

The figures below come from `make check` as run on 2026-12-19 with signoff 1.6c, from the commit that
brought the characteriser.

| Figure | Value | Run |
|---|---|---|
| Width | 2.88 um at the prBoundary, 6 sites (binding row met; stretch row of 5 sites missed) | `signoff run signoff/central.toml`, spec, which reads 3.36 um with the NWell |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | the same run |
| Model checks | logic, liberty, arcs and rebuilt pass at both corners | the same run |
| Wiring capacitance | 2.55 fF, with 17 wire resistors | the same run, pex |
| Highest X where X is low | 8.5e-05 % of VDD (slow corner) | the same run, bench swing_sp_tgmux2_1 |
| Lowest X where X is high | 100 % of VDD (both corners) | the same run, bench swing_sp_tgmux2_1 |
| Characterisation time | 40 s at typ and 39 s at slow, 1.3 core-minutes in all | `sprig char` in `make check` |

The stretch row of 5 sites is missed. The inverter, the Activ break and the two gate columns need 2.56 um
before the side margins, so a 5-site cell would need the inverter to share diffusion with a gate.

## Timing and power

The table gives the Liberty figures at the entry that the Verilog model also takes, an input slew of
0.0966 ns and a load of 0.0234 pF. Delays are from input 50% to X 50%, and energies are internal energies
per X edge.

| Arc | Corner | Rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) | Rise, fall energy (fJ) |
|---|---|---|---|---|---|---|
| A0 to X | typ | 85.6 | 87.3 | 171.3 | 124.2 | -2.72, 2.73 |
| A1 to X | typ | 88.8 | 84.0 | 172.7 | 120.7 | -0.91, 0.90 |
| S to X, when !A0&A1 | typ | 131.7 | 127.9 | 133.7 | 98.0 | -0.87, 6.69 |
| S to X, when A0&!A1 | typ | 128.2 | 109.3 | 133.1 | 93.8 | 3.62, 0.06 |
| A0 to X | slow | 121.5 | 123.3 | 226.4 | 171.3 | -2.25, 2.23 |
| S to X, when !A0&A1 | slow | 188.4 | 184.1 | 208.9 | 161.4 | -0.68, 5.34 |

| Pin | Capacitance at typ (fF) | at slow (fF) |
|---|---|---|
| A0 | 4.65 | 4.69 |
| A1 | 4.48 | 4.51 |
| S | 4.61 | 4.43 |

Mean leakage is 75.1 pW at typ and 504.9 pW at slow. A data input charges the load itself, so the supply
gives no energy for it. The negative rise energy of A0 and A1 is charge that the moving junctions of the
transmission gate push back into VDD. The fall gives it back, so a full cycle costs nothing from the supply.
The capacitance of A0 and A1 holds the smallest load of the grid (1 fF), which the data input charges
through the conducting gate.

## Cross-check

`tests/test_crosscheck.py` simulates one sp_tgmux2_1 alone, with ngspice's own `meas` in place of the
characteriser's waveform code, and compares it with the Liberty just built. It runs in `make check`.

| Figure, A0 to X at 0.0186 ns and 0.3 pF, typ | Liberty | ngspice alone |
|---|---|---|
| Rise delay | 811.3 ps | 811.6 ps |
| Fall delay | 674.1 ps | 674.0 ps |
| A0 capacitance, 0.0966 ns and 1 fF | 4.640 fF | 4.656 fF |

The test allows 3%. The rise and fall delays at this entry differ by 17%, so a swapped edge fails it, and so
does a capacitance off by a factor of 2.

## Against sg13g2_mux2_1

`sprig compare sp_tgmux2_1 sg13g2_mux2_1` simulates both cells after `signoff extract`, each input driven by
an extracted sg13g2_buf_1 from a 50 ps ramp, with 10 fF on X. Input capacitance is the largest over the side states, from an ideal
ramp with 1 fF on X, and leakage is the mean over every input state. The run was made on 2026-12-19, from the
same build as the results above.

| Figure | typ: sp_tgmux2_1 | typ: sg13g2_mux2_1 | Ratio | slow: sp_tgmux2_1 | slow: sg13g2_mux2_1 | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 10.89 | 18.14 | 0.60 | 10.89 | 18.14 | 0.60 |
| Worst delay from the driver's input (ps) | 139.2 | 248.2 | 0.56 | 213.1 | 388.2 | 0.55 |
| Worst delay from the driver's output (ps) | 71.6 | 180.8 | 0.40 | 117.2 | 291.6 | 0.40 |
| Energy per X edge, cell and driver (fJ) | 13.90 | 25.69 | 0.54 | 11.35 | 20.85 | 0.54 |
| Leakage (pW) | 75.1 | 224.5 | 0.33 | 504.9 | 1044 | 0.48 |
| Input capacitance of A0 (fF) | 4.66 | 3.11 | 1.50 | 4.70 | 3.00 | 1.57 |
| Input capacitance of A1 (fF) | 4.48 | 4.14 | 1.08 | 4.52 | 4.03 | 1.12 |
| Input capacitance of S (fF) | 4.60 | 5.21 | 0.88 | 4.44 | 5.01 | 0.89 |

The kit cell restores its output with a buffer and can drive 0.3 pF on its own. sp_tgmux2_1 cannot, and
its delay grows with the load and with the driver in front, so the advantage holds only where it drives a
short wire and one gate, as in the adder. Its A0 and A1 show the 10 fF of X through the conducting gate to
the driver, which the kit's buffered cell hides.
