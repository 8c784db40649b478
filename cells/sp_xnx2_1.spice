* sp_xnx2_1: X = A ^ B and XN = !(A ^ B)
.subckt sp_xnx2_1 A B X XN VDD VSS
* N1 = !(A | B)
XN0 N1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN1 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 P1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP1 N1 A P1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* X = !(A & B | N1)
XN2 I A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 X B I VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 X N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP2 M A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP3 M B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP4 X N1 M VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* XN = !X
XN5 XN X VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP5 XN X VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends sp_xnx2_1
