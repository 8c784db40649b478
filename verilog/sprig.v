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
    if (~B) (A => X) = (0.398, 0.419);
    if (B) (A => X) = (0.329, 0.354);
    if (~A) (B => X) = (0.330, 0.448);
    if (A) (B => X) = (0.410, 0.347);
    if (B) (A => XN) = (0.403, 0.332);
    if (~B) (A => XN) = (0.419, 0.398);
    if (A) (B => XN) = (0.397, 0.413);
    if (~A) (B => XN) = (0.448, 0.329);
  endspecify
endmodule
`endcelldefine

// sp_dca_1, written by sprig
// delays: build/lib/sprig_typ_1p20V_25C.lib, at input slew 0.0966 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module sp_dca_1 (S1, CO1, S2, CO2, A, X, XN, CI1, CI2);
  input A, X, XN, CI1, CI2;
  output S1, CO1, S2, CO2;
  assign S1 = (XN & CI1) | (X & ~CI1);
  assign CO1 = (XN & A) | (X & CI1);
  assign S2 = (XN & CI2) | (X & ~CI2);
  assign CO2 = (XN & A) | (X & CI2);
  specify
    if (~CI1) (X => S1) = (0.193, 0.103);
    if (CI1) (X => S1) = (0.119, 0.148);
    if (~X) (CI1 => S1) = (0.090, 0.086);
    if (X) (CI1 => S1) = (0.221, 0.170);
    if (~CI1) (XN => S1) = (0.193, 0.103);
    if (CI1) (XN => S1) = (0.119, 0.148);
    (A => CO1) = (0.090, 0.086);
    if (~A & CI1) (X => CO1) = (0.119, 0.104);
    if (A & ~CI1) (X => CO1) = (0.119, 0.103);
    (CI1 => CO1) = (0.089, 0.085);
    if (~A & CI1) (XN => CO1) = (0.119, 0.104);
    if (A & ~CI1) (XN => CO1) = (0.119, 0.103);
    if (~CI2) (X => S2) = (0.194, 0.103);
    if (CI2) (X => S2) = (0.119, 0.148);
    if (~X) (CI2 => S2) = (0.090, 0.086);
    if (X) (CI2 => S2) = (0.222, 0.171);
    if (~CI2) (XN => S2) = (0.194, 0.103);
    if (CI2) (XN => S2) = (0.119, 0.148);
    (A => CO2) = (0.090, 0.086);
    if (~A & CI2) (X => CO2) = (0.119, 0.104);
    if (A & ~CI2) (X => CO2) = (0.119, 0.103);
    (CI2 => CO2) = (0.089, 0.085);
    if (~A & CI2) (XN => CO2) = (0.119, 0.104);
    if (A & ~CI2) (XN => CO2) = (0.119, 0.103);
  endspecify
endmodule
`endcelldefine
