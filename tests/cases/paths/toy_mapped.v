// ----------------------------------------------------------------------------
// toy_mapped.v : mapped-style netlist with a gate-driven side input
// ----------------------------------------------------------------------------
module toy_mapped (in, p, q, r, a1, z, out);
  input  in, p, q, r, a1, z;
  output out;
  wire   sel, n1, n2;

  sky130_fd_sc_hd__mux2i_2  u0 (.A0(p), .A1(q), .S(r), .Y(sel));
  sky130_fd_sc_hd__mux2i_2  u1 (.A0(in), .A1(a1), .S(sel), .Y(n1));
  sky130_fd_sc_hd__a2bb2o_1 u2 (.A1_N(n1), .A2_N(z), .B1(z), .B2(a1), .X(n2));
  sky130_fd_sc_hd__mux2i_2  u3 (.A0(n2), .A1(a1), .S(sel), .Y(out));
endmodule
