// ----------------------------------------------------------------------------
// path5.v : timed path, generated from path5.json
// ----------------------------------------------------------------------------
module path5 (IN, OUT, u1_A2, u1_A3, u1_B1, u1_C1, u2_A1, u2_S, u3_A1, u3_A2, u3_A3, u3_B1);
  input  IN;
  output OUT;
  input  u1_A2;
  input  u1_A3;
  input  u1_B1;
  input  u1_C1;
  input  u2_A1;
  input  u2_S;
  input  u3_A1;
  input  u3_A2;
  input  u3_A3;
  input  u3_B1;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__o311ai_4 u1 (.A1(IN), .A2(u1_A2), .A3(u1_A3), .B1(u1_B1), .C1(u1_C1), .Y(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(n1), .A1(u2_A1), .S(u2_S), .Y(n2));
  sky130_fd_sc_hd__o311ai_4 u3 (.C1(n2), .A1(u3_A1), .A2(u3_A2), .A3(u3_A3), .B1(u3_B1), .Y(OUT));
endmodule
