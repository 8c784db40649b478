single sp_tgmux2_1 timed by ngspice's own measurements
* the test sets the models, slew, load and a1, writes the levels HALF, LOW and HIGH in volts, and checks
* the figures against the Liberty tables
.option method=gear trtol=0.2 reltol=1e-3
.param ramp={slew/0.6}
vdd vdd 0 {vdd}
va0 a0 0 pwl(0 0 0.05n 0 {0.05n+ramp} {vdd} 10n {vdd} {10n+ramp} 0)
va1 a1 0 {a1}
vs s 0 0
xdut a0 a1 s x vdd 0 sp_tgmux2_1
cload x 0 {load}
.control
tran 10p 25n
meas tran rise_delay trig v(a0) val=HALF rise=1 targ v(x) val=HALF rise=1
meas tran fall_delay trig v(a0) val=HALF fall=1 targ v(x) val=HALF fall=1
meas tran rise_slew trig v(x) val=LOW rise=1 targ v(x) val=HIGH rise=1
meas tran fall_slew trig v(x) val=HIGH fall=1 targ v(x) val=LOW fall=1
meas tran charge_rise integ i(va0) from=0 to=10n
meas tran charge_fall integ i(va0) from=10n to=25n
echo rise_delay = $&rise_delay
echo fall_delay = $&fall_delay
echo rise_slew = $&rise_slew
echo fall_slew = $&fall_slew
echo charge_rise = $&charge_rise
echo charge_fall = $&charge_fall
.endc
.end
