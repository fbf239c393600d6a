library ("peel_arcs__tt_025C_1v80__t_inv_1") {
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
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);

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

  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.004166666667, 0.008333333333", \
      "0, 0.01078058432, 0.02156116864", \
      "0, 0.02789303959, 0.05578607917", \
      "0, 0.07216878365, 0.1443375673", \
      "0, 0.1867251978, 0.3734503955", \
      "0, 0.4831216174, 0.9662432348", \
      "0, 1.25, 2.5");
  }
  driver_model : "ramp";

  cell ("t_inv_1") {
    area : 3.7536;
    leakage_power () {
      when : "A";
      value : 0.0015;
    }
    leakage_power () {
      when : "!A";
      value : 0.0021;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00239;
      rise_capacitance : 0.00245;
      fall_capacitance : 0.00233;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_transition : 1.5;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.02285, 0.0267074, 0.0371781, 0.0656, 0.1427488, 0.3521628, 0.9206", \
            "0.0238024, 0.0276598, 0.0381305, 0.0665524, 0.1437012, 0.3531152, 0.9215524", \
            "0.0262666, 0.030124, 0.0405947, 0.0690166, 0.1461654, 0.3555794, 0.9240166", \
            "0.0326423, 0.0364997, 0.0469704, 0.0753923, 0.1525411, 0.3619551, 0.9303923", \
            "0.0491384, 0.0529959, 0.0634666, 0.0918884, 0.1690372, 0.3784513, 0.9468884", \
            "0.0918195, 0.095677, 0.1061477, 0.1345695, 0.2117183, 0.4211323, 0.9895695", \
            "0.20225, 0.2061074, 0.2165781, 0.245, 0.3221488, 0.5315628, 1.1");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.0169, 0.0193002, 0.0258153, 0.0435, 0.0915037, 0.2218058, 0.5755", \
            "0.0176937, 0.0200939, 0.026609, 0.0442937, 0.0922974, 0.2225994, 0.5762937", \
            "0.0197472, 0.0221473, 0.0286625, 0.0463472, 0.0943509, 0.2246529, 0.5783472", \
            "0.0250603, 0.0274604, 0.0339755, 0.0516603, 0.0996639, 0.229966, 0.5836603", \
            "0.038807, 0.0412072, 0.0477223, 0.065407, 0.1134107, 0.2437128, 0.597407", \
            "0.0743746, 0.0767748, 0.0832899, 0.1009746, 0.1489783, 0.2792804, 0.6329746", \
            "0.1664, 0.1688002, 0.1753153, 0.193, 0.2410037, 0.3713058, 0.725");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.0155, 0.0232149, 0.0441563, 0.101, 0.2552976, 0.6741257, 1.811", \
            "0.0170873, 0.0248022, 0.0457436, 0.1025873, 0.2568849, 0.675713, 1.8125873", \
            "0.0211943, 0.0289092, 0.0498506, 0.1066943, 0.2609919, 0.67982, 1.8166943", \
            "0.0318205, 0.0395354, 0.0604768, 0.1173205, 0.2716181, 0.6904462, 1.8273205", \
            "0.059314, 0.0670289, 0.0879703, 0.144814, 0.2991116, 0.7179397, 1.854814", \
            "0.1304492, 0.1381641, 0.1591055, 0.2159492, 0.3702468, 0.7890749, 1.9259492", \
            "0.3145, 0.3222149, 0.3431563, 0.4, 0.5542976, 0.9731257, 2.11");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.01165, 0.0163646, 0.0291622, 0.0639, 0.158193, 0.4141435, 1.1089", \
            "0.0130786, 0.0177933, 0.0305908, 0.0653286, 0.1596216, 0.4155721, 1.1103286", \
            "0.0167749, 0.0214895, 0.0342871, 0.0690249, 0.1633179, 0.4192684, 1.1140249", \
            "0.0263385, 0.0310531, 0.0438506, 0.0785885, 0.1728814, 0.4288319, 1.1235885", \
            "0.0510826, 0.0557973, 0.0685948, 0.1033326, 0.1976256, 0.4535761, 1.1483326", \
            "0.1151043, 0.1198189, 0.1326164, 0.1673543, 0.2616472, 0.5175977, 1.2123543", \
            "0.28075, 0.2854646, 0.2982622, 0.333, 0.427293, 0.6832435, 1.378");
        }
      }
    }
  }
}
