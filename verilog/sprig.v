// sprig.v: written by sprig views from the cell models; do not edit

// sp_tgmux2_1, written by sprig
// delays: build/lib/sprig_typ_1p20V_25C.lib, at input slew 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module sp_tgmux2_1 (X, A0, A1, S);
  input A0, A1, S;
  output X;
  assign X = (~S & A0) | (S & A1);
  specify
    (A0 => X) = (0.086, 0.087);
    (A1 => X) = (0.089, 0.084);
    if (~A0 & A1) (S => X) = (0.132, 0.128);
    if (A0 & ~A1) (S => X) = (0.128, 0.109);
  endspecify
endmodule
`endcelldefine

// sp_xnx2_1, written by sprig
// delays: build/lib/sprig_typ_1p20V_25C.lib, at input slew 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module sp_xnx2_1 (X, XN, A, B);
  input A, B;
  output X, XN;
  assign X = A ^ B;
  assign XN = ~(A ^ B);
  specify
    if (~B) (A => X) = (0.281, 0.186);
    if (B) (A => X) = (0.270, 0.187);
    if (~A) (B => X) = (0.289, 0.186);
    if (A) (B => X) = (0.262, 0.184);
    if (B) (A => XN) = (0.197, 0.206);
    if (~B) (A => XN) = (0.232, 0.215);
    if (A) (B => XN) = (0.195, 0.195);
    if (~A) (B => XN) = (0.233, 0.226);
  endspecify
endmodule
`endcelldefine
