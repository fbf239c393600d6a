// ----------------------------------------------------------------------------
// path8.v : timed path, generated from path8.json
// ----------------------------------------------------------------------------
module path8 (IN, OUT, u1_B, u1_CIN, u2_A1, u2_S, u3_A, u3_B, u4_B, u4_C);
  input  IN;
  output OUT;
  input  u1_B;
  input  u1_CIN;
  input  u2_A1;
  input  u2_S;
  input  u3_A;
  input  u3_B;
  input  u4_B;
  input  u4_C;
  wire   n1;
  wire   n2;
  wire   n3;

  sky130_fd_sc_hd__fa_1 u1 (.A(IN), .B(u1_B), .CIN(u1_CIN), .SUM(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(n1), .A1(u2_A1), .S(u2_S), .Y(n2));
  sky130_fd_sc_hd__fa_1 u3 (.CIN(n2), .A(u3_A), .B(u3_B), .COUT(n3));
  sky130_fd_sc_hd__xnor3_1 u4 (.A(n3), .B(u4_B), .C(u4_C), .X(OUT));
endmodule
