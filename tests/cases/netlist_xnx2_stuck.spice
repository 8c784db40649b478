* sp_xnx2_1 ports with X held high and XN held low, so no input edge moves them
.subckt sp_xnx2_1 A B X XN VDD VSS
R0 X VDD 1k
R1 XN VSS 1k
R2 A VSS 1meg
R3 B VSS 1meg
.ends
