* sg13g2_dca_equivalent: the function of sp_dca_1 from kit cells, four sg13g2_mux2_1 selected by X and two sg13g2_inv_1
.subckt sg13g2_dca_equivalent A X CI1 CI2 S1 CO1 S2 CO2 VDD VSS
xinv1 CI1N CI1 VDD VSS sg13g2_inv_1
xinv2 CI2N CI2 VDD VSS sg13g2_inv_1
xs1 S1 CI1 CI1N X VDD VSS sg13g2_mux2_1
xco1 CO1 A CI1 X VDD VSS sg13g2_mux2_1
xs2 S2 CI2 CI2N X VDD VSS sg13g2_mux2_1
xco2 CO2 A CI2 X VDD VSS sg13g2_mux2_1
.ends sg13g2_dca_equivalent
