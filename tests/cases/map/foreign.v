// ----------------------------------------------------------------------------
// foreign.v : mapped netlist with a cell that is not written
// ----------------------------------------------------------------------------
module foreign (a, b, c, y, z, w, v);
  input  a, b, c;
  output y, z, w, v;
  wire   n0;

  sky130_fd_sc_hd__nand2_1 u0 (.A(a), .B(b), .Y(n0));
  sky130_fd_sc_hd__and2_1  u1 (.A(n0), .B(c), .X(y));
  sky130_fd_sc_hd__nor2_1  u2 (.A(a), .B(c), .Y(z));
  sky130_fd_sc_hd__inv_1   u3 (.A(b), .Y(w));
  sky130_fd_sc_hd__buf_1   u4 (.A(c), .X(v));
endmodule
