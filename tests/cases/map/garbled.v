// ----------------------------------------------------------------------------
// garbled.v : mapped netlist with a pin the cell does not have
// ----------------------------------------------------------------------------
module garbled (a, b, c, y, z, w, v);
  input  a, b, c;
  output y, z, w, v;

  sky130_fd_sc_hd__nand2_1 u0 (.A(a), .B(b), .Q(y));
  sky130_fd_sc_hd__nor2_1  u1 (.A(a), .B(c), .Y(z));
  sky130_fd_sc_hd__inv_1   u2 (.A(b), .Y(w));
  sky130_fd_sc_hd__buf_1   u3 (.A(c), .X(v));
endmodule
