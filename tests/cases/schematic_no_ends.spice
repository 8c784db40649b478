* a subcircuit that is never closed
.subckt sp_tgmux2_1 A0 A1 S X VDD VSS
XN0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
