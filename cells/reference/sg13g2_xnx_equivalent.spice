* sg13g2_xnx_equivalent: the function of sp_xnx2_1 from kit cells, sg13g2_xor2_1 with sg13g2_inv_1 for XN
.subckt sg13g2_xnx_equivalent A B X XN VDD VSS
xxor X A B VDD VSS sg13g2_xor2_1
xinv XN X VDD VSS sg13g2_inv_1
.ends sg13g2_xnx_equivalent
