output levels of sp_tgmux2_1 in every input state
* count A0, A1 and S through the eight states, 1 ns each
va0 a0 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
va1 a1 0 pulse(0 {vdd} 2n 20p 20p 1980p 4n)
vs s 0 pulse(0 {vdd} 4n 20p 20p 3980p 8n)
vsupply vdd 0 {vdd}
xdut a0 a1 s x vdd 0 sp_tgmux2_1
cload x 0 5f
.control
tran 5p 8n
meas tran supply find v(vdd) at=0.5n
meas tran x0 find v(x) at=0.9n
meas tran x1 find v(x) at=1.9n
meas tran x2 find v(x) at=2.9n
meas tran x3 find v(x) at=3.9n
meas tran x4 find v(x) at=4.9n
meas tran x5 find v(x) at=5.9n
meas tran x6 find v(x) at=6.9n
meas tran x7 find v(x) at=7.9n
* X = S ? A1 : A0 is low in states 0, 2, 4, 5 and high in 1, 3, 6, 7
compose lows values $&x0 $&x2 $&x4 $&x5
compose highs values $&x1 $&x3 $&x6 $&x7
let x_low_pct = 100 * vecmax(lows) / supply
let x_high_pct = 100 * vecmin(highs) / supply
echo x_low_pct = $&x_low_pct
echo x_high_pct = $&x_high_pct
.endc
.end
