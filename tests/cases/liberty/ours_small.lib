library ("ours_small") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("t") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell ("t_inv") {
    area : 1.25;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.01, 1.02", \
              "1.03, 1.04");
        }
        cell_fall ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.9, 1.8", \
              "2.1, 2.2");
        }
        rise_transition ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.2, 0.71", \
              "1.0, 1.06");
        }
        fall_transition ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1.5, 1.07", \
              "0.92, 1.0");
        }
      }
    }
  }
  cell ("t_nand2") {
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
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1, 1", \
              "1, 1");
        }
        cell_fall ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1, 1", \
              "1, 1");
        }
        rise_transition ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1, 1", \
              "1, 1");
        }
        fall_transition ("t") {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \
              "1, 1", \
              "1, 1");
        }
      }
    }
  }
  cell ("t_new") {
    area : 1.25;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
    }
  }
}
