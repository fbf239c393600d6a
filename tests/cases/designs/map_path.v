// ----------------------------------------------------------------------------
// map_path.v : select, gate and pass-through, for a timed path
// ----------------------------------------------------------------------------
module map_path (in, b, c, d, s, m, x, y, out, copy);
  input  in, b, c, d, s;
  output m, x, y, out, copy;

  assign m    = ~(s ? b : in);
  assign x    = ~(m & c);
  assign y    = ~(x | d);
  assign out  = ~y;
  assign copy = d;
endmodule
