X to XN skew of sp_xnx2_1 driving one sp_dca_1
* step A and B through eight single-input edges and two double ones, 2 ns apart, each from sg13g2_buf_1
* slot:  1  2  3  4  5  6  7  8  9 10 11 12
* A:     1  0  0  0  1  1  1  1  0  1  0  1
* B:     0  0  1  0  0  1  0  1  1  1  0  1
va ra 0 pwl(0 0 2n 0 2.083n {vdd} 4n {vdd} 4.083n 0 10n 0 10.083n {vdd} 18n {vdd} 18.083n 0
+ 20n 0 20.083n {vdd} 22n {vdd} 22.083n 0 24n 0 24.083n {vdd})
vb rb 0 pwl(0 0 6n 0 6.083n {vdd} 8n {vdd} 8.083n 0 12n 0 12.083n {vdd} 14n {vdd} 14.083n 0
+ 16n 0 16.083n {vdd} 22n {vdd} 22.083n 0 24n 0 24.083n {vdd})
vsupply vdd 0 {vdd}
xbufa a ra vdd 0 sg13g2_buf_1
xbufb b rb vdd 0 sg13g2_buf_1
xdut a b x xn vdd 0 sp_xnx2_1

* load X and XN as in the block: one sp_dca_1 with its A pin on A, CI1 low, CI2 high, and wire
xload a x xn 0 vdd s1 co1 s2 co2 vdd 0 sp_dca_1
cwx x 0 1.5f
cwxn xn 0 1.5f

.control
tran 1p 26n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* crossings of X and XN after the eight single-input edges, of the ten in slots 1 to 10
let skew = 0
foreach edge 1 2 3 4 6 7 9 10
  meas tran tx when v(x)=$&half cross=$edge
  meas tran txn when v(xn)=$&half cross=$edge
  let this = abs(tx - txn)
  if this > skew
    let skew = this
  end
end
let skew_ps = skew * 1e12

* glitches while both inputs change at once (slots 11 and 12): X should stay low and XN high
meas tran xpeak max v(x) from=21.9n to=26n
meas tran xnfloor min v(xn) from=21.9n to=26n
let glitch_pct = 100 * xpeak / supply
if (supply - xnfloor) > xpeak
  let glitch_pct = 100 * (supply - xnfloor) / supply
end
echo skew_ps = $&skew_ps
echo glitch_pct = $&glitch_pct
.endc
.end
