// ----------------------------------------------------------------------------
// map_adder.v : one-bit full adder, behavioural
// ----------------------------------------------------------------------------
module map_adder (a, b, cin, sum, cout);
  input  a, b, cin;
  output sum, cout;

  assign {cout, sum} = a + b + cin;
endmodule
