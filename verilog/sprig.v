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
    if (A0 & ~A1) (S => X) = (0.129, 0.110);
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
    if (~B) (A => X) = (0.400, 0.419);
    if (B) (A => X) = (0.330, 0.359);
    if (~A) (B => X) = (0.331, 0.448);
    if (A) (B => X) = (0.411, 0.352);
    if (B) (A => XN) = (0.404, 0.332);
    if (~B) (A => XN) = (0.422, 0.400);
    if (A) (B => XN) = (0.398, 0.414);
    if (~A) (B => XN) = (0.451, 0.330);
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
    if (CI1) (X => S1) = (0.119, 0.149);
    if (~X) (CI1 => S1) = (0.091, 0.086);
    if (X) (CI1 => S1) = (0.221, 0.171);
    if (~CI1) (XN => S1) = (0.193, 0.103);
    if (CI1) (XN => S1) = (0.119, 0.149);
    (A => CO1) = (0.090, 0.086);
    if (~A & CI1) (X => CO1) = (0.119, 0.104);
    if (A & ~CI1) (X => CO1) = (0.119, 0.103);
    (CI1 => CO1) = (0.090, 0.085);
    if (~A & CI1) (XN => CO1) = (0.119, 0.104);
    if (A & ~CI1) (XN => CO1) = (0.119, 0.103);
    if (~CI2) (X => S2) = (0.194, 0.103);
    if (CI2) (X => S2) = (0.119, 0.148);
    if (~X) (CI2 => S2) = (0.091, 0.086);
    if (X) (CI2 => S2) = (0.222, 0.172);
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

// sp_dfrbp4_1, written by sprig
// delays and timing checks: build/lib/sprig_typ_1p20V_25C.lib, delays at input slew 0.0966 ns and load 0.0234 pF, checks at data and clock slews of 0.0186 ns
`timescale 1ns/1ps
`celldefine
module sp_dfrbp4_1 (Q0, Q1, Q2, Q3, Q_N0, Q_N1, Q_N2, Q_N3, D0, D1, D2, D3, CLK, RESET_B);
  input D0, D1, D2, D3, CLK, RESET_B;
  output Q0, Q1, Q2, Q3, Q_N0, Q_N1, Q_N2, Q_N3;
  reg IQ0, IQ1, IQ2, IQ3;
  reg notifier;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ0 <= 1'b0;
    else IQ0 <= D0;
  assign Q0 = IQ0;
  assign Q_N0 = ~IQ0;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ1 <= 1'b0;
    else IQ1 <= D1;
  assign Q1 = IQ1;
  assign Q_N1 = ~IQ1;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ2 <= 1'b0;
    else IQ2 <= D2;
  assign Q2 = IQ2;
  assign Q_N2 = ~IQ2;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ3 <= 1'b0;
    else IQ3 <= D3;
  assign Q3 = IQ3;
  assign Q_N3 = ~IQ3;
  specify
    (posedge CLK => (Q0 : D0)) = (0.389, 0.395);
    (negedge RESET_B => (Q0 : 1'b0)) = (0.176, 0.176);
    (posedge CLK => (Q1 : D1)) = (0.389, 0.395);
    (negedge RESET_B => (Q1 : 1'b0)) = (0.176, 0.176);
    (posedge CLK => (Q2 : D2)) = (0.389, 0.395);
    (negedge RESET_B => (Q2 : 1'b0)) = (0.176, 0.176);
    (posedge CLK => (Q3 : D3)) = (0.389, 0.395);
    (negedge RESET_B => (Q3 : 1'b0)) = (0.176, 0.176);
    (posedge CLK => (Q_N0 : D0)) = (0.338, 0.302);
    (negedge RESET_B => (Q_N0 : 1'b0)) = (0.335, 0.335);
    (posedge CLK => (Q_N1 : D1)) = (0.338, 0.302);
    (negedge RESET_B => (Q_N1 : 1'b0)) = (0.335, 0.335);
    (posedge CLK => (Q_N2 : D2)) = (0.338, 0.302);
    (negedge RESET_B => (Q_N2 : 1'b0)) = (0.335, 0.335);
    (posedge CLK => (Q_N3 : D3)) = (0.338, 0.302);
    (negedge RESET_B => (Q_N3 : 1'b0)) = (0.335, 0.335);
    $setuphold (posedge CLK, posedge D0, 0.143, -0.054, notifier);
    $setuphold (posedge CLK, negedge D0, 0.091, 0.020, notifier);
    $setuphold (posedge CLK, posedge D1, 0.143, -0.054, notifier);
    $setuphold (posedge CLK, negedge D1, 0.091, 0.020, notifier);
    $setuphold (posedge CLK, posedge D2, 0.143, -0.054, notifier);
    $setuphold (posedge CLK, negedge D2, 0.091, 0.020, notifier);
    $setuphold (posedge CLK, posedge D3, 0.143, -0.054, notifier);
    $setuphold (posedge CLK, negedge D3, 0.091, 0.020, notifier);
    $recrem (posedge RESET_B, posedge CLK, 0.149, -0.090, notifier);
    $width (posedge CLK, 0.164, 0, notifier);
    $width (negedge CLK, 0.226, 0, notifier);
    $width (negedge RESET_B, 0.122, 0, notifier);
  endspecify
endmodule
`endcelldefine
