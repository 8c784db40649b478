* sp_dfrbp4_1: four D flip-flops with active-low asynchronous reset and one clock path
.subckt sp_dfrbp4_1 D0 D1 D2 D3 CLK RESET_B Q0 Q1 Q2 Q3 Q_N0 Q_N1 Q_N2 Q_N3 VDD VSS
* clock phases, shared by every bit: CKN = !CLK, CKP = !CKN
XNC0 CKN CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XPC0 CKN CLK VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
XNC1 CKP CKN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XPC1 CKP CKN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
* bit 0: Db = !(D & RESET_B), master latch M open while CLK is low
XN000 DB0 D0 ND0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN001 ND0 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP000 DB0 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP001 DB0 D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN002 DB0 CKN M0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP002 DB0 CKP M0 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master keeper: M = !(S & RESET_B) while CLK is high
XN003 M0 CKP NM0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN004 NM0 S0 NR0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN005 NR0 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP003 M0 CKN PM0 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP004 PM0 S0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP005 M0 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* S = !M, passed to the slave node T while CLK is high
XN006 S0 M0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP006 S0 M0 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN007 S0 CKP T0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP007 S0 CKN T0 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* slave keeper: F = !(T & RESET_B), T = !F while CLK is low
XN008 F0 RESET_B NF0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN009 NF0 T0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP008 F0 T0 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP009 F0 RESET_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN010 T0 CKN NT0 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN011 NT0 F0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP010 T0 CKP PT0 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP011 PT0 F0 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* outputs: Q_N = !T, and Q = !F, which is T while RESET_B is high
XN012 Q_N0 T0 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP012 Q_N0 T0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN013 Q0 F0 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP013 Q0 F0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* bit 1: Db = !(D & RESET_B), master latch M open while CLK is low
XN100 DB1 D1 ND1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN101 ND1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP100 DB1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP101 DB1 D1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN102 DB1 CKN M1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP102 DB1 CKP M1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master keeper: M = !(S & RESET_B) while CLK is high
XN103 M1 CKP NM1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN104 NM1 S1 NR1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN105 NR1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP103 M1 CKN PM1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP104 PM1 S1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP105 M1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* S = !M, passed to the slave node T while CLK is high
XN106 S1 M1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP106 S1 M1 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN107 S1 CKP T1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP107 S1 CKN T1 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* slave keeper: F = !(T & RESET_B), T = !F while CLK is low
XN108 F1 RESET_B NF1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN109 NF1 T1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP108 F1 T1 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP109 F1 RESET_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN110 T1 CKN NT1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN111 NT1 F1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP110 T1 CKP PT1 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP111 PT1 F1 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* outputs: Q_N = !T, and Q = !F, which is T while RESET_B is high
XN112 Q_N1 T1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP112 Q_N1 T1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN113 Q1 F1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP113 Q1 F1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* bit 2: Db = !(D & RESET_B), master latch M open while CLK is low
XN200 DB2 D2 ND2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN201 ND2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP200 DB2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP201 DB2 D2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN202 DB2 CKN M2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP202 DB2 CKP M2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master keeper: M = !(S & RESET_B) while CLK is high
XN203 M2 CKP NM2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN204 NM2 S2 NR2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN205 NR2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP203 M2 CKN PM2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP204 PM2 S2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP205 M2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* S = !M, passed to the slave node T while CLK is high
XN206 S2 M2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP206 S2 M2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN207 S2 CKP T2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP207 S2 CKN T2 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* slave keeper: F = !(T & RESET_B), T = !F while CLK is low
XN208 F2 RESET_B NF2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN209 NF2 T2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP208 F2 T2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP209 F2 RESET_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN210 T2 CKN NT2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN211 NT2 F2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP210 T2 CKP PT2 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP211 PT2 F2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* outputs: Q_N = !T, and Q = !F, which is T while RESET_B is high
XN212 Q_N2 T2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP212 Q_N2 T2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN213 Q2 F2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP213 Q2 F2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* bit 3: Db = !(D & RESET_B), master latch M open while CLK is low
XN300 DB3 D3 ND3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN301 ND3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP300 DB3 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP301 DB3 D3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN302 DB3 CKN M3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP302 DB3 CKP M3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* master keeper: M = !(S & RESET_B) while CLK is high
XN303 M3 CKP NM3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN304 NM3 S3 NR3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN305 NR3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP303 M3 CKN PM3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP304 PM3 S3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XP305 M3 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* S = !M, passed to the slave node T while CLK is high
XN306 S3 M3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP306 S3 M3 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN307 S3 CKP T3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP307 S3 CKN T3 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* slave keeper: F = !(T & RESET_B), T = !F while CLK is low
XN308 F3 RESET_B NF3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN309 NF3 T3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP308 F3 T3 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP309 F3 RESET_B VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XN310 T3 CKN NT3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN311 NT3 F3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP310 T3 CKP PT3 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XP311 PT3 F3 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* outputs: Q_N = !T, and Q = !F, which is T while RESET_B is high
XN312 Q_N3 T3 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP312 Q_N3 T3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN313 Q3 F3 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XP313 Q3 F3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends sp_dfrbp4_1
