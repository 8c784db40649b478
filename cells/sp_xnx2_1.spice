* sp_xnx2_1: X = A ^ B and XN = !(A ^ B), input inverters feeding a pass core with a feedback pair
.subckt sp_xnx2_1 A B X XN VDD VSS
* AN = !A and BN = !B
XN0 AN A VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XP0 AN A VDD VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
XN1 BN B VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP1 BN B VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1
* X = AN ^ BN: PMOS pass from AN and BN, NMOS pull-down while AN = BN = 1
XP2 X BN AN VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
XP3 X AN BN VDD sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
XN2 X AN NX VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XN3 NX BN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* XN = !(AN ^ BN): NMOS pass from AN and BN, PMOS pull-up while AN = BN = 0
XN5 XN BN AN VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XN6 XN AN BN VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XP4 XN AN PX VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XP5 PX BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* feedback pair: XN pulls X low when A = B, X pulls XN high when A = B
XN4 X XN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP6 XN X VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ends sp_xnx2_1
