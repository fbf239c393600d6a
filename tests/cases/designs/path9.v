// ----------------------------------------------------------------------------
// path9.v : timed path, generated from path9.json
// ----------------------------------------------------------------------------
module path9 (IN, OUT, u1_TE_B, u2_A1, u2_S, u3_A2_N, u3_B1, u3_B2);
  input  IN;
  output OUT;
  input  u1_TE_B;
  input  u2_A1;
  input  u2_S;
  input  u3_A2_N;
  input  u3_B1;
  input  u3_B2;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__einvn_8 u1 (.A(IN), .TE_B(u1_TE_B), .Z(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(n1), .A1(u2_A1), .S(u2_S), .Y(n2));
  sky130_fd_sc_hd__a2bb2o_1 u3 (.A1_N(n2), .A2_N(u3_A2_N), .B1(u3_B1), .B2(u3_B2), .X(OUT));
endmodule
