# sp_dca_1

sp_dca_1 is the dual carry cell of the adder. For one bit it forms two sum-carry pairs at once, one for each
assumed carry-in, from the half sum X and its inverse XN that sp_xnx2_1 makes. Four transmission-gate
multiplexers do the work, as in the dual carry adder of "Carry select adder with dual carry adder cell"
(section 2.1).

| Pin | Direction | Function |
|---|---|---|
| A | input | operand bit, passed to the carries while A and B agree |
| X, XN | input | half sum A ^ B and its inverse; X = !XN always |
| CI1, CI2 | input | carry-ins of the two pairs |
| S1 | output | S1 = XN & CI1 \| X & !CI1 |
| CO1 | output | CO1 = XN & A \| X & CI1 |
| S2 | output | S2 = XN & CI2 \| X & !CI2 |
| CO2 | output | CO2 = XN & A \| X & CI2 |
| VDD, VSS | supply | rails |

The cell is 17 sites wide (8.16 um by 3.78 um). X and XN must be complementary, and the sign-off
configuration states it with `legal = "X ^ XN"`. With X = XN, both gates of every multiplexer conduct or
both block, and the outputs are not defined.

## Circuit

| Devices | Type | W (um) | L (um) | Role |
|---|---|---|---|---|
| XN0, XP0 | sg13_lv_nmos, sg13_lv_pmos | 0.60, 0.76 | 0.13 | CI1N = !CI1 |
| XN1, XP1 | sg13_lv_nmos, sg13_lv_pmos | 0.60, 0.76 | 0.13 | CI2N = !CI2 |
| XN2 to XP3 | transmission gates | 0.60, 0.76 | 0.13 | S1: CI1 while XN is high, CI1N while X is high |
| XN4 to XP5 | transmission gates | 0.60, 0.76 | 0.13 | CO1: A while XN is high, CI1 while X is high |
| XN6 to XP7 | transmission gates | 0.60, 0.76 | 0.13 | S2: CI2 while XN is high, CI2N while X is high |
| XN8 to XP9 | transmission gates | 0.60, 0.76 | 0.13 | CO2: A while XN is high, CI2 while X is high |

Each multiplexer has one gate with its NMOS on XN and its PMOS on X, and one with the gates the other way
round. The carry passes through exactly one transmission gate per bit, from CI1 to CO1 and from CI2 to CO2.
The multiplexers are not symmetric: the sum multiplexers take a carry and its inverse, and the carry
multiplexers take A and a carry. The PMOS width of 0.76 um is the largest that leaves room for the XN run
between the device rows (see Layout), and it is close to the 0.80 um of sp_tgmux2_1.

The outputs are not restored, so a chain of bits adds one transmission gate and its load per bit. The
section Carry chain gives what that costs.

## Layout

From left to right the cell holds the CI1 inverter, the X column, the chain of the four multiplexers, the
XN column and the CI2 inverter. The chain is one Activ on each row with the diffusion columns CI1N, S1, CI1,
CO1, A, CO2, CI2, S2 and CI2N, so neighbouring multiplexers share CI1, A and CI2.

- X runs in GatPoly above the PMOS row to the PMOS of every gate that passes while XN is high, and below the
  NMOS row to the NMOS of every gate that passes while X is high. The X column joins both runs between the
  CI1 inverter and the chain, and holds the X pin.
- XN runs in GatPoly through the middle of the cell, between the device rows, to the other half of every
  gate, and ends in the XN column with its contact and pin. The PMOS row therefore ends 0.18 um lower than
  in the other cells, so that the gates that stop below the top X run keep their spacing to it.
- Two Metal1 tracks below the NMOS row carry CI1 and CI2 to the inverter gates, whose contacts sit below
  the NMOS row, and join each inverter output to its column in the chain.
- The pins reach Via1 at y = 1.68 and 2.10 um on the Metal2 tracks at x = 1.44 (X), 2.40 (S1), 2.88 (CI1),
  3.36 (CO1), 3.84 (A), 4.32 (CO2), 4.80 (CI2), 5.28 (S2) and 6.72 um (XN).

## Results

The figures below come from `signoff run signoff/central.toml` and `sprig char` as run on 2026-12-19 with
signoff 1.6c, from the commit that added the cell.

| Figure | Value | Run |
|---|---|---|
| Width | 8.16 um at the prBoundary, 17 sites (binding row of 20 sites met; stretch row of 16 sites missed) | spec, which reads 8.64 um with the NWell |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | the same run |
| Model checks | logic (with the legal inputs), liberty, arcs and rebuilt pass at both corners | the same run |
| Planted faults | all six caught, see below | the same run, faults |
| Wiring capacitance | 8.32 fF | the same run, pex |
| Characterisation time | 367 s at typ and 353 s at slow, 12.0 core-minutes in all (budget 6, missed) | `sprig char` in `make check` |

The stretch row of 16 sites is missed by one site. The X and XN contacts each take a column of their own,
because neither run can cross the chain's diffusion.

| Planted fault | Patched | Caught by |
|---|---|---|
| A and CI1 swapped | schematic and layout | logic |
| S1 multiplexer with its data inputs swapped | schematic and layout | logic |
| CO1 multiplexer with its data inputs swapped | schematic and layout | logic |
| S2 multiplexer with its data inputs swapped | schematic and layout | logic |
| CO2 multiplexer with its data inputs swapped | schematic and layout | logic |
| XN cut from the S1 multiplexer | layout | lvs |

The patches are in `tests/faults/`, written by `tests/faults/make_dca_faults.py` from the present sources.

## Characterisation

X and XN always move together, so `sprig char` drives XN with the inverse of the ramp on X. The arcs from
XN copy those from X with the sense turned over, and carry no internal power, because the arcs from X hold
the energy of both. The outputs do not load each other while the inputs come from ideal sources, so one
instance times every output that an input edge moves, each with the same load, and the energy of the edge is
shared among those outputs. The capacitance of A, CI1 and CI2 holds the smallest load of the grid on the
outputs that they drive through a conducting gate.

The Liberty figures below are at an input slew of 0.0966 ns and a load of 0.0234 pF, the entry that the
Verilog model takes. The carry from CI1 to CO1, the path that a carry chain repeats, is the fastest arc.
The sum through the CI1 inverter is the slowest.

| Arc | Corner | Rise (ps) | Fall (ps) | Rise slew (ps) | Fall slew (ps) |
|---|---|---|---|---|---|
| CI1 to CO1 | typ | 89.4 | 85.3 | 176.2 | 119.0 |
| A to CO1 | typ | 89.5 | 85.6 | 176.5 | 119.7 |
| CI1 to S1, when X | typ | 220.5 | 170.3 | 284.4 | 171.7 |
| X to S1, when !CI1 | typ | 192.9 | 103.0 | 282.2 | 95.7 |
| X to CO1, when !A&CI1 | typ | 118.7 | 103.5 | 140.3 | 96.7 |
| CI1 to CO1 | slow | 128.7 | 119.6 | 234.6 | 164.4 |
| CI1 to S1, when X | slow | 332.4 | 258.9 | 444.7 | 283.6 |

| Pin | Capacitance at typ (fF) | at slow (fF) |
|---|---|---|
| A | 8.07 | 8.10 |
| X | 7.59 | 7.38 |
| XN | 6.94 | 6.74 |
| CI1 | 8.53 | 8.47 |
| CI2 | 8.80 | 8.74 |

X and XN are taken in the side states of the delay tables. X draws more charge than the table gives with A,
CI1 and CI2 high, and XN with them low.

Mean leakage over the legal input states is 309.8 pW at typ and 2087 pW at slow.

## Carry chain

The bench chain_sp_dca_1 drives CI1 of four sp_dca_1 in series from sg13g2_buf_2, with every bit in
propagate (X high, A low), the sums loaded by sp_tgmux2_1 data pins as in the adder, and the stage carry
selected by sp_tgmux2_1 into sg13g2_buf_4. A second chain adds two sg13g2_inv_1 between the second and third
bits. The script benches/chain_sta.py times the same two chains in OpenSTA with the library's Liberty, from
the slews that the kit buffer gave in ngspice. Both ran on the extracted netlists in `signoff sim
signoff/central.toml chain_sp_dca_1` and in `signoff run`, on 2026-12-19.

| Chain, from CI1 of the first bit to the stage carry | typ rise (ps) | typ fall (ps) | slow rise (ps) | slow fall (ps) |
|---|---|---|---|---|
| One transmission gate per bit, ngspice | 373.1 | 278.0 | 619.2 | 468.0 |
| With the restoring pair, ngspice | 322.9 | 256.0 | 527.5 | 425.6 |
| One transmission gate per bit, OpenSTA | 200.3 | 169.0 | 341.4 | 291.5 |
| With the restoring pair, OpenSTA | 255.6 | 219.6 | 425.6 | 377.8 |

The restored chain is faster after extraction, by 13% for a rising and 8% for a falling carry at the
typical corner, and by 15% and 9% at the slow corner. An unrestored chain of transmission gates slows with
about the square of its length, so two short chains and an inverter pair beat one long chain. The cell
therefore keeps one transmission gate per bit, and the restoring pair belongs to the block. Putting it into
the stages of csla16 changes the architecture, so it waits for the review of the plan, as
`signoff/pending` says.

OpenSTA reads the plain chain 1.86 times fast for a rising carry at the typical corner (1.81 at slow),
because NLDM times each cell from an ideal ramp and cannot see the load that each transmission gate passes
on from the cells after it. The restored chain reads 1.26 times fast (1.24 at slow). The rows
dca_chain_sta_rise and dca_chain_sta_fall hold the ratio to 1.25 and stay open in `signoff/pending` while
the gap stands.

## Against the kit

The kit has no dual carry cell. `sprig compare sp_dca_1 sg13g2_dca_equivalent` simulates sp_dca_1 against
the same function built from kit cells (cells/reference/sg13g2_dca_equivalent.spice: four sg13g2_mux2_1
selected by X and two sg13g2_inv_1), after `signoff extract`, with each input driven by an extracted
sg13g2_buf_1 from a 50 ps ramp (XN by a second buffer from the inverse ramp) and 10 fF on every output.
The energy is that of the cell and its drivers for one input edge, and the worst delay is to the last output
that the edge moves. The run was made on 2026-12-19, from the same build as the results above.

| Figure | typ: sp_dca_1 | typ: kit | Ratio | slow: sp_dca_1 | slow: kit | Ratio |
|---|---|---|---|---|---|---|
| Area (um2) | 30.84 | 83.46 | 0.37 | 30.84 | 83.46 | 0.37 |
| Worst delay from the driver's input (ps) | 218.5 | 311.8 | 0.70 | 343.2 | 487.3 | 0.70 |
| Worst delay from the driver's output (ps) | 138.3 | 212.3 | 0.65 | 225.8 | 342.5 | 0.66 |
| Energy per input edge, cell and drivers (fJ) | 30.02 | 58.65 | 0.51 | 24.39 | 47.39 | 0.51 |
| Leakage (pW) | 309.8 | 1014 | 0.31 | 2087 | 4990 | 0.42 |
| Input capacitance of A (fF) | 8.09 | 6.22 | 1.30 | 8.09 | 6.00 | 1.35 |
| Input capacitance of X (fF) | 7.63 | 19.63 | 0.39 | 7.41 | 18.85 | 0.39 |
| Input capacitance of CI1 (fF) | 8.54 | 9.01 | 0.95 | 8.48 | 8.71 | 0.97 |
| Input capacitance of CI2 (fF) | 8.82 | 9.01 | 0.98 | 8.76 | 8.71 | 1.01 |

sp_dca_1 also needs XN, which the kit version does not, and its outputs are not restored. The kit's
multiplexers each drive 0.3 pF on their own, so the comparison favours sp_dca_1 only where it drives the
short loads of the adder.
