// ----------------------------------------------------------------------------
// path11.v : timed path, generated from path11.json
// ----------------------------------------------------------------------------
module path11 (IN, OUT, u1_TE_B, u2_TE_B, u3_TE_B);
  input  IN;
  output OUT;
  input  u1_TE_B;
  input  u2_TE_B;
  input  u3_TE_B;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__einvn_8 u1 (.A(IN), .TE_B(u1_TE_B), .Z(n1));
  sky130_fd_sc_hd__einvn_8 u2 (.A(n1), .TE_B(u2_TE_B), .Z(n2));
  sky130_fd_sc_hd__einvn_8 u3 (.A(n2), .TE_B(u3_TE_B), .Z(OUT));
endmodule
