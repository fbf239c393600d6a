// ----------------------------------------------------------------------------
// map_tribuf.v : three-state driver with active-high enable
// ----------------------------------------------------------------------------
module map_tribuf (d, en, y);
  input  d, en;
  output y;

  assign y = en ? d : 1'bz;
endmodule
