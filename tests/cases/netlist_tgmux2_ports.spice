* stand-in with the port order of the extracted sp_tgmux2_1
.subckt sp_tgmux2_1 A0 A1 S X VDD VSS
.ends sp_tgmux2_1
