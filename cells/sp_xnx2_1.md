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
the kit's sg13g2_xor2_1 (0.55 to 0.74 um NMOS, 1.00 to 1.12 um PMOS). XN follows X by one inverter delay, so X and XN do not switch together. The skew adds to
the delay of sp_dca_1 and is measured once the characteriser exists.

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

The figures below come from `make check` as run on 2026-12-19 with signoff 1.6c.

| Figure | Value | Run |
|---|---|---|
| Width | 4.80 um, 10 sites (binding row 10 sites, met; stretch row 8 sites, missed) | `sprig widths` in `make check` |
| Drawn checks | drc, abutment, lvs, pex, lef and original pass | `signoff run signoff/central.toml` in `make check` |
| Wiring capacitance | 3.79 fF, with 39 wire resistors | the same run, pex |
| Highest X where X is low | 0.038 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest X where X is high | 99.975 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Highest XN where XN is low | 0.0001 % of VDD (slow corner) | the same run, bench swing_sp_xnx2_1 |
| Lowest XN where XN is high | 100 % of VDD (both corners) | the same run, bench swing_sp_xnx2_1 |

The stretch row of 8 sites is missed, because the two PMOS Activ breaks cost about two contacted pitches.

Delay, energy, input capacitance and leakage come with the characteriser, together with the comparison
against sg13g2_xor2_1.
