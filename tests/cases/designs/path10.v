// ----------------------------------------------------------------------------
// path10.v : timed path, generated from path10.json
// ----------------------------------------------------------------------------
module path10 (IN, OUT, u1_TE_B, u2_B, u2_C, u3_A, u3_C);
  input  IN;
  output OUT;
  input  u1_TE_B;
  input  u2_B;
  input  u2_C;
  input  u3_A;
  input  u3_C;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__einvn_8 u1 (.A(IN), .TE_B(u1_TE_B), .Z(n1));
  sky130_fd_sc_hd__xnor3_1 u2 (.A(n1), .B(u2_B), .C(u2_C), .X(n2));
  sky130_fd_sc_hd__xnor3_1 u3 (.B(n2), .A(u3_A), .C(u3_C), .X(OUT));
endmodule
