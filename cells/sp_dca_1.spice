* sp_dca_1: dual carry cell, S1 CO1 from CI1 and S2 CO2 from CI2, selected by X and XN
.subckt sp_dca_1 A X XN CI1 CI2 S1 CO1 S2 CO2 VDD VSS
* carry inverters
XN0 CI1N CI1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP0 CI1N CI1 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XN1 CI2N CI2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP1 CI2N CI2 VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
* S1: CI1 while XN is high, CI1N while X is high
XN2 S1 XN CI1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP2 S1 X CI1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XN3 S1 X CI1N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP3 S1 XN CI1N VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
* CO1: A while XN is high, CI1 while X is high
XN4 CO1 XN A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP4 CO1 X A VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XN5 CO1 X CI1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP5 CO1 XN CI1 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
* S2: CI2 while XN is high, CI2N while X is high
XN6 S2 XN CI2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP6 S2 X CI2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XN7 S2 X CI2N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP7 S2 XN CI2N VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
* CO2: A while XN is high, CI2 while X is high
XN8 CO2 XN A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP8 CO2 X A VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
XN9 CO2 X CI2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP9 CO2 XN CI2 VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
.ends sp_dca_1
