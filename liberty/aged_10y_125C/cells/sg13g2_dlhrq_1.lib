library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner aged_10y_125C at commit 0aeac8a, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (aged_10y_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : aged_10y_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dlhrq_1) {
    area : 27.216;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 8030.85;
    leakage_power () {
      when : "RESET_B&GATE&D&Q";
      value : 9353.82;
    }
    leakage_power () {
      when : "RESET_B&GATE&!D&!Q";
      value : 7747.16;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&Q";
      value : 9127.4;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&Q";
      value : 9287.98;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&!Q";
      value : 8653.5;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&!Q";
      value : 7198.92;
    }
    leakage_power () {
      when : "!RESET_B&GATE&D&!Q";
      value : 7670.33;
    }
    leakage_power () {
      when : "!RESET_B&GATE&!D&!Q";
      value : 6970.46;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&D&!Q";
      value : 7876.7;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&!D&!Q";
      value : 6422.21;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00277517;
      rise_capacitance : 0.00277341;
      fall_capacitance : 0.00277694;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00159652, 0.00153036, 0.00171367, 0.00225884, 0.00355625, 0.0064137, 0.0124504" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00489762, 0.00481979, 0.00499528, 0.00551784, 0.00678842, 0.00962266, 0.0156476" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.1053, 0.0905, 0.1268, 0.1972", \
            "0.2004, 0.1688, 0.1788, 0.2089", \
            "0.2584, 0.2158, 0.2124, 0.2239", \
            "0.3143, 0.2623, 0.2475, 0.2443" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0595, -0.0639, -0.1449, -0.2363", \
            "0.1623, 0.0357, -0.0493, -0.146", \
            "0.2325, 0.1013, 0.0126, -0.088", \
            "0.3078, 0.1718, 0.0793, -0.0252" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0987, -0.0591, -0.0277, 0.0182", \
            "-0.1953, -0.1509, -0.1205, -0.0751", \
            "-0.2538, -0.2029, -0.1715, -0.1265", \
            "-0.3099, -0.2523, -0.2182, -0.173" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0494, 0.0706, 0.1533, 0.2503", \
            "-0.1553, -0.0308, 0.0548, 0.1536", \
            "-0.2263, -0.0969, -0.0081, 0.0936", \
            "-0.3021, -0.1678, -0.0755, 0.0295" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319951;
      rise_capacitance : 0.00319678;
      fall_capacitance : 0.00320223;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00521205, 0.00504085, 0.00524332, 0.00589289, 0.00751078, 0.0111324, 0.0188365" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00956344, 0.00942406, 0.00966533, 0.0103331, 0.0119527, 0.0155564, 0.0232379" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0855, 0.2179, 0.2866, 0.3201" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00304391;
      rise_capacitance : 0.00268533;
      fall_capacitance : 0.00340248;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.0020509, -0.00204679, -0.00204687, -0.00204727, -0.00204732, -0.00204731, -0.00204716" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00214721, 0.00207844, 0.00206805, 0.00206031, 0.00205371, 0.00204684, 0.00203725" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0106, -0.1141, -0.1849, -0.2659", \
            "0.0518, -0.0654, -0.154, -0.2596", \
            "0.0927, -0.025, -0.1158, -0.2256", \
            "0.1408, 0.024, -0.0678, -0.1791" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0244, 0.1433, 0.2349, 0.3481", \
            "-0.0343, 0.0884, 0.1834, 0.2989", \
            "-0.0757, 0.046, 0.1413, 0.2576", \
            "-0.1214, -0.0012, 0.0939, 0.21" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0804, 0.2513, 0.3499, 0.4572" );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.194655, 0.238158, 0.274109, 0.322695, 0.402319, 0.535181, 0.756393, 1.12494", \
            "0.209812, 0.253319, 0.289289, 0.337871, 0.417491, 0.550348, 0.771561, 1.14011", \
            "0.222525, 0.266031, 0.302001, 0.350581, 0.4302, 0.563057, 0.784271, 1.15282", \
            "0.241244, 0.284755, 0.320716, 0.369294, 0.448906, 0.581766, 0.80298, 1.17154", \
            "0.268001, 0.311507, 0.347462, 0.396038, 0.475649, 0.608511, 0.829728, 1.19828", \
            "0.301851, 0.345355, 0.381296, 0.429875, 0.509489, 0.642353, 0.863571, 1.23213", \
            "0.347057, 0.390607, 0.426561, 0.475142, 0.554751, 0.687626, 0.908847, 1.27741", \
            "0.405287, 0.44897, 0.484945, 0.533541, 0.613161, 0.746043, 0.967269, 1.33583" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0237804, 0.0695074, 0.117454, 0.186046, 0.30097, 0.493917, 0.815853, 1.3525", \
            "0.0236834, 0.0694749, 0.117445, 0.186079, 0.300961, 0.493916, 0.815848, 1.3525", \
            "0.0237617, 0.0695206, 0.117478, 0.186095, 0.300955, 0.493913, 0.815848, 1.3525", \
            "0.0238697, 0.0695797, 0.117528, 0.186128, 0.300953, 0.493903, 0.815848, 1.35251", \
            "0.0240504, 0.0697717, 0.117678, 0.186181, 0.300925, 0.493898, 0.815849, 1.35252", \
            "0.0241801, 0.0697904, 0.117662, 0.186154, 0.300939, 0.493891, 0.815845, 1.35252", \
            "0.0241118, 0.0697673, 0.117633, 0.186152, 0.300946, 0.493891, 0.815848, 1.35252", \
            "0.0243729, 0.0698183, 0.117633, 0.186137, 0.30097, 0.493896, 0.815846, 1.35252" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171286, 0.206531, 0.235367, 0.274313, 0.338215, 0.444681, 0.621976, 0.917378", \
            "0.187282, 0.222567, 0.251385, 0.290338, 0.354239, 0.460703, 0.638001, 0.933402", \
            "0.200815, 0.236095, 0.264912, 0.303868, 0.367767, 0.474233, 0.65153, 0.946932", \
            "0.220927, 0.256172, 0.285009, 0.323953, 0.387858, 0.494324, 0.67162, 0.96702", \
            "0.249873, 0.28517, 0.314, 0.352943, 0.416854, 0.523319, 0.700613, 0.996012", \
            "0.288709, 0.324014, 0.352851, 0.391799, 0.455712, 0.562178, 0.739472, 1.03487", \
            "0.343486, 0.378842, 0.407684, 0.446656, 0.510565, 0.617034, 0.794328, 1.08972", \
            "0.420135, 0.455619, 0.484511, 0.523493, 0.587412, 0.693885, 0.871175, 1.16656" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0188534, 0.0535305, 0.0896809, 0.141473, 0.228214, 0.374307, 0.618017, 1.02424", \
            "0.0190092, 0.0534875, 0.0896805, 0.141448, 0.228205, 0.374312, 0.618016, 1.02424", \
            "0.0189704, 0.0534952, 0.0896728, 0.141449, 0.228207, 0.374312, 0.618017, 1.02424", \
            "0.0188323, 0.0534913, 0.0896443, 0.141453, 0.228207, 0.374298, 0.618014, 1.02424", \
            "0.0189758, 0.0534821, 0.0896143, 0.141425, 0.228195, 0.374297, 0.618005, 1.02424", \
            "0.0189495, 0.0534988, 0.0896372, 0.141428, 0.228204, 0.374299, 0.618011, 1.02424", \
            "0.019138, 0.0535634, 0.0896919, 0.141445, 0.228204, 0.374304, 0.618013, 1.02424", \
            "0.0193059, 0.053779, 0.0898042, 0.141508, 0.228225, 0.374303, 0.618015, 1.02425" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.17359, 0.217478, 0.253464, 0.302056, 0.381682, 0.514539, 0.735743, 1.10419", \
            "0.18848, 0.232366, 0.268361, 0.316952, 0.396581, 0.529431, 0.750636, 1.11909", \
            "0.201383, 0.24527, 0.281257, 0.329846, 0.409475, 0.542326, 0.76353, 1.13198", \
            "0.221167, 0.265052, 0.301035, 0.349622, 0.429246, 0.5621, 0.783304, 1.15175", \
            "0.249298, 0.293173, 0.329158, 0.37774, 0.457353, 0.590208, 0.811414, 1.17986", \
            "0.283875, 0.327796, 0.363782, 0.412366, 0.491986, 0.624849, 0.846062, 1.21451", \
            "0.307087, 0.351066, 0.387059, 0.435647, 0.515271, 0.64814, 0.86936, 1.23781", \
            "0.324143, 0.3682, 0.404194, 0.452788, 0.532413, 0.665293, 0.886417, 1.25497", \
            "0.347507, 0.391729, 0.427752, 0.476361, 0.556, 0.688889, 0.910125, 1.27859", \
            "0.362318, 0.406688, 0.442739, 0.491364, 0.571007, 0.703902, 0.92504, 1.29362" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0238567, 0.0694682, 0.117346, 0.185973, 0.300952, 0.493895, 0.815849, 1.35251", \
            "0.0239464, 0.0695135, 0.117387, 0.185998, 0.30094, 0.493905, 0.815846, 1.35251", \
            "0.0240627, 0.0695835, 0.117437, 0.186023, 0.300938, 0.493906, 0.815847, 1.35251", \
            "0.0242233, 0.069705, 0.11753, 0.186078, 0.300941, 0.493907, 0.815847, 1.35251", \
            "0.0245003, 0.0699083, 0.117695, 0.186209, 0.300962, 0.493904, 0.815844, 1.3525", \
            "0.0244794, 0.0699397, 0.117691, 0.1862, 0.300956, 0.493905, 0.815847, 1.3525", \
            "0.0246136, 0.0700013, 0.117712, 0.186203, 0.300961, 0.493897, 0.815845, 1.3525", \
            "0.0248662, 0.0700887, 0.117758, 0.186213, 0.300975, 0.4939, 0.815846, 1.35251", \
            "0.0252352, 0.0702526, 0.117847, 0.186238, 0.300988, 0.493913, 0.81585, 1.35252", \
            "0.0254659, 0.0703628, 0.117887, 0.18629, 0.301034, 0.493917, 0.815844, 1.35252" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.173567, 0.209167, 0.238016, 0.276992, 0.340934, 0.447396, 0.624688, 0.919996", \
            "0.189334, 0.2249, 0.253759, 0.292731, 0.356671, 0.463135, 0.640426, 0.935738", \
            "0.202857, 0.238442, 0.26729, 0.306267, 0.370204, 0.476669, 0.653961, 0.94928", \
            "0.22247, 0.258053, 0.286901, 0.325876, 0.38981, 0.496276, 0.673567, 0.968898", \
            "0.249258, 0.284839, 0.313699, 0.352664, 0.416602, 0.523064, 0.700355, 0.995708", \
            "0.279348, 0.314917, 0.343777, 0.38274, 0.446676, 0.553138, 0.730432, 1.02582", \
            "0.31144, 0.347028, 0.375876, 0.414849, 0.478779, 0.585245, 0.762569, 1.05797", \
            "0.337959, 0.373565, 0.402411, 0.441389, 0.505323, 0.611787, 0.789147, 1.08455" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0196818, 0.053794, 0.0898647, 0.141534, 0.22818, 0.374293, 0.618008, 1.02425", \
            "0.0194253, 0.05381, 0.0898435, 0.141543, 0.228193, 0.374291, 0.61801, 1.02425", \
            "0.0194637, 0.0537712, 0.0898218, 0.141519, 0.228192, 0.374296, 0.618011, 1.02425", \
            "0.0193477, 0.053712, 0.0897744, 0.141492, 0.228195, 0.374297, 0.618011, 1.02425", \
            "0.0193426, 0.0535682, 0.0896572, 0.141419, 0.228184, 0.374299, 0.618008, 1.02424", \
            "0.0191914, 0.0535923, 0.0896638, 0.141448, 0.2282, 0.374302, 0.618013, 1.02424", \
            "0.0192429, 0.0536265, 0.0897111, 0.141455, 0.228204, 0.374303, 0.618016, 1.02425", \
            "0.0194319, 0.0536615, 0.0897485, 0.141478, 0.228205, 0.374309, 0.618022, 1.02426" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0652353, 0.0852972, 0.101716, 0.132149, 0.152617, 0.162669, 0.17262, 0.205016, 0.236984, 0.343262, 0.520382, 0.815669", \
            "0.0809482, 0.100939, 0.117365, 0.147854, 0.16834, 0.178399, 0.188357, 0.220764, 0.252753, 0.359055, 0.536198, 0.831498", \
            "0.0964671, 0.11639, 0.132824, 0.163338, 0.183826, 0.193884, 0.203842, 0.236261, 0.268264, 0.374595, 0.551758, 0.847075", \
            "0.109738, 0.130309, 0.146825, 0.177345, 0.197806, 0.207854, 0.217803, 0.250206, 0.282211, 0.388558, 0.565737, 0.861067", \
            "0.120872, 0.142325, 0.159197, 0.189791, 0.210209, 0.220237, 0.23017, 0.262546, 0.294549, 0.400893, 0.578076, 0.873412", \
            "0.130685, 0.152893, 0.170086, 0.201002, 0.221388, 0.231395, 0.24131, 0.273645, 0.305638, 0.411965, 0.589145, 0.884485", \
            "0.13942, 0.162418, 0.179909, 0.211091, 0.231554, 0.241545, 0.25144, 0.283734, 0.315707, 0.422011, 0.599182, 0.894518", \
            "0.147389, 0.171137, 0.18892, 0.22031, 0.240812, 0.250834, 0.26075, 0.29301, 0.324965, 0.431241, 0.6084, 0.903734", \
            "0.154731, 0.179206, 0.197282, 0.228878, 0.249386, 0.259403, 0.269318, 0.301628, 0.333571, 0.439812, 0.616957, 0.912286", \
            "0.167339, 0.193251, 0.211909, 0.243911, 0.264427, 0.274428, 0.284324, 0.316618, 0.348631, 0.454825, 0.631913, 0.92719", \
            "0.178711, 0.205753, 0.224968, 0.257367, 0.277882, 0.287866, 0.297744, 0.329987, 0.36198, 0.468226, 0.645253, 0.940476", \
            "0.189015, 0.217081, 0.236834, 0.269612, 0.290122, 0.300087, 0.309944, 0.342149, 0.374116, 0.480366, 0.657361, 0.952528", \
            "0.198489, 0.227465, 0.247749, 0.280887, 0.301388, 0.311334, 0.321173, 0.353335, 0.385281, 0.491446, 0.668483, 0.963595", \
            "0.215409, 0.246072, 0.267339, 0.301147, 0.321614, 0.331525, 0.341332, 0.37341, 0.405325, 0.51133, 0.688406, 0.983413", \
            "0.230368, 0.262504, 0.284677, 0.319075, 0.339509, 0.349384, 0.359156, 0.391169, 0.423052, 0.528913, 0.705857, 1.0009", \
            "0.243878, 0.277295, 0.300317, 0.335235, 0.355623, 0.365466, 0.375212, 0.407158, 0.439018, 0.54474, 0.721564, 1.01661", \
            "0.256223, 0.290823, 0.314611, 0.349977, 0.37033, 0.380144, 0.389863, 0.421755, 0.453589, 0.559182, 0.735921, 1.03144", \
            "0.278323, 0.31493, 0.3401, 0.376221, 0.396482, 0.406239, 0.415911, 0.447705, 0.479508, 0.586964, 0.764969, 1.06047", \
            "0.297744, 0.336116, 0.362478, 0.399165, 0.419335, 0.429045, 0.438678, 0.471181, 0.504663, 0.613057, 0.791597, 1.0872", \
            "0.315217, 0.355116, 0.382476, 0.419612, 0.439709, 0.44938, 0.459283, 0.494042, 0.527932, 0.637032, 0.816288, 1.11222", \
            "0.331116, 0.372383, 0.400651, 0.438119, 0.458137, 0.468727, 0.479813, 0.51516, 0.549471, 0.65931, 0.839389, 1.13587" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181201, 0.0371943, 0.0557386, 0.0931653, 0.118846, 0.131613, 0.144448, 0.186947, 0.229632, 0.373746, 0.616646, 1.02273", \
            "0.0182923, 0.0372384, 0.0558869, 0.0931922, 0.118804, 0.131608, 0.144397, 0.186895, 0.229584, 0.373726, 0.616647, 1.02273", \
            "0.0186584, 0.0375992, 0.0559489, 0.0931626, 0.118772, 0.131519, 0.14434, 0.186817, 0.229499, 0.373683, 0.616635, 1.02273", \
            "0.0203671, 0.0386836, 0.0566049, 0.0933053, 0.118764, 0.131513, 0.144294, 0.186732, 0.229408, 0.373637, 0.616633, 1.02272", \
            "0.0222913, 0.0403168, 0.0578349, 0.0937764, 0.118957, 0.131599, 0.144327, 0.186664, 0.229315, 0.373593, 0.616625, 1.02272", \
            "0.0238808, 0.0420394, 0.0592152, 0.0945415, 0.119459, 0.132009, 0.144599, 0.186688, 0.229247, 0.373564, 0.616623, 1.02273", \
            "0.0253557, 0.0435078, 0.0605303, 0.0953447, 0.120002, 0.132452, 0.145012, 0.186929, 0.229332, 0.373521, 0.616614, 1.02272", \
            "0.0266615, 0.0449145, 0.0617865, 0.0961759, 0.120553, 0.132944, 0.145401, 0.187154, 0.229474, 0.373506, 0.616613, 1.02272", \
            "0.0278777, 0.0463183, 0.0629763, 0.0969097, 0.121118, 0.133408, 0.145782, 0.18737, 0.229605, 0.37357, 0.616609, 1.02273", \
            "0.0301232, 0.0491113, 0.0653599, 0.0982392, 0.122052, 0.13421, 0.146499, 0.187739, 0.229785, 0.373652, 0.616561, 1.02267", \
            "0.0344584, 0.0517723, 0.0675584, 0.0995642, 0.122936, 0.134903, 0.14701, 0.188034, 0.229915, 0.373707, 0.61663, 1.02263", \
            "0.0366847, 0.0541716, 0.0697748, 0.100806, 0.123755, 0.135533, 0.147544, 0.188216, 0.230023, 0.373736, 0.616678, 1.02258", \
            "0.0387623, 0.0565207, 0.0718512, 0.102016, 0.12453, 0.136154, 0.148025, 0.188378, 0.230014, 0.373759, 0.616711, 1.02262", \
            "0.0426256, 0.0609177, 0.0757195, 0.104274, 0.125998, 0.137313, 0.148876, 0.188638, 0.229999, 0.373756, 0.616734, 1.02269", \
            "0.0461441, 0.0648358, 0.0792474, 0.106358, 0.127329, 0.138333, 0.149681, 0.188852, 0.229946, 0.37364, 0.616737, 1.02271", \
            "0.0494123, 0.0685707, 0.0825758, 0.108249, 0.128559, 0.139304, 0.150394, 0.189058, 0.229908, 0.373497, 0.616714, 1.02272", \
            "0.0524387, 0.0720158, 0.0856102, 0.110041, 0.129669, 0.140169, 0.151031, 0.189238, 0.229842, 0.373357, 0.616655, 1.02648", \
            "0.0579829, 0.0782797, 0.0910432, 0.113223, 0.131681, 0.141678, 0.152173, 0.189484, 0.229714, 0.382162, 0.623321, 1.02755", \
            "0.0630666, 0.0839214, 0.0958901, 0.116035, 0.133444, 0.143032, 0.15311, 0.203643, 0.24375, 0.384943, 0.625351, 1.02898", \
            "0.0677481, 0.0890226, 0.100254, 0.118531, 0.134957, 0.144173, 0.169878, 0.207778, 0.247447, 0.388028, 0.627845, 1.03061", \
            "0.0721329, 0.0937553, 0.104142, 0.120736, 0.136311, 0.163803, 0.174607, 0.211958, 0.251193, 0.39128, 0.630698, 1.03267" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0155336, 0.0157567, 0.0158881, 0.0159889, 0.0160827, 0.0161335, 0.0161691, 0.0161712", \
            "0.0153304, 0.0155546, 0.015686, 0.0157865, 0.0158811, 0.0159331, 0.015968, 0.0159723", \
            "0.0153397, 0.0155646, 0.0156961, 0.0157969, 0.0158915, 0.0159427, 0.0159794, 0.0159836", \
            "0.0154774, 0.0157015, 0.0158331, 0.0159341, 0.0160293, 0.0160816, 0.0161182, 0.0161259", \
            "0.0159869, 0.016202, 0.0163338, 0.0164354, 0.0165317, 0.0165843, 0.0166231, 0.0166357", \
            "0.0171657, 0.017383, 0.0175141, 0.0176159, 0.0177124, 0.0177659, 0.0178073, 0.0178268", \
            "0.0199143, 0.0201246, 0.020253, 0.0203547, 0.0204524, 0.0205076, 0.0205512, 0.0205811", \
            "0.0259295, 0.0261187, 0.0262432, 0.026345, 0.0264444, 0.0265018, 0.0265494, 0.0265907" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0194862, 0.0198396, 0.0199605, 0.0200351, 0.0200951, 0.0201391, 0.0201764, 0.0202088", \
            "0.0193114, 0.0196628, 0.019784, 0.0198585, 0.0199199, 0.0199635, 0.0200009, 0.0200333", \
            "0.0193119, 0.0196593, 0.01978, 0.0198553, 0.0199161, 0.0199601, 0.0199975, 0.0200302", \
            "0.019435, 0.0197849, 0.019907, 0.0199826, 0.0200442, 0.0200887, 0.0201261, 0.0201588", \
            "0.0199134, 0.020263, 0.0203855, 0.0204626, 0.0205261, 0.0205704, 0.020608, 0.0206406", \
            "0.0210763, 0.0214197, 0.021542, 0.0216198, 0.0216837, 0.0217281, 0.0217654, 0.0217978", \
            "0.023803, 0.0241361, 0.0242589, 0.024338, 0.0244035, 0.0244479, 0.024485, 0.0245169", \
            "0.029805, 0.0301078, 0.0302313, 0.0303134, 0.0303818, 0.0304268, 0.0304632, 0.0304943" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0176854, 0.017911, 0.018043, 0.0181426, 0.0182342, 0.0182827, 0.0183148, 0.0182859", \
            "0.0173707, 0.0175964, 0.0177285, 0.0178281, 0.0179198, 0.0179692, 0.0180006, 0.0179895", \
            "0.0173136, 0.0175371, 0.017669, 0.017769, 0.0178607, 0.0179102, 0.0179433, 0.0179356", \
            "0.0174513, 0.0176724, 0.0178037, 0.0179037, 0.0179965, 0.0180466, 0.0180807, 0.0180776", \
            "0.0180751, 0.0182905, 0.018421, 0.0185214, 0.0186156, 0.0186675, 0.0187037, 0.0187075", \
            "0.0196788, 0.0198841, 0.0200122, 0.0201141, 0.0202114, 0.0202653, 0.0203051, 0.0203169", \
            "0.0215143, 0.0217068, 0.0218329, 0.021936, 0.0220368, 0.0220932, 0.022136, 0.0221547", \
            "0.0234539, 0.0236326, 0.023757, 0.0238611, 0.0239649, 0.024022, 0.0240649, 0.0240932", \
            "0.0274729, 0.0276333, 0.0277547, 0.0278603, 0.0279685, 0.0280291, 0.0280778, 0.0281103", \
            "0.0315877, 0.0317291, 0.0318477, 0.0319544, 0.032067, 0.0321296, 0.032178, 0.032218" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.018301, 0.0186496, 0.0187689, 0.0188423, 0.0188996, 0.018942, 0.0189762, 0.0189741", \
            "0.0180754, 0.0184256, 0.0185451, 0.0186185, 0.018676, 0.0187186, 0.0187531, 0.018768", \
            "0.0181055, 0.0184529, 0.0185721, 0.0186461, 0.0187032, 0.0187463, 0.0187809, 0.0187993", \
            "0.0183352, 0.0186815, 0.0188004, 0.0188742, 0.0189321, 0.0189748, 0.0190095, 0.0190323", \
            "0.019022, 0.0193719, 0.019491, 0.0195644, 0.0196221, 0.019665, 0.0197, 0.0197267", \
            "0.0206354, 0.0209797, 0.0210986, 0.0211718, 0.0212298, 0.0212718, 0.0213061, 0.0213335", \
            "0.0242077, 0.0245549, 0.0246735, 0.0247464, 0.0248047, 0.0248449, 0.0248775, 0.0249046", \
            "0.0317218, 0.0320641, 0.0321826, 0.0322559, 0.0323161, 0.0323531, 0.0323885, 0.0324127" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00979853, 0.0176308, 0.0177509, 0.0178505, 0.0178835, 0.0178952, 0.0179051, 0.0179278, 0.0179427, 0.017976, 0.0180038, 0.018027", \
            "0.00962018, 0.0173391, 0.0174607, 0.0175785, 0.0176216, 0.0176376, 0.0176512, 0.0176846, 0.017707, 0.0177485, 0.0177816, 0.0178072", \
            "0.00961875, 0.0171781, 0.0172917, 0.0174196, 0.0174707, 0.0174906, 0.0175076, 0.0175513, 0.0175817, 0.0176324, 0.0176718, 0.0177018", \
            "0.00970827, 0.0171137, 0.0172159, 0.0173433, 0.0173988, 0.0174212, 0.0174404, 0.0174909, 0.0175285, 0.0175852, 0.0176294, 0.0176629", \
            "0.00985475, 0.0171091, 0.0171991, 0.0173228, 0.0173805, 0.0174043, 0.0174252, 0.0174812, 0.0175241, 0.0175854, 0.0176334, 0.0176699", \
            "0.0100158, 0.0171531, 0.0172305, 0.0173488, 0.0174077, 0.0174323, 0.0174545, 0.017515, 0.0175625, 0.0176272, 0.0176782, 0.0177174", \
            "0.010194, 0.0172358, 0.0173016, 0.0174143, 0.0174737, 0.0174989, 0.0175221, 0.0175862, 0.017638, 0.0177051, 0.0177587, 0.0178", \
            "0.0103871, 0.0173466, 0.0174027, 0.0175089, 0.017568, 0.0175938, 0.0176175, 0.0176851, 0.0177405, 0.0178093, 0.017865, 0.0179081", \
            "0.0105939, 0.0174779, 0.0175239, 0.0176237, 0.0176823, 0.0177085, 0.0177328, 0.0178031, 0.017862, 0.017932, 0.0179892, 0.018034", \
            "0.0110354, 0.0177875, 0.0178105, 0.017891, 0.0179436, 0.0179677, 0.0179905, 0.0180576, 0.0181151, 0.0181863, 0.0182469, 0.0182958", \
            "0.0182991, 0.018133, 0.0181346, 0.0181956, 0.0182417, 0.0182636, 0.0182846, 0.0183479, 0.018403, 0.0184742, 0.0185371, 0.0185895", \
            "0.0187184, 0.0185, 0.018481, 0.018523, 0.0185623, 0.0185818, 0.0186009, 0.0186597, 0.0187123, 0.0187824, 0.0188467, 0.0189022", \
            "0.0191482, 0.0188802, 0.0188415, 0.0188647, 0.0188971, 0.0189142, 0.0189313, 0.0189854, 0.0190348, 0.0191031, 0.0191683, 0.0192264", \
            "0.0200228, 0.0196617, 0.0195854, 0.019572, 0.0195909, 0.0196029, 0.0196157, 0.0196595, 0.0197025, 0.0197651, 0.0198307, 0.0198931", \
            "0.0209042, 0.0204567, 0.0203447, 0.0202965, 0.0203017, 0.0203085, 0.0203169, 0.0203501, 0.0203859, 0.0204418, 0.0205065, 0.0205727", \
            "0.0217845, 0.0212558, 0.0211099, 0.021028, 0.0210199, 0.0210217, 0.0210258, 0.0210484, 0.021077, 0.0211256, 0.0211897, 0.021261", \
            "0.0226586, 0.0220546, 0.0218765, 0.0217626, 0.0217418, 0.0217386, 0.0217386, 0.0217508, 0.0217723, 0.0218145, 0.0218791, 0.0161257", \
            "0.024383, 0.0236403, 0.0234006, 0.0232246, 0.0231785, 0.0231655, 0.023157, 0.0231475, 0.0231538, 0.0178327, 0.0178943, 0.0179718", \
            "0.0260698, 0.0252021, 0.0249047, 0.0246697, 0.0245987, 0.0245761, 0.0245589, 0.0196928, 0.0196928, 0.0197131, 0.0197687, 0.0198487", \
            "0.0277201, 0.0267392, 0.0263879, 0.026097, 0.0260023, 0.0259701, 0.0216629, 0.0216276, 0.0216139, 0.021618, 0.0216662, 0.0217476", \
            "0.0293354, 0.0282504, 0.027849, 0.0275053, 0.0273877, 0.0236597, 0.0236348, 0.0235812, 0.0235538, 0.0235412, 0.0235811, 0.0236629" );
        }
      }
    }
  }
}
