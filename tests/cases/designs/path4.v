// ----------------------------------------------------------------------------
// path4.v : timed path, generated from path4.json
// ----------------------------------------------------------------------------
module path4 (IN, OUT, u1_A2, u1_A3, u1_B1, u1_C1, u2_B, u2_C, u3_A0, u3_S, u4_A1_N, u4_A2_N, u4_B2);
  input  IN;
  output OUT;
  input  u1_A2;
  input  u1_A3;
  input  u1_B1;
  input  u1_C1;
  input  u2_B;
  input  u2_C;
  input  u3_A0;
  input  u3_S;
  input  u4_A1_N;
  input  u4_A2_N;
  input  u4_B2;
  wire   n1;
  wire   n2;
  wire   n3;

  sky130_fd_sc_hd__o311ai_4 u1 (.A1(IN), .A2(u1_A2), .A3(u1_A3), .B1(u1_B1), .C1(u1_C1), .Y(n1));
  sky130_fd_sc_hd__xnor3_1 u2 (.A(n1), .B(u2_B), .C(u2_C), .X(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A1(n2), .A0(u3_A0), .S(u3_S), .Y(n3));
  sky130_fd_sc_hd__a2bb2o_1 u4 (.B1(n3), .A1_N(u4_A1_N), .A2_N(u4_A2_N), .B2(u4_B2), .X(OUT));
endmodule
