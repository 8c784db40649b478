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
depends on the driver in front of the cell. The architecture's section Characterisation says how the
Liberty of this cell takes that into account.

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

The figures below come from `make check` as run on 2026-12-19 with signoff 1.6c.

| Figure | Value | Run |
|---|---|---|
| Width | 2.88 um, 6 sites (binding row 6 sites, met; stretch row 5 sites, missed) | `sprig widths` in `make check` |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | `signoff run signoff/central.toml` in `make check` |
| Wiring capacitance | 2.55 fF, with 17 wire resistors | the same run, pex |
| Highest X where X is low | 8.5e-05 % of VDD (slow corner) | the same run, bench swing_sp_tgmux2_1 |
| Lowest X where X is high | 100 % of VDD (both corners) | the same run, bench swing_sp_tgmux2_1 |

The stretch row of 5 sites is missed. The inverter, the Activ break and the two gate columns need 2.56 um
before the side margins, so a 5-site cell would need the inverter to share diffusion with a gate.

Delay, energy, input capacitance and leakage come with the characteriser, together with the comparison
against sg13g2_mux2_1.
