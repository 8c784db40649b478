output levels of sp_xnx2_1 in every input state
* count A and B through the four states, 1 ns each
va a 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
vb b 0 pulse(0 {vdd} 2n 20p 20p 1980p 4n)
vsupply vdd 0 {vdd}
xdut a b x xn vdd 0 sp_xnx2_1
cx x 0 5f
cxn xn 0 5f
.control
tran 5p 4n
meas tran supply find v(vdd) at=0.5n
meas tran x0 find v(x) at=0.9n
meas tran x1 find v(x) at=1.9n
meas tran x2 find v(x) at=2.9n
meas tran x3 find v(x) at=3.9n
meas tran xn0 find v(xn) at=0.9n
meas tran xn1 find v(xn) at=1.9n
meas tran xn2 find v(xn) at=2.9n
meas tran xn3 find v(xn) at=3.9n
* X = A ^ B is low in states 0 and 3, XN in states 1 and 2
compose xlows values $&x0 $&x3
compose xhighs values $&x1 $&x2
compose xnlows values $&xn1 $&xn2
compose xnhighs values $&xn0 $&xn3
let x_low_pct = 100 * vecmax(xlows) / supply
let x_high_pct = 100 * vecmin(xhighs) / supply
let xn_low_pct = 100 * vecmax(xnlows) / supply
let xn_high_pct = 100 * vecmin(xnhighs) / supply
echo x_low_pct = $&x_low_pct
echo x_high_pct = $&x_high_pct
echo xn_low_pct = $&xn_low_pct
echo xn_high_pct = $&xn_high_pct
.endc
.end
