// readers_c2rn_wires: crest_c2rn_1 whose always block waits on three condition wires
`timescale 1ns/1ps
`celldefine
module crest_c2rn_1 (Z, A, B, RN);
  output Z;
  input  A;
  input  B;
  input  RN;
  reg    IQ;

  wire   may_clear = (A !== 1'b1 && B !== 1'b1 && RN !== 1'b1) || (A !== 1'b1 && B !== 1'b1 && RN !== 1'b0) || (A !== 1'b1 && B !== 1'b0 && RN !== 1'b1) || (A !== 1'b0 && B !== 1'b1 && RN !== 1'b1) || (A !== 1'b0 && B !== 1'b0 && RN !== 1'b1);
  wire   may_set   = (A !== 1'b0 && B !== 1'b0 && RN !== 1'b0);
  wire   may_hold  = (A !== 1'b1 && B !== 1'b0 && RN !== 1'b0) || (A !== 1'b0 && B !== 1'b1 && RN !== 1'b0);

  always @(may_clear or may_set or may_hold)
    if (!may_set && !may_hold) IQ = 1'b0;
    else if (!may_clear && !may_hold) IQ = 1'b1;
    else if (may_clear && IQ !== 1'b0 || may_set && IQ !== 1'b1) IQ = 1'bx;

  assign Z = IQ;

  specify
    (A => Z) = (0.2265, 0.2116);
    (B => Z) = (0.2256, 0.2105);
    (RN => Z) = (0.2436, 0.2383);
  endspecify
endmodule
`endcelldefine
