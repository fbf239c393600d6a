// ----------------------------------------------------------------------------
// nand_only.v : needs one basis cell, leaves three out
// ----------------------------------------------------------------------------
module nand_only (a, b, y);
  input  a, b;
  output y;

  assign y = ~(a & b);
endmodule
