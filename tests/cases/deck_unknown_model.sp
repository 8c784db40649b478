deck with a transistor of no known model
vdd vdd 0 1.2
m1 out vdd 0 0 nokit_nmos w=1u l=0.13u
r1 vdd out 1k
.control
op
wrdata leakage.txt i(vdd)
.endc
.end
