library ("peel_arcs__tt_025C_1v80__t_nand2_1") {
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
  lu_table_template ("del_1_8_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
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

  cell ("t_nand2_1") {
    area : 3.7536;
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
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00237;
      rise_capacitance : 0.00241;
      fall_capacitance : 0.00232;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!(A&B)";
      max_transition : 1.5;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.0233, 0.0279289, 0.0404938, 0.0746, 0.1671786, 0.4184754, 1.1006", \
            "0.0242524, 0.0288813, 0.0414462, 0.0755524, 0.168131, 0.4194278, 1.1015524", \
            "0.0267166, 0.0313455, 0.0439104, 0.0780166, 0.1705951, 0.421892, 1.1040166", \
            "0.0330923, 0.0377212, 0.0502861, 0.0843923, 0.1769709, 0.4282677, 1.1103923", \
            "0.0495884, 0.0542174, 0.0667822, 0.1008884, 0.193467, 0.4447638, 1.1268884", \
            "0.0922695, 0.0968984, 0.1094633, 0.1435695, 0.2361481, 0.4874449, 1.1695695", \
            "0.2027, 0.2073289, 0.2198938, 0.254, 0.3465786, 0.5978754, 1.28");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.01718, 0.0200602, 0.0278783, 0.0491, 0.1067044, 0.2630669, 0.6875", \
            "0.0179737, 0.0208539, 0.028672, 0.0498937, 0.1074981, 0.2638606, 0.6882937", \
            "0.0200272, 0.0229074, 0.0307255, 0.0519472, 0.1095516, 0.2659141, 0.6903472", \
            "0.0253403, 0.0282205, 0.0360386, 0.0572603, 0.1148647, 0.2712272, 0.6956603", \
            "0.039087, 0.0419672, 0.0497854, 0.071007, 0.1286115, 0.2849739, 0.709407", \
            "0.0746546, 0.0775348, 0.0853529, 0.1065746, 0.164179, 0.3205415, 0.7449746", \
            "0.16668, 0.1695602, 0.1773783, 0.1986, 0.2562044, 0.4125669, 0.837");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.0164, 0.0256579, 0.0507875, 0.119, 0.3041571, 0.8067508, 2.171", \
            "0.0179873, 0.0272452, 0.0523749, 0.1205873, 0.3057444, 0.8083381, 2.1725873", \
            "0.0220943, 0.0313522, 0.0564819, 0.1246943, 0.3098514, 0.8124451, 2.1766943", \
            "0.0327205, 0.0419784, 0.067108, 0.1353205, 0.3204776, 0.8230713, 2.1873205", \
            "0.060214, 0.0694719, 0.0946016, 0.162814, 0.3479712, 0.8505649, 2.214814", \
            "0.1313492, 0.140607, 0.1657367, 0.2339492, 0.4191063, 0.9217, 2.2859492", \
            "0.3154, 0.3246579, 0.3497875, 0.418, 0.6031571, 1.1057508, 2.47");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.005, 0.01293670118, 0.0334716475, 0.08660254038, 0.2240702373, 0.5797459409, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.0122, 0.0178576, 0.0332146, 0.0749, 0.1880516, 0.4951922, 1.3289", \
            "0.0136286, 0.0192862, 0.0346432, 0.0763286, 0.1894802, 0.4966208, 1.3303286", \
            "0.0173249, 0.0229825, 0.0383395, 0.0800249, 0.1931765, 0.5003171, 1.3340249", \
            "0.0268885, 0.032546, 0.0479031, 0.0895885, 0.20274, 0.5098806, 1.3435885", \
            "0.0516326, 0.0572902, 0.0726473, 0.1143326, 0.2274842, 0.5346248, 1.3683326", \
            "0.1156543, 0.1213118, 0.1366689, 0.1783543, 0.2915058, 0.5986464, 1.4323543", \
            "0.2813, 0.2869576, 0.3023146, 0.344, 0.4571516, 0.7642922, 1.598");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("del_1_8_7") {
          index_1 ("0.005, 0.01129391382, 0.02551049786, 0.05762267283, 0.1301571002, 0.2939966144, 0.6640744849, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.023525, 0.0285397, 0.0421516, 0.0791, 0.1793934, 0.4516317, 1.1906", \
            "0.0242803, 0.0292949, 0.0429069, 0.0798553, 0.1801487, 0.452387, 1.1913553", \
            "0.0259863, 0.0310009, 0.0446128, 0.0815613, 0.1818547, 0.4540929, 1.1930613", \
            "0.0298397, 0.0348544, 0.0484663, 0.0854147, 0.1857082, 0.4579464, 1.1969147", \
            "0.0385439, 0.0435585, 0.0571704, 0.0941189, 0.1944123, 0.4666505, 1.2056189", \
            "0.0582046, 0.0632193, 0.0768312, 0.1137796, 0.214073, 0.4863113, 1.2252796", \
            "0.1026139, 0.1076286, 0.1212405, 0.1581889, 0.2584824, 0.5307206, 1.2696889", \
            "0.202925, 0.2079397, 0.2215516, 0.2585, 0.3587934, 0.6310317, 1.37");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.005, 0.01129391382, 0.02551049786, 0.05762267283, 0.1301571002, 0.2939966144, 0.6640744849, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.01732, 0.0204402, 0.0289099, 0.0519, 0.1143048, 0.2836975, 0.7435", \
            "0.0179494, 0.0210696, 0.0295393, 0.0525294, 0.1149342, 0.2843269, 0.7441294", \
            "0.019371, 0.0224913, 0.0309609, 0.053951, 0.1163559, 0.2857485, 0.745551", \
            "0.0225823, 0.0257025, 0.0341721, 0.0571623, 0.1195671, 0.2889598, 0.7487623", \
            "0.0298357, 0.032956, 0.0414256, 0.0644157, 0.1268205, 0.2962132, 0.7560157", \
            "0.0462197, 0.0493399, 0.0578095, 0.0807997, 0.1432045, 0.3125972, 0.7723997", \
            "0.0832274, 0.0863477, 0.0948173, 0.1178074, 0.1802122, 0.3496049, 0.8094074", \
            "0.16682, 0.1699402, 0.1784099, 0.2014, 0.2638048, 0.4331975, 0.893");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.005, 0.01129391382, 0.02551049786, 0.05762267283, 0.1301571002, 0.2939966144, 0.6640744849, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.01685, 0.0268793, 0.0541032, 0.128, 0.3285869, 0.8730634, 2.351", \
            "0.0181088, 0.0281381, 0.055362, 0.1292588, 0.3298456, 0.8743222, 2.3522588", \
            "0.0209521, 0.0309814, 0.0582053, 0.1321021, 0.332689, 0.8771655, 2.3551021", \
            "0.0273745, 0.0374039, 0.0646277, 0.1385245, 0.3391114, 0.8835879, 2.3615245", \
            "0.0418814, 0.0519108, 0.0791346, 0.1530314, 0.3536183, 0.8980948, 2.3760314", \
            "0.0746493, 0.0846787, 0.1119025, 0.1857993, 0.3863862, 0.9308627, 2.4087993", \
            "0.1486649, 0.1586942, 0.1859181, 0.2598149, 0.4604018, 1.0048783, 2.4828149", \
            "0.31585, 0.3258793, 0.3531032, 0.427, 0.6275869, 1.1720634, 2.65");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.005, 0.01129391382, 0.02551049786, 0.05762267283, 0.1301571002, 0.2939966144, 0.6640744849, 1.5");
          index_2 ("0.0005, 0.001357208808, 0.003684031499, 0.01, 0.02714417617, 0.07368062997, 0.2");
          values ( \
            "0.012475, 0.018604, 0.0352408, 0.0804, 0.2029809, 0.5357165, 1.4389", \
            "0.0136079, 0.0197369, 0.0363737, 0.0815329, 0.2041138, 0.5368494, 1.4400329", \
            "0.0161669, 0.0222959, 0.0389327, 0.0840919, 0.2066727, 0.5394084, 1.4425919", \
            "0.0219471, 0.0280761, 0.0447129, 0.0898721, 0.2124529, 0.5451886, 1.4483721", \
            "0.0350033, 0.0411323, 0.0577691, 0.1029283, 0.2255091, 0.5582448, 1.4614283", \
            "0.0644944, 0.0706234, 0.0872602, 0.1324194, 0.2550003, 0.5877359, 1.4909194", \
            "0.1311084, 0.1372375, 0.1538742, 0.1990334, 0.3216143, 0.6543499, 1.5575334", \
            "0.281575, 0.287704, 0.3043408, 0.3495, 0.4720809, 0.8048165, 1.708");
        }
      }
    }
  }
}
