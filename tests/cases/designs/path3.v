// ----------------------------------------------------------------------------
// path3.v : timed path, generated from path3.json
// ----------------------------------------------------------------------------
module path3 (IN, OUT, u1_A1, u1_S, u2_A2_N, u2_B1, u2_B2, u3_A1, u3_S);
  input  IN;
  output OUT;
  input  u1_A1;
  input  u1_S;
  input  u2_A2_N;
  input  u2_B1;
  input  u2_B2;
  input  u3_A1;
  input  u3_S;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__mux2i_2 u1 (.A0(IN), .A1(u1_A1), .S(u1_S), .Y(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(n1), .A2_N(u2_A2_N), .B1(u2_B1), .B2(u2_B2), .X(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(u3_A1), .S(u3_S), .Y(OUT));
endmodule
