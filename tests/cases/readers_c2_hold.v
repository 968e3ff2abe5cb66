// readers_c2_hold: crest_c2_1 that holds its state under an x or z input
`timescale 1ns/1ps
`celldefine
module crest_c2_1 (Z, A, B);
  output Z;
  input  A;
  input  B;
  reg    IQ;

  always @(A or B)
    if (A === 1'b0 && B === 1'b0) IQ = 1'b0;
    else if (A === 1'b1 && B === 1'b1) IQ = 1'b1;

  assign Z = IQ;

  specify
    (A => Z) = (0.3058, 0.3364);
    (B => Z) = (0.3049, 0.3351);
  endspecify
endmodule
`endcelldefine
