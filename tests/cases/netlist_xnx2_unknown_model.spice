* sp_xnx2_1 ports around a device of a model that is not in the kit's low-voltage set
.subckt sp_xnx2_1 A B X XN VDD VSS
XN0 X B VSS VSS nfet_made_up w=0.42u l=0.13u
.ends
