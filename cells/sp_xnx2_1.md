# sp_xnx2_1

sp_xnx2_1 makes the half sum of one adder bit in both polarities. X drives the PMOS gates and XN the NMOS
gates of one transmission gate of each multiplexer in sp_dca_1, and the other way round for the second
gate. While X and XN disagree about the new state, both gates of a multiplexer conduct or both block, so
the two outputs must switch together and reach the rails in every input state.

| Pin | Direction | Function |
|---|---|---|
| A | input | operand bit |
| B | input | operand bit |
| X | output | X = A ^ B |
| XN | output | XN = !(A ^ B) |
| VDD, VSS | supply | rails |

The cell is 10 sites wide (4.80 um by 3.78 um).

## Circuit

The circuit is the hybrid XOR/XNOR form that the dual carry adder paper (section 2.1, Figure 1b) builds its
cell from, fed by input inverters. Inverters make AN and BN, and a pass core of ten transistors makes
X = AN ^ BN and XN = !(AN ^ BN), which are A ^ B and !(A ^ B):

- X: two PMOS pass AN and BN to X, each gated by the other signal, and two series NMOS pull X low while
  AN = BN = 1.
- XN: two NMOS pass AN and BN to XN, each gated by the other signal, and two series PMOS pull XN high while
  AN = BN = 0.
- A feedback pair restores the levels that pass devices leave short: an NMOS gated by XN pulls X low and a
  PMOS gated by X pulls XN high, both while A = B.

Both outputs are two stages from either input, an inverter and a pass or series device, so they switch
together. The pins reach the gates of the two inverters only, so the arcs taken with a ramp hold when a
register or a buffer drives them (finding R15 of the design review).

| Device | Type | W (um) | L (um) | Drain, gate, source | Stage |
|---|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.58 | 0.13 | AN, A, VSS | inverter A |
| XP0 | sg13_lv_pmos | 1.13 | 0.13 | AN, A, VDD | inverter A |
| XN1 | sg13_lv_nmos | 0.70 | 0.13 | BN, B, VSS | inverter B |
| XP1 | sg13_lv_pmos | 0.85 | 0.13 | BN, B, VDD | inverter B |
| XP2 | sg13_lv_pmos | 1.13 | 0.13 | X, BN, AN | X pass |
| XP3 | sg13_lv_pmos | 1.13 | 0.13 | X, AN, BN | X pass |
| XN2 | sg13_lv_nmos | 0.30 | 0.13 | X, AN, NX | X pull-down |
| XN3 | sg13_lv_nmos | 0.30 | 0.13 | NX, BN, VSS | X pull-down |
| XN5 | sg13_lv_nmos | 0.58 | 0.13 | XN, BN, AN | XN pass |
| XN6 | sg13_lv_nmos | 0.58 | 0.13 | XN, AN, BN | XN pass |
| XP4 | sg13_lv_pmos | 0.60 | 0.13 | XN, AN, PX | XN pull-up |
| XP5 | sg13_lv_pmos | 0.60 | 0.13 | PX, BN, VDD | XN pull-up |
| XN4 | sg13_lv_nmos | 0.30 | 0.13 | X, XN, VSS | feedback |
| XP6 | sg13_lv_pmos | 0.50 | 0.13 | XN, X, VDD | feedback |

The sizes come from ngspice runs of the bench xskew_sp_xnx2_1 on the schematic, with the extracted sp_dca_1
and 1.5 fF of wire on each output (about 700 runs outside the repository, not committed). The pass devices
and inverters are wide and the series and feedback devices narrow, because the edges into A = B, which the
series pair and the feedback pair carry, were the late ones. At the slow corner the skew was 62 ps with
0.64 um NMOS and 0.84 um PMOS throughout, 12 ps with 0.70 and 1.20 um pass devices, and 30 ps with the sizes
above, which are the largest the layout holds: the PMOS of inverter B and of the feedback pair lie under the
GatPoly run that joins the AN gates and end 0.28 um lower than the others, and the pass NMOS end below the
BN gate contact. 0.42 um series devices brought the skew back to about 50 ps, and a feedback pair of 0.7 um NMOS and
0.84 um PMOS latched the core so that it never switched.

The narrow series and feedback devices drive large loads slowly: with 0.3 pF on both outputs at the slow
corner, the edge into A = B takes about 13 ns. The cell is therefore characterised with 30 ns for each edge
to settle, where the other cells take 15 ns.

The cell's earlier circuit, a NOR2 and an AOI21 for X and an inverter on X for XN, gave 100 ps of skew at typ
and 163 ps at slow in the same bench (`signoff sim signoff/central.toml xskew_sp_xnx2_1` on 2026-12-19, before
this change), because every edge reached one output in one stage and the other in two.

## Layout

One Activ chain runs through the NMOS row and one through the PMOS row, with these columns from left to right:
VSS and VDD, gate A, AN, gate BN, the pass middle (XN in the NMOS row, X in the PMOS row), gate AN, BN,
gate B, VSS and VDD, the feedback gate (XN on the NMOS, X on the PMOS), X in the NMOS row and XN in the PMOS
row, gate AN, the series nodes, gate BN, VSS and VDD.

- The BN gates are joined in GatPoly below the NMOS row, and the AN gates above the PMOS row. Inverter B and
  the feedback PMOS end 0.28 um below the other PMOS so that their gates clear the AN run.
- AN is strapped from NMOS to PMOS and runs on Metal1 through the middle of the cell to a contact on its pass
  gate. BN is strapped at its own column and runs below AN to a contact on its pass gate.
- XN leaves the pass middle along the NMOS row and X along the PMOS row. They change sides at the feedback
  gate: X reaches it from above and is carried down in GatPoly, under XN, to the NMOS drain beside it; the
  NMOS half of the gate turns away to a contact on XN.
- The NMOS Activ steps from 0.58 to 0.70 um before the BN column and down to 0.30 um after inverter B; the
  PMOS Activ steps at the columns either side of inverter B and before the series pair. Each step that
  narrows the Activ is 0.23 um or more from the gate it leaves (Act.c).
- The pins reach Via1 on track crossings at x = 0.48 um (A, y = 1.68 um), 2.40 um (B, y = 1.68 um), 3.36 um
  (X, y = 1.26 um) and 3.84 um (XN, y = 2.10 and 2.52 um).

## Results

The figures below come from `signoff run signoff/central.toml` on 2026-12-19 with signoff 1.6c, on the build
of this circuit.

| Figure | Value | Run |
|---|---|---|
| Width | 4.80 um at the prBoundary, 10 sites (binding row met; stretch row of 8 sites missed) | spec, which reads 5.28 um with the NWell |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | the same run |
| Model checks | logic, liberty, arcs and rebuilt pass at both corners | the same run |
| Wiring capacitance | 4.72 fF, with 51 wire resistors | the same run, pex |
| X to XN skew, typ | 16.1 ps (row at most 50 ps met) | the same run, bench xskew_sp_xnx2_1 |
| X to XN skew, slow | 40.8 ps (row met; stretch row of 35 ps missed) | the same run, bench xskew_sp_xnx2_1 |
| Glitch when A and B change together | 4.8% of VDD at typ, 4.5% at slow | the same run, bench xskew_sp_xnx2_1 |
| Highest X where X is low | 0.0002% of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest X where X is high | 99.990% of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Highest XN where XN is low | 0.016% of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest XN where XN is high | 100% of VDD (both corners) | the same run, bench swing_sp_xnx2_1 |
| Characterisation time | 91.0 s at typ and 85.8 s at slow, 3.0 core-minutes in all | `sprig char sp_xnx2_1` on 2026-12-19 |

The stretch row of 8 sites is missed: the seven gate columns, with the wider columns that the BN, B and X
contacts and the feedback gate's split need, take 4.37 um of Activ.

### Skew at each edge

The bench prints the lag of XN's 50% crossing behind X's at each of its eight single-input edges (same run):

| Edge | typ (ps) | slow (ps) |
|---|---|---|
| A rises, B = 0 | -4.4 | 3.5 |
| A falls, B = 0 | 15.9 | 40.8 |
| B rises, A = 0 | -1.3 | 5.9 |
| B falls, A = 0 | 16.1 | 40.3 |
| B rises, A = 1 | -6.5 | -36.5 |
| B falls, A = 1 | -4.6 | 3.5 |
| A falls, B = 1 | -1.2 | 6.1 |
| A rises, B = 1 | -7.6 | -37.8 |

The late edges at the slow corner are those into A = B, where one output is finished by the feedback pair:
XN behind X into A = B = 0, where the pass NMOS leave XN a threshold short of VDD, and X behind XN into
A = B = 1, where the pass PMOS leave X a threshold above VSS.

### Skew against the Liberty arcs

tests/test_xskew_crosscheck.py runs the bench at typ and takes, for each of its eight edges, the Liberty
delays of X and XN at the bench's loads (the X and XN pin capacitance of sp_dca_1 plus 1.5 fF) and at the slew
of sg13g2_buf_1 from the kit's Liberty. The bench's skew, 16.1 ps, agrees with the largest Liberty lag,
10.4 ps, within its bound of 15 ps; with X's other edge taken instead, the Liberty gives 73.0 ps, which the
bound would catch. The lags at single edges do not agree within that bound: each delay is about 200 ps and
differs from the bench by up to 21 ps, more than the lags themselves (A falling with B = 0: -5.5 ps from the
Liberty against 15.9 ps in the bench). That case stays in the test as a listed miss, with its row in
`signoff/pending`.

The first run of this test, on the earlier circuit, found the Liberty's XN delays a whole inverter delay
short, because the characteriser timed XN with 1 fF on X. The cell has since been characterised with X and
XN at the same load of each table entry, as one sp_dca_1 loads both in the block.

## Timing and power

Both inputs reach X and XN with a sense that depends on the other input, so every arc is split by `when`.
The table gives the Liberty figures at an input slew of 0.0966 ns and a load of 0.0234 pF on both X and XN,
from the build of this circuit. Delays are from input 50% to output 50%.

| Arc | Corner | Rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) |
|---|---|---|---|---|---|
| A to X, when !B | typ | 398.4 | 419.3 | 351.1 | 340.7 |
| A to X, when B | typ | 329.0 | 354.4 | 297.7 | 575.4 |
| A to XN, when !B | typ | 419.0 | 398.4 | 615.7 | 346.7 |
| A to XN, when B | typ | 403.3 | 331.6 | 338.1 | 280.6 |
| A to X, when !B | slow | 591.2 | 683.4 | 538.2 | 601.2 |
| A to XN, when !B | slow | 726.4 | 612.8 | 1054.9 | 544.8 |

The slow slews are those into A = B, finished by the feedback pair: X falling into A = B = 1 and XN rising
into A = B = 0. Input capacitance is 2.89 fF on A and 2.80 fF on B at typ (2.77 and 2.69 fF at slow), the
gates of one inverter each. Mean leakage is 241.2 pW at typ and 1509 pW at slow.

## Against sg13g2_xor2_1

`sprig compare sp_xnx2_1 sg13g2_xor2_1 --corner typ,slow` simulates both cells after `signoff extract`, each
input driven by an extracted sg13g2_buf_1 from a 50 ps ramp, with 10 fF on every output. sp_xnx2_1 therefore
charges two loads on each edge, X and XN, where sg13g2_xor2_1 charges one. The worst delay of sp_xnx2_1 is to
the later of its two outputs. Input capacitance is the largest over the side states, from an ideal ramp with
1 fF on the outputs, and leakage is the mean over every input state. The run was made on 2026-12-19, on the
build of this circuit.

| Figure | typ: sp_xnx2_1 | typ: sg13g2_xor2_1 | Ratio | slow: sp_xnx2_1 | slow: sg13g2_xor2_1 | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 18.14 | 14.52 | 1.25 | 18.14 | 14.52 | 1.25 |
| Worst delay from the driver's input (ps) | 314.0 | 203.6 | 1.54 | 532.5 | 314.2 | 1.69 |
| Worst delay from the driver's output (ps) | 248.4 | 134.9 | 1.84 | 439.4 | 215.5 | 2.04 |
| Energy per output edge, cell and driver (fJ) | 37.43 | 21.93 | 1.71 | 29.91 | 17.77 | 1.68 |
| Leakage (pW) | 241.2 | 166.9 | 1.45 | 1509 | 851.1 | 1.77 |
| Input capacitance of A (fF) | 2.89 | 4.93 | 0.59 | 2.79 | 4.73 | 0.59 |
| Input capacitance of B (fF) | 2.81 | 4.65 | 0.60 | 2.71 | 4.49 | 0.60 |

## Against sg13g2_xor2_1 with sg13g2_inv_1

The kit gets both polarities from sg13g2_xor2_1 and an sg13g2_inv_1 on its output
(cells/reference/sg13g2_xnx_equivalent.spice). `sprig compare sp_xnx2_1 sg13g2_xnx_equivalent --corner
typ,slow` takes the same drive, loads and definitions as above; the run was made on 2026-12-19, on the build
of this circuit.

| Figure | typ: sp_xnx2_1 | typ: kit pair | Ratio | slow: sp_xnx2_1 | slow: kit pair | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 18.14 | 19.96 | 0.91 | 18.14 | 19.96 | 0.91 |
| Worst delay from the driver's input, to the later output (ps) | 314.0 | 306.0 | 1.03 | 532.6 | 481.4 | 1.11 |
| Worst delay from the driver's output (ps) | 248.4 | 237.3 | 1.05 | 439.5 | 382.6 | 1.15 |
| Energy per output edge, cell and driver (fJ) | 37.44 | 33.06 | 1.13 | 29.92 | 26.73 | 1.12 |
| Leakage (pW) | 241.2 | 224.9 | 1.07 | 1509 | 1155 | 1.31 |
| Input capacitance of A (fF) | 2.89 | 4.93 | 0.59 | 2.79 | 4.73 | 0.59 |
| Input capacitance of B (fF) | 2.81 | 4.66 | 0.60 | 2.71 | 4.49 | 0.60 |

Against the kit's own way to the same two outputs, sp_xnx2_1 takes 9% less area and 40% less input
capacitance, and its outputs switch together, where the kit pair makes XN one inverter after X. It is 3 to
15% slower to its later output at 10 fF and takes 12 to 13% more energy and 7 to 31% more leakage, the cost
of its pass core and restoring pairs.
