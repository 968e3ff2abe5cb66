// =============================================================================
//  sta_c2_activity.v    crest_c2_1 driving crest_inv_1, for OpenSTA power
// =============================================================================
module sta_c2_activity (a, b, y);
  input  a;
  input  b;
  output y;
  wire   z;

  crest_c2_1  c2  (.A(a), .B(b), .Z(z));
  crest_inv_1 inv (.A(z), .Y(y));
endmodule
