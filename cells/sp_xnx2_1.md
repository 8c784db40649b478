# sp_xnx2_1

sp_xnx2_1 makes the half sum of one adder bit in both polarities. X drives the PMOS gates and XN the NMOS
gates of one transmission gate of each multiplexer in sp_dca_1, and the other way round for the second
gate, so both outputs must reach the rails in every input state.

| Pin | Direction | Function |
|---|---|---|
| A | input | operand bit |
| B | input | operand bit |
| X | output | X = A ^ B |
| XN | output | XN = !(A ^ B) |
| VDD, VSS | supply | rails |

The cell is 10 sites wide (4.80 um by 3.78 um).

## Circuit

X comes from a static NOR2 and AOI21, as X = !(A & B | !(A | B)). XN is an inverter on X. Both outputs are
restored by complementary static gates, so each reaches the rails in every input state with no threshold
loss, unlike a pass-transistor XOR.

| Device | Type | W (um) | L (um) | Drain, gate, source | Stage |
|---|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.64 | 0.13 | N1, B, VSS | NOR2 |
| XN1 | sg13_lv_nmos | 0.64 | 0.13 | N1, A, VSS | NOR2 |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | P1, B, VDD | NOR2 |
| XP1 | sg13_lv_pmos | 0.84 | 0.13 | N1, A, P1 | NOR2 |
| XN2 | sg13_lv_nmos | 0.64 | 0.13 | I, A, VSS | AOI21 |
| XN3 | sg13_lv_nmos | 0.64 | 0.13 | X, B, I | AOI21 |
| XN4 | sg13_lv_nmos | 0.64 | 0.13 | X, N1, VSS | AOI21 |
| XP2 | sg13_lv_pmos | 0.84 | 0.13 | M, A, VDD | AOI21 |
| XP3 | sg13_lv_pmos | 0.84 | 0.13 | M, B, VDD | AOI21 |
| XP4 | sg13_lv_pmos | 0.84 | 0.13 | X, N1, M | AOI21 |
| XN5 | sg13_lv_nmos | 0.64 | 0.13 | XN, X, VSS | inverter |
| XP5 | sg13_lv_pmos | 0.84 | 0.13 | XN, X, VDD | inverter |

Every device has one width per type, 0.64 um for the NMOS and 0.84 um for the PMOS, within the range of
the kit's sg13g2_xor2_1 (0.55 to 0.74 um NMOS, 1.00 to 1.12 um PMOS). XN follows X by one inverter delay,
so X and XN do not switch together, and the skew adds to the delay of sp_dca_1.

## Layout

The gate columns are, from left to right, B and A of the NOR2, A and B of the AOI21, N1 and X. The NMOS
devices share one Activ. The PMOS Activ is broken twice, between the NOR2 and the AOI21 and before the
inverter.

- The two B gates are joined in GatPoly below the NMOS row, and the two A gates above the PMOS row.
- N1 runs on Metal1 through the middle of the cell to a contact on the N1 gate. X runs below it from the
  AOI21 drains to the inverter gate.
- The pins reach Via1 on track crossings at x = 0.48 um (B, y = 1.68 and 2.10 um), 1.92 and 2.40 um
  (A, y = 1.68 um), 3.84 um (X, y = 1.68 and 2.10 um) and 4.32 um (XN, y = 2.52 and 2.94 um).

## Results

The figures below come from `make check` as run on 2026-12-19 with signoff 1.6c, from the commit that
brought the characteriser.

| Figure | Value | Run |
|---|---|---|
| Width | 4.80 um at the prBoundary, 10 sites (binding row met; stretch row of 8 sites missed) | `signoff run signoff/central.toml`, spec, which reads 5.28 um with the NWell |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | the same run |
| Model checks | logic, liberty, arcs and rebuilt pass at both corners | the same run |
| Wiring capacitance | 3.79 fF, with 39 wire resistors | the same run, pex |
| Highest X where X is low | 0.038 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest X where X is high | 99.975 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Highest XN where XN is low | 0.0001 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest XN where XN is high | 100 % of VDD (both corners) | the same run, bench swing_sp_xnx2_1 |
| Characterisation time | 116 s at typ and 115 s at slow, 3.9 core-minutes in all | `sprig char` in `make check` |

The stretch row of 8 sites is missed, because the two PMOS Activ breaks cost about two contacted pitches.
The skew row sp_xnx2_1_skew (at most 50 ps) is open. The bench xskew_sp_xnx2_1, with sg13g2_buf_1 drivers and
one extracted sp_dca_1 plus 1.5 fF of wire on X and XN, gives 100 ps at typ and 163 ps at slow, with a
glitch of 5.2% of VDD when both inputs change at once (`signoff sim signoff/central.toml xskew_sp_xnx2_1`
on 2026-12-19). A circuit with X and XN at the same depth from the inputs is not built yet.

## Timing and power

Both inputs reach X and XN with a sense that depends on the other input, so every arc is split by `when`.
The table gives the Liberty figures at an input slew of 0.0966 ns and a load of 0.0234 pF on the timed
output, with 1 fF on the other. Delays are from input 50% to output 50%.

| Arc | Corner | Rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) |
|---|---|---|---|---|---|
| A to X, when !B | typ | 281.1 | 185.7 | 307.2 | 108.5 |
| B to X, when !A | typ | 288.6 | 186.5 | 315.8 | 108.7 |
| A to XN, when !B | typ | 232.1 | 214.5 | 134.6 | 98.3 |
| B to XN, when !A | typ | 233.4 | 226.3 | 134.6 | 99.2 |
| A to X, when !B | slow | 425.5 | 279.0 | 475.4 | 177.1 |
| B to XN, when !A | slow | 355.5 | 345.4 | 208.3 | 162.2 |

The rising X is slow because it comes through the two series PMOS of the AOI21. Input capacitance is
4.69 fF on A and 4.60 fF on B at typ (4.49 and 4.44 fF at slow). Mean leakage is 190.4 pW at typ and
928.2 pW at slow.

## Against sg13g2_xor2_1

`sprig compare sp_xnx2_1 sg13g2_xor2_1` simulates both cells after `signoff extract`, each input driven by
an extracted sg13g2_buf_1 from a 50 ps ramp, with 10 fF on every output. sp_xnx2_1 therefore charges two
loads on each edge, X and XN, where sg13g2_xor2_1 charges one. The worst delay of sp_xnx2_1 is to the later
of its two outputs. Input capacitance is the largest over the side states, from an ideal ramp with 1 fF on
the outputs, and leakage is the mean over every input state. The run was made on 2026-12-19, from the same
build as the results above.

| Figure | typ: sp_xnx2_1 | typ: sg13g2_xor2_1 | Ratio | slow: sp_xnx2_1 | slow: sg13g2_xor2_1 | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 18.14 | 14.52 | 1.25 | 18.14 | 14.52 | 1.25 |
| Worst delay from the driver's input (ps) | 339.6 | 203.6 | 1.67 | 535.1 | 314.3 | 1.70 |
| Worst delay from the driver's output (ps) | 271.3 | 134.8 | 2.01 | 437.0 | 215.5 | 2.03 |
| Energy per output edge, cell and driver (fJ) | 31.32 | 21.93 | 1.43 | 25.34 | 17.77 | 1.43 |
| Leakage (pW) | 190.4 | 166.9 | 1.14 | 928.2 | 851.1 | 1.09 |
| Input capacitance of A (fF) | 4.68 | 4.93 | 0.95 | 4.51 | 4.73 | 0.95 |
| Input capacitance of B (fF) | 4.60 | 4.66 | 0.99 | 4.42 | 4.49 | 0.99 |

The present circuit loses to the kit cell on delay and energy. It gives both polarities, which the kit
needs an extra sg13g2_inv_1 for, but its XN comes one inverter after X. A new circuit with X and XN at the
same depth is the next step for this cell.
