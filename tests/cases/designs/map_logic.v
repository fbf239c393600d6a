// ----------------------------------------------------------------------------
// map_logic.v : complex gates, one function per output
// ----------------------------------------------------------------------------
module map_logic (a, b, c, d, e, s, parity_n, select_n, either, gated_n);
  input  a, b, c, d, e, s;
  output parity_n, select_n, either, gated_n;

  assign parity_n = ~(a ^ b ^ c);
  assign select_n = ~(s ? b : a);
  assign either   = (~a & ~b) | (c & d);
  assign gated_n  = ~((a | b | c) & d & e);
endmodule
