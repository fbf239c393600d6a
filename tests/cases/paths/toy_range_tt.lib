/* ------------------------------------------------------------------------------
   toy_range_tt.lib : toy_tt.lib with capacitance ranges on the path
   ------------------------------------------------------------------------------ */
library ("peel_arcs_path_toy") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");

  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;

  lu_table_template ("toy_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }

  cell ("sky130_fd_sc_hd__mux2i_2") {
    area : 1;
    pin ("A0") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0019;
      rise_capacitance_range (0.001, 0.0021);
      fall_capacitance_range (0.0012, 0.0022);
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("S") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("Y") {
      direction : output;
      function : "!((A0&!S) | (A1&S))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!S";
        cell_rise ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.091, 0.483", \
          "0.238, 0.63");
        }
        rise_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.036, 0.33", \
          "0.036, 0.33");
        }
        cell_fall ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.057, 0.302", \
          "0.155, 0.4");
        }
        fall_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.024, 0.22", \
          "0.024, 0.22");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!S";
        cell_rise ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.273, 1.449", \
          "0.714, 1.89");
        }
        rise_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.108, 0.99", \
          "0.108, 0.99");
        }
        cell_fall ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.171, 0.906", \
          "0.465, 1.2");
        }
        fall_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.072, 0.66", \
          "0.072, 0.66");
        }
      }
    }
  }

  cell ("sky130_fd_sc_hd__a2bb2o_1") {
    area : 1;
    pin ("A1_N") {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0014;
      rise_capacitance_range (0.0008, 0.0016);
      fall_capacitance_range (0.0009, 0.0017);
    }
    pin ("A2_N") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "(!A1_N&!A2_N) | (B1&B2)";
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2_N&!B1&B2";
        cell_rise ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.1085, 0.4025", \
          "0.231, 0.525");
        }
        rise_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.045, 0.29", \
          "0.045, 0.29");
        }
        cell_fall ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.126, 0.322", \
          "0.224, 0.42");
        }
        fall_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.033, 0.18", \
          "0.033, 0.18");
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2_N&!B1&!B2";
        cell_rise ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.3255, 1.2075", \
          "0.693, 1.575");
        }
        rise_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.135, 0.87", \
          "0.135, 0.87");
        }
        cell_fall ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.378, 0.966", \
          "0.672, 1.26");
        }
        fall_transition ("toy_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ( \
          "0.099, 0.54", \
          "0.099, 0.54");
        }
      }
    }
  }
}
