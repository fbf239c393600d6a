// ----------------------------------------------------------------------------
// path13.v : timed path, generated from path13.json
// ----------------------------------------------------------------------------
module path13 (IN, OUT);
  input  IN;
  output OUT;
  wire   n1;
  wire   n2;

  sky130_fd_sc_hd__buf_1 u1 (.A(IN), .X(n1));
  sky130_fd_sc_hd__buf_1 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_1 u3 (.A(n2), .X(OUT));
endmodule
