library ("study_ours") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("t") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  /* as ours.lib with the two states in the other order */
  cell ("t_buf") {
    area : 1.25;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.3, 1.6", \
              "4.2, 5.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.1, 1.9", \
              "4.8, 6.0");
        }
      }
    }
  }
}
