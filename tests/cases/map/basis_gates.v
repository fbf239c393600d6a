// ----------------------------------------------------------------------------
// basis_gates.v : one function per basis cell
// ----------------------------------------------------------------------------
module basis_gates (a, b, c, both_n, either_n, c_n, c_copy);
  input  a, b, c;
  output both_n, either_n, c_n, c_copy;

  assign both_n   = ~(a & b);
  assign either_n = ~(a | b);
  assign c_n      = ~c;
  assign c_copy   = c;
endmodule
