deck that cannot converge
* an ideal inverter loop with no delay, which ngspice cannot settle in time
b1 a 0 v = v(a) < 0.6 ? 1.2 : 0
r1 a b 1
c1 b 0 1f
.control
tran 1p 1n
wrdata slew0.txt v(a)
.endc
.end
