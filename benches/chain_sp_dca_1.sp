carry chain of four sp_dca_1 and the stage carry multiplexer, plain and with a restoring pair
* drive CI1 of the first bit from a kit buffer, and hold every bit in propagate (X high, XN low, A low)
vin in 0 pwl(0 0 0.2n 0 0.283n {vdd} 6.2n {vdd} 6.283n 0)
vx x 0 {vdd}
vxn xn 0 0
vhigh high 0 {vdd}
vsupply vdd 0 {vdd}

* plain chain: CO1 to CI1 and CO2 to CI2 from bit to bit
xdrive c1_0 in vdd 0 sg13g2_buf_2
xb0 0 x xn c1_0 high s1_0 c1_1 s2_0 c2_1 vdd 0 sp_dca_1
xb1 0 x xn c1_1 c2_1 s1_1 c1_2 s2_1 c2_2 vdd 0 sp_dca_1
xb2 0 x xn c1_2 c2_2 s1_2 c1_3 s2_2 c2_3 vdd 0 sp_dca_1
xb3 0 x xn c1_3 c2_3 s1_3 c1_4 s2_3 c2_4 vdd 0 sp_dca_1
xcarry c1_4 c2_4 0 cy vdd 0 sp_tgmux2_1
xcarrybuf cyb cy vdd 0 sg13g2_buf_4

* each sum goes to the A0 or A1 pin of a sum multiplexer, as in the adder
xs0 s1_0 s2_0 0 o0 vdd 0 sp_tgmux2_1
xs1 s1_1 s2_1 0 o1 vdd 0 sp_tgmux2_1
xs2 s1_2 s2_2 0 o2 vdd 0 sp_tgmux2_1
xs3 s1_3 s2_3 0 o3 vdd 0 sp_tgmux2_1

* restored chain: the same, with two inverters between the second and third bits on CI1
xrdrive r1_0 in vdd 0 sg13g2_buf_2
xr0 0 x xn r1_0 high t1_0 r1_1 t2_0 r2_1 vdd 0 sp_dca_1
xr1 0 x xn r1_1 r2_1 t1_1 q1 t2_1 r2_2 vdd 0 sp_dca_1
xinv1 q2 q1 vdd 0 sg13g2_inv_1
xinv2 r1_2 q2 vdd 0 sg13g2_inv_1
xr2 0 x xn r1_2 r2_2 t1_2 r1_3 t2_2 r2_3 vdd 0 sp_dca_1
xr3 0 x xn r1_3 r2_3 t1_3 r1_4 t2_3 r2_4 vdd 0 sp_dca_1
xrcarry r1_4 r2_4 0 ry vdd 0 sp_tgmux2_1
xrcarrybuf ryb ry vdd 0 sg13g2_buf_4
xt0 t1_0 t2_0 0 p0 vdd 0 sp_tgmux2_1
xt1 t1_1 t2_1 0 p1 vdd 0 sp_tgmux2_1
xt2 t1_2 t2_2 0 p2 vdd 0 sp_tgmux2_1
xt3 t1_3 t2_3 0 p3 vdd 0 sp_tgmux2_1

.control
tran 2p 12n
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let level20 = supply * 0.2
let level80 = supply * 0.8
meas tran chain_rise trig v(c1_0) val=$&half rise=1 targ v(cy) val=$&half rise=1
meas tran chain_fall trig v(c1_0) val=$&half fall=1 targ v(cy) val=$&half fall=1
meas tran restored_rise trig v(r1_0) val=$&half rise=1 targ v(ry) val=$&half rise=1
meas tran restored_fall trig v(r1_0) val=$&half fall=1 targ v(ry) val=$&half fall=1
meas tran drive_rise trig v(c1_0) val=$&level20 rise=1 targ v(c1_0) val=$&level80 rise=1
meas tran drive_fall trig v(c1_0) val=$&level80 fall=1 targ v(c1_0) val=$&level20 fall=1
let chain_rise_ps = chain_rise * 1e12
let chain_fall_ps = chain_fall * 1e12
let restored_rise_ps = restored_rise * 1e12
let restored_fall_ps = restored_fall * 1e12
let drive_rise_ps = drive_rise * 1e12
let drive_fall_ps = drive_fall * 1e12
echo chain_rise_ps = $&chain_rise_ps
echo chain_fall_ps = $&chain_fall_ps
echo restored_rise_ps = $&restored_rise_ps
echo restored_fall_ps = $&restored_fall_ps
echo drive_rise_ps = $&drive_rise_ps
echo drive_fall_ps = $&drive_fall_ps
.endc
.end
