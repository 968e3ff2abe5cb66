// readers_c2_wires: crest_c2_1 whose always block waits on three condition wires
`timescale 1ns/1ps
`celldefine
module crest_c2_1 (Z, A, B);
  output Z;
  input  A;
  input  B;
  reg    IQ;

  wire   may_clear = (A !== 1'b1 && B !== 1'b1);
  wire   may_set   = (A !== 1'b0 && B !== 1'b0);
  wire   may_hold  = (A !== 1'b1 && B !== 1'b0) || (A !== 1'b0 && B !== 1'b1);

  always @(may_clear or may_set or may_hold)
    if (!may_set && !may_hold) IQ = 1'b0;
    else if (!may_clear && !may_hold) IQ = 1'b1;
    else if (may_clear && IQ !== 1'b0 || may_set && IQ !== 1'b1) IQ = 1'bx;

  assign Z = IQ;

  specify
    (A => Z) = (0.1690, 0.2004);
    (B => Z) = (0.1681, 0.1991);
  endspecify
endmodule
`endcelldefine
