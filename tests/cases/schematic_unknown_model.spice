* a device of a model that is not in the kit's low-voltage set
.subckt sp_tgmux2_1 A0 A1 S X VDD VSS
XN0 SN S VSS VSS nfet_made_up w=0.42u l=0.13u
.ends
