// ----------------------------------------------------------------------------
// path6.v : timed path, generated from path6.json
// ----------------------------------------------------------------------------
module path6 (IN, OUT, u1_A1, u1_S, u2_A0, u2_S, u3_A1, u3_S);
  input  IN;
  output OUT;
  input  u1_A1;
  input  u1_S;
  input  u2_A0;
  input  u2_S;
  input  u3_A1;
  input  u3_S;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__mux2i_2 u1 (.A0(IN), .A1(u1_A1), .S(u1_S), .Y(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A1(n1), .A0(u2_A0), .S(u2_S), .Y(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(u3_A1), .S(u3_S), .Y(OUT));
endmodule
