// ----------------------------------------------------------------------------
// path7.v : timed path, generated from path7.json
// ----------------------------------------------------------------------------
module path7 (IN, OUT, u1_B, u1_C, u2_A, u2_C, u3_A, u3_B);
  input  IN;
  output OUT;
  input  u1_B;
  input  u1_C;
  input  u2_A;
  input  u2_C;
  input  u3_A;
  input  u3_B;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__xnor3_1 u1 (.A(IN), .B(u1_B), .C(u1_C), .X(n1));
  sky130_fd_sc_hd__xnor3_1 u2 (.B(n1), .A(u2_A), .C(u2_C), .X(n2));
  sky130_fd_sc_hd__xnor3_1 u3 (.C(n2), .A(u3_A), .B(u3_B), .X(OUT));
endmodule
