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

### Study of a circuit with X and XN at the same depth

The form that the dual carry adder paper (section 2.1) points to, input inverters feeding a pass core of
ten transistors with a feedback pair, was sized in schematic only, with the extracted sp_dca_1 and 1.5 fF
of wire on each output as in the bench xskew_sp_xnx2_1, at the slow corner (694 ngspice runs of the bench
outside the repository, not committed). Its skew fell to 12 ps with 0.70 um NMOS and 1.20 um PMOS in the
input inverters and the pass devices and 0.30 um NMOS and 0.50 um PMOS in the series and feedback devices,
against 62 ps with the present cell's 0.64 and 0.84 um throughout and 40 to 60 ps with 0.84 um PMOS pass
devices. With a feedback pair of 0.7 um NMOS and 0.84 um PMOS the core latched and never switched.

No layout of it was drawn. The middle node of the pass core is XN in the NMOS row and X in the PMOS row,
and it lies between the diffusions of AN and BN, each of which must reach a gate on the far side of it;
X and XN also change sides between the rows. A single Activ chain of its seven gate columns fits in
3.9 um, but with Metal1 as the only wiring layer and GatPoly as the only way under it, it needs three
crossings that no arrangement tried here gives within the row height between the device rows. The
arrangements that do give them, with GatPoly risers at an Activ break and at the cell edge, come to an
estimated 5.1 to 5.3 um, 11 sites, against the row's 10. The row sp_xnx2_1_skew stays open.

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
| Characterisation time | 44.9 s at typ and 41.4 s at slow, 1.4 core-minutes in all | `sprig char sp_xnx2_1` on 2026-12-19, X and XN timed at one load |

The stretch row of 8 sites is missed, because the two PMOS Activ breaks cost about two contacted pitches.
The skew row sp_xnx2_1_skew (at most 50 ps) is open. The bench xskew_sp_xnx2_1, with sg13g2_buf_1 drivers and
one extracted sp_dca_1 plus 1.5 fF of wire on X and XN, gives 100 ps at typ and 163 ps at slow, with a
glitch of 5.2% of VDD when both inputs change at once (`signoff sim signoff/central.toml xskew_sp_xnx2_1`
on 2026-12-19). A circuit with X and XN at the same depth from the inputs is not built (see the study
above).

### Skew against the Liberty arcs

tests/test_xskew_crosscheck.py runs the bench at typ and takes, for each of its eight edges, the Liberty
delays of X and XN at the bench's loads (the X and XN pin capacitance of sp_dca_1 plus 1.5 fF) and at the
slew of sg13g2_buf_1 from the kit's Liberty. Each lag of XN behind X agrees within 15% or 15 ps; taking
each output's other edge instead misses at least one edge by more than that. From the run of 2026-12-19:

| Edge | Liberty (ps) | Bench (ps) |
|---|---|---|
| A rises, B = 0 | 86.9 | 96.8 |
| A falls, B = 0 | 67.5 | 69.9 |
| B rises, A = 0 | 88.5 | 100.4 |
| B falls, A = 0 | 67.6 | 69.9 |
| B rises, A = 1 | 82.2 | 85.6 |
| B falls, A = 1 | 86.9 | 96.1 |
| A falls, B = 1 | 88.2 | 100.2 |
| A rises, B = 1 | 82.2 | 85.5 |

The first run of this test found the Liberty's XN delays a whole inverter delay short: the characteriser
timed XN with 1 fF on X, where the block puts one sp_dca_1 on each, and the arcs gave 32 ps of skew against
the bench's 100 ps. The cell is now characterised with X and XN at the same load, as sp_dca_1 loads them,
which put XN about 85 ps behind X in the tables, and signoff's arcs check passes either way.

## Timing and power

Both inputs reach X and XN with a sense that depends on the other input, so every arc is split by `when`.
The table gives the Liberty figures at an input slew of 0.0966 ns and a load of 0.0234 pF on both X and
XN, because XN comes from X through an inverter and the block loads both alike. Delays are from input 50%
to output 50%.

| Arc | Corner | Rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) |
|---|---|---|---|---|---|
| A to X, when !B | typ | 280.6 | 185.8 | 298.6 | 104.9 |
| B to X, when !A | typ | 288.0 | 186.9 | 307.5 | 104.9 |
| A to XN, when !B | typ | 339.9 | 489.2 | 143.1 | 153.2 |
| B to XN, when !A | typ | 341.0 | 498.7 | 143.1 | 154.4 |
| A to X, when !B | slow | 424.9 | 279.2 | 460.9 | 171.9 |
| B to XN, when !A | slow | 535.3 | 783.1 | 221.2 | 248.5 |

The rising X is slow because it comes through the two series PMOS of the AOI21. Input capacitance is
4.68 fF on A and 4.61 fF on B at typ (4.47 and 4.42 fF at slow). Mean leakage is 190.4 pW at typ and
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
needs an extra sg13g2_inv_1 for, but its XN comes one inverter after X.

## Against sg13g2_xor2_1 with sg13g2_inv_1

The kit gets both polarities from sg13g2_xor2_1 and an sg13g2_inv_1 on its output
(cells/reference/sg13g2_xnx_equivalent.spice). `sprig compare sp_xnx2_1 sg13g2_xnx_equivalent --corner
typ,slow` takes the same drive, loads and definitions as above; the run was made on 2026-12-19, from the
build whose Liberty times X and XN at one load.

| Figure | typ: sp_xnx2_1 | typ: kit pair | Ratio | slow: sp_xnx2_1 | slow: kit pair | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 18.14 | 19.96 | 0.91 | 18.14 | 19.96 | 0.91 |
| Worst delay from the driver's input, to the later output (ps) | 339.6 | 306.0 | 1.11 | 535.1 | 481.4 | 1.11 |
| Worst delay from the driver's output (ps) | 271.3 | 237.1 | 1.14 | 437.1 | 382.7 | 1.14 |
| Energy per output edge, cell and driver (fJ) | 31.32 | 33.05 | 0.95 | 25.33 | 26.72 | 0.95 |
| Leakage (pW) | 190.4 | 224.9 | 0.85 | 928.2 | 1155 | 0.80 |
| Input capacitance of A (fF) | 4.68 | 4.93 | 0.95 | 4.51 | 4.73 | 0.95 |
| Input capacitance of B (fF) | 4.60 | 4.66 | 0.99 | 4.42 | 4.49 | 0.99 |

Against the kit's own way to the same two outputs, sp_xnx2_1 takes 9% less area, 5% less energy and 15 to
20% less leakage, and is 11 to 14% slower to its later output. Both make XN one inverter after X, so the
kit pair has the same kind of skew.
