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

* first crossing of X and of XN after each of the eight single-input edges (slots 1 to 4, 6, 7, 9 and 10);
* a crossing that is missing or falls outside its 2 ns slot fails the bench;
* xn_lag_ps_N is XN's crossing less X's at edge N, in that order
let skew = 0
let missing = 0
let edge = 0
foreach start 2e-9 4e-9 6e-9 8e-9 12e-9 14e-9 18e-9 20e-9
  let tx = 1
  let txn = 1
  meas tran tx when v(x)=$&half cross=1 td=$start
  meas tran txn when v(xn)=$&half cross=1 td=$start
  let late = $start + 2e-9
  if tx > late
    let missing = missing + 1
  end
  if txn > late
    let missing = missing + 1
  end
  let edge = edge + 1
  let lag_ps = (txn - tx) * 1e12
  echo xn_lag_ps_$&edge = $&lag_ps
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
if missing > 0
  echo xskew failed: $&missing crossings missing
else
  echo skew_ps = $&skew_ps
end
echo glitch_pct = $&glitch_pct
.endc
.end
