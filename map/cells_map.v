// ----------------------------------------------------------------------------
// cells_map.v : techmap of adders and three-state drivers
// ----------------------------------------------------------------------------

// full adders that extract_fa finds, one fa_1 a bit
module \$fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  input  [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;

  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : slice
    sky130_fd_sc_hd__fa_1 adder (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
  end endgenerate
endmodule

// einvn_8 inverts its data and enables on a low TE_B, so both get an
// inverter; ABC maps the two $_NOT_ cells with the rest of the logic
module \$_TBUF_ (A, E, Y);
  input  A, E;
  output Y;
  wire   data_n, enable_n;

  \$_NOT_ data_inverter   (.A(A), .Y(data_n));
  \$_NOT_ enable_inverter (.A(E), .Y(enable_n));
  sky130_fd_sc_hd__einvn_8 _TECHMAP_REPLACE_ (.A(data_n), .TE_B(enable_n), .Z(Y));
endmodule
