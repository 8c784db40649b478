* sp_tgmux2_1: X = S ? A1 : A0, transmission gates with the select inverter inside
.subckt sp_tgmux2_1 A0 A1 S X VDD VSS
* select inverter
XN0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP0 SN S VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* A0 gate, on while S is low
XN1 X SN A0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP1 X S A0 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* A1 gate, on while S is high
XN2 X S A1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP2 X SN A1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ends sp_tgmux2_1
