/* ----------------------------------------------------------------------------
   capacitance_range.lib : input pins with and without capacitance ranges
   ---------------------------------------------------------------------------- */
library (capacitance_range) {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  cell (c) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.00175;
      fall_capacitance : 0.00165;
      rise_capacitance_range (0.0012, 0.0018);
      fall_capacitance_range (0.0011, 0.0017);
    }
    pin (B) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
