library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_sdfrbpq_1 --corner aged_10y_125C at commit 61da14a, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
  cell (sg13g2_sdfrbpq_1) {
    area : 63.504;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 14196.1;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 12059.4;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 14658.1;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 17558.5;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 15314.8;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 11979.7;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 13982;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 15637.9;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 15358.9;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 12385.3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 14984;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 17481;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 15237.1;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 11238.8;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 10869.4;
    }
    ff (IQ, IQN) {
      next_state : "(SCE*SCD)+(!SCE*D)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    test_cell () {
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (RESET_B) {
        direction : input;
      }
      pin (SCD) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      ff (IQ, IQN) {
        next_state : "D";
        clocked_on : "CLK";
        clear : "!RESET_B";
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00368835;
      rise_capacitance : 0.00368221;
      fall_capacitance : 0.00369449;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!SCE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00761817, 0.00737922, 0.00760782, 0.00834613, 0.0102058, 0.014394, 0.0233468" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0126047, 0.0124408, 0.0126849, 0.0134212, 0.0152552, 0.0193952, 0.02829" );
        }
      }
      internal_power () {
        when : "RESET_B&!SCE&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00779704, 0.00756236, 0.00779601, 0.00854292, 0.0104111, 0.0146054, 0.0235621" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0125414, 0.0123837, 0.0126326, 0.0133722, 0.0152085, 0.0193485, 0.0282389" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.0782813, 0.107088, 0.136081, 0.178087, 0.234781, 0.291675, 0.332975, 0.420462" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.149894, 0.150288, 0.1693, 0.210294, 0.269088, 0.332081, 0.381575, 0.503969" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00347428;
      rise_capacitance : 0.00346987;
      fall_capacitance : 0.0034787;
      nextstate_type : data;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0158534, 0.0156361, 0.0157251, 0.0162303, 0.0176587, 0.0210337, 0.0283623" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0217806, 0.021548, 0.0217519, 0.0224413, 0.0240962, 0.0277149, 0.0353062" );
        }
      }
      internal_power () {
        when : "RESET_B&CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00806796, 0.00785087, 0.00793647, 0.00843584, 0.00985959, 0.0132296, 0.0205496" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0140116, 0.0137803, 0.0139883, 0.014683, 0.0163475, 0.0199797, 0.0275861" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.219675, 0.196381, 0.184388, 0.172181, 0.159787, 0.144194, 0.137094", \
            "0.262369, 0.239069, 0.227081, 0.214875, 0.202475, 0.186975, 0.179781", \
            "0.294169, 0.270869, 0.258975, 0.246675, 0.234275, 0.218681, 0.211481", \
            "0.336163, 0.312869, 0.300969, 0.288575, 0.276175, 0.260575, 0.253381", \
            "0.377163, 0.353869, 0.341969, 0.329569, 0.317075, 0.301375, 0.294175", \
            "0.405763, 0.382469, 0.370569, 0.358162, 0.345669, 0.329875, 0.322581", \
            "0.439356, 0.416063, 0.404069, 0.391663, 0.379063, 0.363175, 0.355875", \
            "0.46265, 0.439262, 0.427262, 0.414762, 0.402069, 0.386169, 0.378869" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.232088, 0.205906, 0.1873, 0.161606, 0.127513, 0.0942125, 0.0705187, 0.0420188, 0.021425", \
            "0.312188, 0.286094, 0.267494, 0.241794, 0.2077, 0.174406, 0.150706, 0.122213, 0.101612", \
            "0.367781, 0.341594, 0.322994, 0.297294, 0.263294, 0.2299, 0.206206, 0.177706, 0.157113", \
            "0.429281, 0.403187, 0.384494, 0.358888, 0.324794, 0.291494, 0.267706, 0.239206, 0.218513", \
            "0.478881, 0.452787, 0.434188, 0.408494, 0.374494, 0.341094, 0.317394, 0.2888, 0.268113", \
            "0.547975, 0.521881, 0.503188, 0.477588, 0.443494, 0.410094, 0.386394, 0.3578, 0.337106", \
            "0.606875, 0.580881, 0.562188, 0.536588, 0.502494, 0.468994, 0.445294, 0.4167, 0.396" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.147163, -0.135975, -0.130581, -0.123581, -0.114681, -0.100288, -0.0916875", \
            "-0.188756, -0.177569, -0.172169, -0.165169, -0.156269, -0.141881, -0.133281", \
            "-0.218562, -0.207469, -0.202069, -0.195069, -0.186075, -0.171775, -0.163081", \
            "-0.258456, -0.247262, -0.241863, -0.234769, -0.225775, -0.211381, -0.202681", \
            "-0.29765, -0.286363, -0.280963, -0.273863, -0.264863, -0.250469, -0.241681", \
            "-0.32525, -0.314056, -0.308562, -0.301363, -0.292369, -0.277969, -0.269275", \
            "-0.35805, -0.346756, -0.341256, -0.334063, -0.324963, -0.310569, -0.301775", \
            "-0.381144, -0.369756, -0.36425, -0.356956, -0.347763, -0.333363, -0.324569" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.144294, -0.1252, -0.110594, -0.089, -0.0587063, -0.0269062, -0.0032125, 0.0264813, 0.0487812", \
            "-0.163681, -0.144587, -0.129988, -0.108394, -0.0780938, -0.0463, -0.0226, 0.00709375, 0.0294813", \
            "-0.185481, -0.166388, -0.151788, -0.130094, -0.0998938, -0.0681, -0.0444, -0.0147063, 0.0076875", \
            "-0.222594, -0.203687, -0.189087, -0.167394, -0.1371, -0.1054, -0.0817, -0.0520063, -0.0296125", \
            "-0.276587, -0.257494, -0.242888, -0.221194, -0.1909, -0.1592, -0.1355, -0.105712, -0.0834062", \
            "-0.337281, -0.318194, -0.303494, -0.281794, -0.2515, -0.2198, -0.1961, -0.166313, -0.143913", \
            "-0.386888, -0.367794, -0.353094, -0.331394, -0.301094, -0.269306, -0.245606, -0.215813, -0.193413", \
            "-0.456587, -0.437594, -0.422894, -0.401094, -0.370706, -0.339006, -0.315213, -0.285506, -0.263013", \
            "-0.516694, -0.4977, -0.483, -0.4612, -0.430806, -0.399013, -0.375312, -0.345513, -0.323013" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00426794;
      rise_capacitance : 0.00387694;
      fall_capacitance : 0.00465894;
      max_transition : 2.5074;
      internal_power () {
        when : "!CLK&!D&!SCD&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00250938, -0.00253346, -0.0025365, -0.00253867, -0.00253967, -0.00254021, -0.00254035" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00262916, 0.00256944, 0.00256036, 0.00255358, 0.0025479, 0.0025425, 0.00253645" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.70302, 0.88968, 0.98301, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( "0.143981, 0.120594, 0.108694, 0.101494, 0.0964875, 0.0924938, 0.0892938, 0.0865938, 0.0842875, 0.0812875, 0.0786937, 0.0764938, 0.0745938, 0.0713938, 0.0688938, 0.0658, 0.0637, 0.0624938, 0.0618", \
            "0.218187, 0.194894, 0.1825, 0.174794, 0.169194, 0.1647, 0.161194, 0.158194, 0.1555, 0.1522, 0.1494, 0.147094, 0.145, 0.1416, 0.139, 0.1359, 0.133706, 0.1324, 0.131606", \
            "0.280694, 0.256394, 0.242006, 0.233, 0.2265, 0.2214, 0.2173, 0.2139, 0.211, 0.2073, 0.204294, 0.2017, 0.1995, 0.1959, 0.1932, 0.19, 0.187806, 0.186506, 0.185806", \
            "0.3323, 0.305106, 0.287806, 0.276512, 0.268506, 0.262206, 0.2573, 0.2531, 0.2496, 0.245206, 0.241606, 0.2386, 0.236, 0.2318, 0.228606, 0.2249, 0.2225, 0.2211, 0.220306", \
            "0.391525, 0.359225, 0.337225, 0.322713, 0.312213, 0.304119, 0.297906, 0.292713, 0.288506, 0.283306, 0.2791, 0.2756, 0.272606, 0.268, 0.264406, 0.2603, 0.257412, 0.255706, 0.254606", \
            "0.427031, 0.390338, 0.364938, 0.348025, 0.335819, 0.326419, 0.319113, 0.313213, 0.308312, 0.302413, 0.297713, 0.293906, 0.290706, 0.285606, 0.281906, 0.277406, 0.274506, 0.272606, 0.271506", \
            "0.46735, 0.42465, 0.39535, 0.375644, 0.361331, 0.350131, 0.341619, 0.334619, 0.328913, 0.322113, 0.316713, 0.312406, 0.308806, 0.303213, 0.299113, 0.294313, 0.291206, 0.289206, 0.288006", \
            "0.558975, 0.504588, 0.464169, 0.437969, 0.419056, 0.403956, 0.392044, 0.382138, 0.374031, 0.364325, 0.356825, 0.350919, 0.346119, 0.338913, 0.333713, 0.327906, 0.324106, 0.321706, 0.320206", \
            "0.640081, 0.581006, 0.5314, 0.496987, 0.473175, 0.454775, 0.440256, 0.427756, 0.417256, 0.404344, 0.394238, 0.386231, 0.379638, 0.370125, 0.363419, 0.356019, 0.351413, 0.348413, 0.346606", \
            "0.722488, 0.660113, 0.606925, 0.564919, 0.5336, 0.5102, 0.492481, 0.477775, 0.465175, 0.449362, 0.436262, 0.42575, 0.41695, 0.403938, 0.394931, 0.385119, 0.379113, 0.375219, 0.372819", \
            "0.8053, 0.739625, 0.684531, 0.640237, 0.603125, 0.572625, 0.549694, 0.531394, 0.516488, 0.498075, 0.482681, 0.469763, 0.458569, 0.44145, 0.429244, 0.415931, 0.407725, 0.402619, 0.399319", \
            "0.888306, 0.819231, 0.761837, 0.716644, 0.678438, 0.64385, 0.614919, 0.590819, 0.5719, 0.549494, 0.531794, 0.516981, 0.503988, 0.482869, 0.466963, 0.449144, 0.438038, 0.431025, 0.426519", \
            "0.971413, 0.898837, 0.838844, 0.79225, 0.753637, 0.718663, 0.687637, 0.658944, 0.634344, 0.605513, 0.583612, 0.566394, 0.5517, 0.527781, 0.508481, 0.485356, 0.470544, 0.460938, 0.454631", \
            "1.05452, 0.97835, 0.915656, 0.86735, 0.82775, 0.792663, 0.761737, 0.73235, 0.704862, 0.669044, 0.640644, 0.619113, 0.601619, 0.574594, 0.5529, 0.524875, 0.505563, 0.49285, 0.484338", \
            "1.13763, 1.05796, 0.992369, 0.942063, 0.901156, 0.865375, 0.834437, 0.80535, 0.778069, 0.739869, 0.705575, 0.677744, 0.655444, 0.623213, 0.599012, 0.567494, 0.543581, 0.527056, 0.51575", \
            "1.22083, 1.13756, 1.06918, 1.01677, 0.974356, 0.937369, 0.905837, 0.876562, 0.849669, 0.812262, 0.776687, 0.744275, 0.716081, 0.675138, 0.646725, 0.612006, 0.584694, 0.563969, 0.549169" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.109781, -0.0933875, -0.0851875, -0.0753875, -0.0639938, -0.047, -0.037", \
            "-0.183481, -0.166494, -0.157594, -0.146594, -0.133994, -0.1162, -0.105806", \
            "-0.238988, -0.221194, -0.2114, -0.1995, -0.185994, -0.1676, -0.1576", \
            "-0.305188, -0.286794, -0.2763, -0.2637, -0.2493, -0.23, -0.2199", \
            "-0.361187, -0.342494, -0.3317, -0.3188, -0.3041, -0.2847, -0.275006", \
            "-0.441381, -0.422594, -0.411594, -0.3985, -0.384, -0.365206, -0.356806", \
            "-0.511181, -0.492494, -0.481494, -0.4686, -0.4546, -0.4368, -0.4298" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.113513, 0.201194, 0.268088, 0.362681, 0.467375, 0.551575, 0.769369" );
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00347444;
      rise_capacitance : 0.00347032;
      fall_capacitance : 0.00347856;
      nextstate_type : scan_in;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0154224, 0.0152017, 0.015291, 0.015797, 0.0172267, 0.0206037, 0.0279376" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0222952, 0.0220648, 0.0222686, 0.02296, 0.0246192, 0.0282461, 0.0358529" );
        }
      }
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00178109, -0.00180968, -0.00182327, -0.00183931, -0.00185674, -0.00187913, -0.00191157" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00262366, 0.002632, 0.00263303, 0.00263363, 0.00263376, 0.00263349, 0.00263265" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.219275, 0.195981, 0.183988, 0.171781, 0.159388, 0.143794, 0.136687", \
            "0.262069, 0.238769, 0.226875, 0.214575, 0.202181, 0.186675, 0.179481", \
            "0.293869, 0.270575, 0.258675, 0.246375, 0.233975, 0.218381, 0.211281", \
            "0.335869, 0.312569, 0.300675, 0.288369, 0.275969, 0.260281, 0.253081", \
            "0.376956, 0.353662, 0.341669, 0.329269, 0.316869, 0.301175, 0.293881", \
            "0.405562, 0.382269, 0.370369, 0.357963, 0.345469, 0.329675, 0.322381", \
            "0.439256, 0.415963, 0.403963, 0.391469, 0.378869, 0.363069, 0.355775", \
            "0.462556, 0.439262, 0.427262, 0.414756, 0.402063, 0.386169, 0.378775" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.231094, 0.205006, 0.1864, 0.160706, 0.126606, 0.0933125, 0.0696188, 0.0411188, 0.020525", \
            "0.311488, 0.285394, 0.2667, 0.241, 0.207, 0.1737, 0.150006, 0.121506, 0.100912", \
            "0.366887, 0.340794, 0.322194, 0.296494, 0.262494, 0.2291, 0.205406, 0.176906, 0.156219", \
            "0.428281, 0.402188, 0.383494, 0.357888, 0.323794, 0.290494, 0.2668, 0.238206, 0.217606", \
            "0.477775, 0.451687, 0.432994, 0.407388, 0.373294, 0.339994, 0.3162, 0.2877, 0.267006", \
            "0.546575, 0.520481, 0.501788, 0.476188, 0.442094, 0.408694, 0.384994, 0.3564, 0.335706", \
            "0.605275, 0.579181, 0.560581, 0.534988, 0.500888, 0.467394, 0.443594, 0.415, 0.394306" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.147163, -0.135975, -0.130575, -0.123581, -0.114681, -0.100288, -0.0916875", \
            "-0.188656, -0.177469, -0.172069, -0.165069, -0.156175, -0.141781, -0.133181", \
            "-0.218463, -0.207369, -0.201969, -0.194969, -0.185975, -0.171675, -0.162981", \
            "-0.258356, -0.247169, -0.241769, -0.234669, -0.225675, -0.211281, -0.202675", \
            "-0.29755, -0.286363, -0.280863, -0.273769, -0.264769, -0.250375, -0.241675", \
            "-0.32525, -0.314056, -0.308562, -0.301369, -0.292369, -0.277975, -0.269275", \
            "-0.358244, -0.346956, -0.341456, -0.334256, -0.325163, -0.310763, -0.301969", \
            "-0.381444, -0.370056, -0.36455, -0.357256, -0.348062, -0.333663, -0.324869" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.143388, -0.1243, -0.109694, -0.0881, -0.0578, -0.0260062, -0.0023125, 0.0273813, 0.049775", \
            "-0.162981, -0.143888, -0.129287, -0.107594, -0.0773, -0.0455062, -0.0218063, 0.00779375, 0.0301875", \
            "-0.184788, -0.165788, -0.151094, -0.129494, -0.0992, -0.0674, -0.0437063, -0.0141063, 0.0082875", \
            "-0.221994, -0.203094, -0.188488, -0.166794, -0.1365, -0.1048, -0.0811, -0.0514063, -0.0290125", \
            "-0.275988, -0.256894, -0.242288, -0.220594, -0.1903, -0.158506, -0.134806, -0.105113, -0.0827125", \
            "-0.336587, -0.317494, -0.302894, -0.2811, -0.250806, -0.219106, -0.195406, -0.165613, -0.143213", \
            "-0.386188, -0.367094, -0.352394, -0.3306, -0.300306, -0.268606, -0.244813, -0.215113, -0.192619", \
            "-0.455788, -0.4367, -0.422, -0.4002, -0.369813, -0.338113, -0.314413, -0.284619, -0.262119", \
            "-0.5157, -0.496706, -0.482006, -0.460113, -0.429812, -0.398019, -0.374319, -0.344519, -0.321925" );
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00536908;
      rise_capacitance : 0.00539355;
      fall_capacitance : 0.00534461;
      nextstate_type : scan_enable;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!D&!SCD&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.000601985, -0.000757344, -0.000597566, -8.43904e-05, 0.00118033, 0.00400284, 0.00999713" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00720901, 0.00712044, 0.00730335, 0.00782479, 0.00907948, 0.0118751, 0.0178283" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.3297, 0.39192, 0.51636, 1.263, 2.5074");
          values ( "0.264981, 0.238888, 0.220287, 0.194588, 0.184494, 0.175688, 0.163575, 0.147981, 0.140781", \
            "0.288675, 0.262581, 0.243981, 0.218281, 0.208187, 0.199381, 0.184188, 0.168475, 0.161281", \
            "0.305869, 0.279775, 0.261081, 0.235381, 0.225381, 0.216481, 0.202569, 0.186975, 0.179781", \
            "0.329575, 0.303481, 0.284788, 0.259088, 0.249088, 0.240187, 0.231269, 0.215675, 0.208481", \
            "0.361269, 0.335181, 0.316575, 0.290788, 0.280781, 0.274975, 0.269875, 0.254275, 0.247081", \
            "0.393569, 0.367481, 0.348875, 0.323181, 0.316375, 0.313175, 0.307975, 0.292281, 0.285081", \
            "0.417469, 0.391281, 0.372681, 0.347775, 0.343775, 0.340475, 0.335275, 0.319581, 0.312288", \
            "0.447169, 0.421075, 0.402381, 0.380775, 0.376769, 0.373469, 0.368275, 0.352475, 0.345181", \
            "0.469469, 0.443375, 0.424681, 0.404469, 0.400369, 0.397069, 0.391869, 0.375981, 0.368681" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          values ( "0.258769, 0.235475, 0.223575, 0.216375, 0.211275, 0.207275, 0.204075, 0.198975, 0.193375, 0.189175, 0.183381, 0.176188", \
            "0.283656, 0.260263, 0.248369, 0.241169, 0.236069, 0.232069, 0.228869, 0.223769, 0.218163, 0.213969, 0.208169, 0.201069", \
            "0.303156, 0.279863, 0.267869, 0.260669, 0.255663, 0.251663, 0.248369, 0.243269, 0.237663, 0.233469, 0.227675, 0.220569", \
            "0.330956, 0.307569, 0.295669, 0.288469, 0.283369, 0.279463, 0.276169, 0.271069, 0.265469, 0.261269, 0.255475, 0.248369", \
            "0.369956, 0.346662, 0.334669, 0.327563, 0.322462, 0.318463, 0.315263, 0.310069, 0.304469, 0.300269, 0.294563, 0.287369", \
            "0.412556, 0.389263, 0.377362, 0.370163, 0.365063, 0.361063, 0.357863, 0.352762, 0.347069, 0.342869, 0.337162, 0.329969", \
            "0.458381, 0.432287, 0.413594, 0.403863, 0.398762, 0.394762, 0.391563, 0.386462, 0.380763, 0.376563, 0.370863, 0.363669", \
            "0.523175, 0.497088, 0.478488, 0.464488, 0.452794, 0.442788, 0.437256, 0.432063, 0.426456, 0.422263, 0.416463, 0.409269", \
            "0.551975, 0.525881, 0.507188, 0.493188, 0.481588, 0.471494, 0.462688, 0.451762, 0.446156, 0.441956, 0.436163, 0.428963", \
            "0.578975, 0.552881, 0.534188, 0.520188, 0.508588, 0.498588, 0.489687, 0.474494, 0.464356, 0.460156, 0.454356, 0.447163" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.155156, -0.144063, -0.138663, -0.134769, -0.128381, -0.0979875, -0.0662875, -0.0425875, -0.0129, 0.0094", \
            "-0.175744, -0.164556, -0.159163, -0.155262, -0.152075, -0.121681, -0.0898875, -0.0662813, -0.0365875, -0.0142937", \
            "-0.194244, -0.183056, -0.177663, -0.173762, -0.169175, -0.138875, -0.107081, -0.0833813, -0.0537875, -0.0313937", \
            "-0.20975, -0.198656, -0.193262, -0.189363, -0.182269, -0.151975, -0.120181, -0.0964812, -0.0667875, -0.0444875", \
            "-0.222763, -0.211763, -0.206363, -0.202463, -0.192875, -0.162581, -0.130788, -0.107088, -0.0774875, -0.0550938", \
            "-0.244256, -0.233163, -0.227763, -0.220369, -0.210375, -0.180081, -0.148281, -0.124588, -0.0949875, -0.0725938", \
            "-0.26155, -0.250363, -0.244963, -0.234569, -0.224575, -0.194281, -0.162481, -0.138788, -0.109187, -0.0868875", \
            "-0.282456, -0.271363, -0.263869, -0.252169, -0.242175, -0.211881, -0.180175, -0.156481, -0.126788, -0.104487", \
            "-0.299656, -0.288463, -0.278569, -0.266869, -0.256875, -0.226581, -0.194781, -0.171088, -0.141488, -0.119188", \
            "-0.326956, -0.315763, -0.302369, -0.290669, -0.280769, -0.250381, -0.218681, -0.194981, -0.165287, -0.142988", \
            "-0.35995, -0.346763, -0.332069, -0.320375, -0.310469, -0.280175, -0.248381, -0.224681, -0.195081, -0.172688", \
            "-0.38355, -0.368969, -0.354369, -0.342669, -0.332769, -0.302475, -0.270681, -0.246981, -0.217288, -0.194988" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.157294, -0.1382, -0.123694, -0.102, -0.0717063, -0.0399063, -0.0162125, 0.013475, 0.035775", \
            "-0.196581, -0.177494, -0.162894, -0.1412, -0.1109, -0.0791063, -0.0554125, -0.0258125, -0.0035125", \
            "-0.228588, -0.209494, -0.194894, -0.173294, -0.143, -0.111206, -0.0875063, -0.0579063, -0.0355125", \
            "-0.276081, -0.256994, -0.242388, -0.220787, -0.190494, -0.1587, -0.135, -0.105306, -0.0830063", \
            "-0.330981, -0.311981, -0.297288, -0.275688, -0.245388, -0.213594, -0.1899, -0.1602, -0.137806", \
            "-0.376875, -0.357781, -0.343088, -0.321481, -0.291188, -0.259394, -0.235694, -0.206, -0.1836", \
            "-0.402138, -0.391044, -0.376975, -0.355281, -0.324988, -0.293194, -0.269494, -0.239794, -0.2174", \
            "-0.423738, -0.412644, -0.407244, -0.386181, -0.355888, -0.324094, -0.300394, -0.270694, -0.248294", \
            "-0.443437, -0.432344, -0.426944, -0.414881, -0.384588, -0.352788, -0.329094, -0.299394, -0.276994", \
            "-0.461631, -0.450544, -0.445144, -0.43805, -0.411488, -0.379788, -0.356088, -0.326294, -0.303894" );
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
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.175593, 0.22428, 0.261461, 0.310639, 0.390715, 0.52413, 0.746073, 1.11581", \
            "0.191053, 0.239748, 0.27693, 0.326108, 0.406173, 0.539576, 0.76158, 1.1313", \
            "0.205708, 0.254398, 0.291578, 0.340757, 0.420835, 0.554244, 0.776207, 1.14592", \
            "0.218334, 0.267022, 0.3042, 0.353378, 0.433455, 0.566854, 0.788819, 1.15857", \
            "0.229125, 0.27782, 0.314995, 0.364178, 0.444249, 0.577642, 0.799602, 1.16936", \
            "0.247123, 0.29581, 0.332986, 0.38217, 0.462232, 0.595641, 0.817605, 1.18734", \
            "0.261971, 0.310664, 0.347832, 0.397026, 0.477105, 0.6105, 0.832482, 1.2022", \
            "0.286025, 0.334741, 0.371927, 0.421105, 0.501177, 0.634601, 0.856577, 1.22631", \
            "0.30531, 0.354059, 0.391249, 0.440433, 0.520493, 0.65393, 0.87591, 1.24567", \
            "0.335526, 0.384347, 0.42154, 0.470731, 0.550818, 0.684226, 0.906201, 1.27595", \
            "0.359, 0.407923, 0.44513, 0.494333, 0.574406, 0.707833, 0.929836, 1.29952", \
            "0.394853, 0.443874, 0.481116, 0.530327, 0.610425, 0.743851, 0.965851, 1.33563", \
            "0.422091, 0.471131, 0.508384, 0.557617, 0.637722, 0.771168, 0.993133, 1.36293" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0303238, 0.075749, 0.122574, 0.190398, 0.304843, 0.498004, 0.820786, 1.35934", \
            "0.0303844, 0.0757149, 0.122565, 0.190347, 0.304826, 0.498147, 0.820752, 1.35883", \
            "0.0303637, 0.075757, 0.122636, 0.190381, 0.304899, 0.498059, 0.820803, 1.35917", \
            "0.0303647, 0.0757553, 0.122584, 0.190358, 0.30487, 0.498081, 0.820655, 1.35905", \
            "0.0304241, 0.0757307, 0.122589, 0.190362, 0.304856, 0.498127, 0.820846, 1.35867", \
            "0.0302634, 0.0757637, 0.12256, 0.190385, 0.304773, 0.498145, 0.821035, 1.35892", \
            "0.0303931, 0.0757734, 0.122546, 0.190396, 0.304897, 0.498065, 0.82092, 1.35904", \
            "0.0305705, 0.0758373, 0.122614, 0.190421, 0.304845, 0.498113, 0.820943, 1.35912", \
            "0.0306836, 0.0758924, 0.122694, 0.19046, 0.304859, 0.498088, 0.820866, 1.35888", \
            "0.0306907, 0.0759842, 0.122711, 0.190452, 0.30483, 0.498221, 0.820862, 1.35916", \
            "0.0310011, 0.0761102, 0.122814, 0.190471, 0.304855, 0.498159, 0.820949, 1.35901", \
            "0.0313035, 0.0762754, 0.122941, 0.190538, 0.304915, 0.498146, 0.820998, 1.35908", \
            "0.0313354, 0.0763899, 0.123002, 0.190611, 0.304886, 0.498109, 0.820908, 1.35907" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.181151, 0.223858, 0.254678, 0.29452, 0.358747, 0.465521, 0.64308, 0.938809", \
            "0.196948, 0.23965, 0.270476, 0.310315, 0.374538, 0.481289, 0.658869, 0.954597", \
            "0.211887, 0.254594, 0.285406, 0.325254, 0.389494, 0.496246, 0.673819, 0.969558", \
            "0.224458, 0.267164, 0.297986, 0.337829, 0.402063, 0.508821, 0.686375, 0.982107", \
            "0.234998, 0.277704, 0.308526, 0.348366, 0.412594, 0.519346, 0.69692, 0.992647", \
            "0.252561, 0.295257, 0.326069, 0.365912, 0.430132, 0.536922, 0.714504, 1.0102", \
            "0.266914, 0.309628, 0.340445, 0.380287, 0.444508, 0.551263, 0.728838, 1.02458", \
            "0.290025, 0.332729, 0.363549, 0.40339, 0.467618, 0.574368, 0.751925, 1.04767", \
            "0.308418, 0.351107, 0.381932, 0.421769, 0.486002, 0.59276, 0.770331, 1.06607", \
            "0.336958, 0.379651, 0.410471, 0.450303, 0.514546, 0.621311, 0.79888, 1.09459", \
            "0.358951, 0.401627, 0.432443, 0.472277, 0.536519, 0.643271, 0.820836, 1.11649", \
            "0.391936, 0.434599, 0.465409, 0.505246, 0.569487, 0.676246, 0.853812, 1.14953", \
            "0.416317, 0.458953, 0.489764, 0.5296, 0.593834, 0.700606, 0.878156, 1.1739" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0276731, 0.0621781, 0.0969654, 0.147394, 0.23311, 0.37861, 0.622317, 1.02866", \
            "0.0277241, 0.0622727, 0.0970375, 0.147377, 0.23302, 0.378717, 0.62224, 1.02879", \
            "0.0276708, 0.0621841, 0.0969596, 0.147397, 0.23305, 0.378529, 0.622355, 1.02916", \
            "0.0276738, 0.0621818, 0.096969, 0.147391, 0.233119, 0.378697, 0.62245, 1.02851", \
            "0.0277148, 0.062279, 0.0970144, 0.147362, 0.233032, 0.378559, 0.622387, 1.0289", \
            "0.0277032, 0.0622278, 0.0969787, 0.147397, 0.233051, 0.378669, 0.622163, 1.02919", \
            "0.0276692, 0.0622232, 0.0969686, 0.147391, 0.23306, 0.378595, 0.622438, 1.02948", \
            "0.02772, 0.0622772, 0.0970227, 0.147408, 0.233068, 0.378604, 0.62216, 1.02882", \
            "0.0277497, 0.0622749, 0.0970191, 0.147388, 0.233049, 0.378632, 0.622296, 1.02915", \
            "0.0277278, 0.0622762, 0.0970215, 0.147375, 0.233044, 0.378641, 0.622369, 1.02887", \
            "0.0277251, 0.0622663, 0.0970224, 0.147386, 0.233053, 0.378686, 0.622553, 1.02862", \
            "0.0276635, 0.0622018, 0.0969756, 0.147383, 0.233108, 0.378538, 0.62219, 1.0289", \
            "0.0276949, 0.0622165, 0.0969901, 0.147371, 0.233046, 0.378647, 0.622265, 1.0288" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0964071, 0.122318, 0.141554, 0.174477, 0.214802, 0.278513, 0.384785, 0.562044, 0.857592", \
            "0.104247, 0.130144, 0.14938, 0.182306, 0.222636, 0.286347, 0.392626, 0.569891, 0.865433", \
            "0.11226, 0.138117, 0.157343, 0.190269, 0.230603, 0.294322, 0.400608, 0.577856, 0.873439", \
            "0.120405, 0.146196, 0.165405, 0.198331, 0.238664, 0.302399, 0.408694, 0.586001, 0.881526", \
            "0.128569, 0.154324, 0.173524, 0.206446, 0.246787, 0.310528, 0.416835, 0.594132, 0.889685", \
            "0.144848, 0.170469, 0.189641, 0.222546, 0.262876, 0.326638, 0.43297, 0.610275, 0.905832", \
            "0.160701, 0.186294, 0.20547, 0.238341, 0.278644, 0.342404, 0.448747, 0.626065, 0.921653", \
            "0.189002, 0.215866, 0.235263, 0.268071, 0.308222, 0.371933, 0.478273, 0.655598, 0.951185", \
            "0.201288, 0.229027, 0.248885, 0.281767, 0.321805, 0.385456, 0.491774, 0.669082, 0.96466", \
            "0.212675, 0.241266, 0.261544, 0.294694, 0.334616, 0.398195, 0.504477, 0.681771, 0.977337", \
            "0.233414, 0.263536, 0.284646, 0.318334, 0.358216, 0.421625, 0.527814, 0.705064, 1.00064", \
            "0.252003, 0.283508, 0.30542, 0.339575, 0.379393, 0.442749, 0.548835, 0.726022, 1.02154", \
            "0.268973, 0.301737, 0.324406, 0.359008, 0.398732, 0.462014, 0.568042, 0.745166, 1.04065", \
            "0.284648, 0.318585, 0.341993, 0.376982, 0.416626, 0.479777, 0.585791, 0.762861, 1.0583", \
            "0.313132, 0.349127, 0.373827, 0.409533, 0.448991, 0.511918, 0.617823, 0.794848, 1.09022", \
            "0.338757, 0.376468, 0.402362, 0.438623, 0.477911, 0.540616, 0.646366, 0.8234, 1.11869", \
            "0.362204, 0.401427, 0.428354, 0.46509, 0.50422, 0.566722, 0.672318, 0.849275, 1.14457", \
            "0.383987, 0.424557, 0.452404, 0.489498, 0.528469, 0.590781, 0.696235, 0.873093, 1.16842", \
            "0.423731, 0.466565, 0.495972, 0.53356, 0.572213, 0.634186, 0.739378, 0.916065, 1.21135", \
            "0.459657, 0.504374, 0.534995, 0.572861, 0.611219, 0.672878, 0.777828, 0.954344, 1.24953", \
            "0.49271, 0.539059, 0.570636, 0.608638, 0.64672, 0.70809, 0.812805, 0.989169, 1.28424", \
            "0.523522, 0.571317, 0.603712, 0.641696, 0.679518, 0.740602, 0.845102, 1.02132, 1.3163" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0282336, 0.0479894, 0.0662474, 0.100087, 0.148151, 0.23124, 0.375408, 0.618919, 1.02546", \
            "0.0281869, 0.0479492, 0.0662306, 0.10008, 0.148132, 0.231225, 0.375392, 0.618942, 1.02545", \
            "0.0282717, 0.0479954, 0.0661748, 0.100071, 0.148106, 0.231224, 0.375377, 0.618908, 1.02533", \
            "0.0282193, 0.0480416, 0.0662636, 0.100074, 0.148124, 0.231199, 0.375391, 0.619031, 1.02549", \
            "0.0281779, 0.0480245, 0.066289, 0.100068, 0.148096, 0.231201, 0.375365, 0.618926, 1.02545", \
            "0.0283373, 0.0482114, 0.0663681, 0.100068, 0.148072, 0.231165, 0.375383, 0.618916, 1.02543", \
            "0.0292393, 0.0485933, 0.0665128, 0.100111, 0.14801, 0.231132, 0.375366, 0.618938, 1.02544", \
            "0.0331863, 0.0512715, 0.0681825, 0.100605, 0.148064, 0.231056, 0.375346, 0.61894, 1.02549", \
            "0.0350821, 0.0533417, 0.0696552, 0.101331, 0.14819, 0.231009, 0.375325, 0.618968, 1.02544", \
            "0.0371411, 0.055329, 0.0714067, 0.102244, 0.148567, 0.231005, 0.375307, 0.618932, 1.02547", \
            "0.0405849, 0.0592358, 0.0747824, 0.104227, 0.149433, 0.231194, 0.375314, 0.618931, 1.02537", \
            "0.0438793, 0.0628593, 0.0779263, 0.106155, 0.150356, 0.231466, 0.375422, 0.618944, 1.02544", \
            "0.0469213, 0.066268, 0.0809129, 0.10799, 0.151205, 0.231753, 0.375499, 0.61898, 1.02551", \
            "0.0499763, 0.0695743, 0.0837766, 0.109714, 0.151931, 0.231963, 0.375664, 0.619045, 1.02549", \
            "0.0550902, 0.0755281, 0.0890076, 0.112845, 0.153315, 0.23241, 0.375889, 0.619216, 1.02555", \
            "0.0598299, 0.0808637, 0.0936977, 0.115644, 0.154501, 0.232702, 0.376032, 0.619355, 1.02569", \
            "0.0641167, 0.0857408, 0.0978797, 0.118143, 0.155566, 0.232963, 0.376158, 0.619527, 1.02582", \
            "0.0680699, 0.0901696, 0.10167, 0.120472, 0.156509, 0.233163, 0.376256, 0.619595, 1.02592", \
            "0.0753097, 0.0981042, 0.108291, 0.124408, 0.158102, 0.233607, 0.376387, 0.619819, 1.02604", \
            "0.081812, 0.104958, 0.113865, 0.127684, 0.159355, 0.233943, 0.376524, 0.619911, 1.02626", \
            "0.0877724, 0.111063, 0.118693, 0.130442, 0.160507, 0.234241, 0.37659, 0.619925, 1.02661", \
            "0.0932915, 0.116527, 0.122968, 0.13293, 0.161437, 0.234467, 0.376673, 0.619968, 1.02652" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0170496, 0.0172419, 0.0173774, 0.0174676, 0.0175293, 0.0175803, 0.0176284, 0.0176332", \
            "0.0167655, 0.0169626, 0.0170896, 0.0171799, 0.0172469, 0.0173027, 0.0173354, 0.0173391", \
            "0.0166966, 0.0169093, 0.0170168, 0.0170948, 0.0172109, 0.0172281, 0.01724, 0.0172253", \
            "0.0167531, 0.0169487, 0.0170717, 0.0171655, 0.0172325, 0.0172855, 0.017331, 0.0173307", \
            "0.0168678, 0.0170602, 0.0171864, 0.0172729, 0.0173554, 0.0174005, 0.0174457, 0.017427", \
            "0.0171781, 0.0173701, 0.0174985, 0.0175847, 0.0176532, 0.0177109, 0.0177314, 0.0177312", \
            "0.0175667, 0.0177528, 0.0178777, 0.0179658, 0.0180382, 0.0180916, 0.0181267, 0.0181266", \
            "0.0184532, 0.0186367, 0.0187597, 0.0188512, 0.0189233, 0.0189769, 0.0190175, 0.0190211", \
            "0.019429, 0.0196076, 0.0197303, 0.019822, 0.0198945, 0.0199496, 0.0199908, 0.0199987", \
            "0.0215289, 0.0217034, 0.0218245, 0.0219157, 0.0219895, 0.0220469, 0.0220866, 0.0221045", \
            "0.0237463, 0.0239124, 0.0240355, 0.0241266, 0.0242008, 0.0242594, 0.0243059, 0.0243274", \
            "0.0283625, 0.0285236, 0.0286403, 0.0287309, 0.0288099, 0.0288692, 0.028914, 0.0289444", \
            "0.0331054, 0.0332571, 0.0333721, 0.0334657, 0.0335462, 0.0336028, 0.0336531, 0.0336844" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0177212, 0.0179858, 0.018112, 0.0181688, 0.0182293, 0.0182852, 0.0183116, 0.0183598", \
            "0.0174976, 0.0177607, 0.0178811, 0.0179526, 0.0180098, 0.018049, 0.0180845, 0.0181191", \
            "0.0175308, 0.0177944, 0.0179157, 0.0179794, 0.0180212, 0.0181279, 0.0180769, 0.0180351", \
            "0.017653, 0.0179155, 0.0180315, 0.0181091, 0.0181713, 0.0181884, 0.0182336, 0.0182086", \
            "0.0178127, 0.0180693, 0.0181946, 0.0182672, 0.0183201, 0.0183607, 0.0184001, 0.01842", \
            "0.0181924, 0.0184581, 0.0185779, 0.0186523, 0.0187096, 0.0187483, 0.0188156, 0.018846", \
            "0.018628, 0.0188852, 0.0190083, 0.0190832, 0.0191363, 0.0191792, 0.0192115, 0.0192372", \
            "0.0195621, 0.0198251, 0.0199433, 0.0200176, 0.0200722, 0.0201122, 0.0201452, 0.0201713", \
            "0.0205543, 0.0208194, 0.0209356, 0.02101, 0.0210643, 0.0211044, 0.0211354, 0.0211608", \
            "0.0226376, 0.0228986, 0.0230183, 0.0230925, 0.0231458, 0.0231868, 0.0232169, 0.0232429", \
            "0.0247955, 0.0250572, 0.0251756, 0.0252515, 0.0253023, 0.0253437, 0.0253733, 0.0254002", \
            "0.029231, 0.0294927, 0.029608, 0.0296809, 0.0297318, 0.0297747, 0.0298025, 0.0298268", \
            "0.0337449, 0.0340083, 0.034123, 0.0341976, 0.0342517, 0.0342892, 0.0343174, 0.0343358" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0243462, 0.02451, 0.0246328, 0.0247631, 0.024845, 0.0249074, 0.0249772, 0.0250196, 0.025101", \
            "0.0242141, 0.024375, 0.0244975, 0.0246233, 0.0247106, 0.0247854, 0.0248399, 0.0248943, 0.0249108", \
            "0.0241322, 0.0242816, 0.0243988, 0.0245271, 0.0246169, 0.0246936, 0.0247564, 0.024813, 0.0248735", \
            "0.0240741, 0.0242163, 0.024318, 0.0244583, 0.0245491, 0.0246304, 0.0247039, 0.0247467, 0.0248308", \
            "0.0240534, 0.0241719, 0.0242805, 0.024408, 0.0245061, 0.0245851, 0.0246379, 0.0247036, 0.0247714", \
            "0.0240704, 0.0241605, 0.0242542, 0.0243858, 0.0244832, 0.0245728, 0.0246539, 0.0247104, 0.0247792", \
            "0.0241631, 0.0242138, 0.0242964, 0.0244183, 0.02452, 0.0246139, 0.0246986, 0.0247677, 0.0248327", \
            "0.0244262, 0.0243985, 0.024447, 0.0245553, 0.0246527, 0.0247489, 0.0248395, 0.0249204, 0.0250032", \
            "0.0245788, 0.0245129, 0.0245574, 0.0246456, 0.0247358, 0.0248342, 0.0249307, 0.0250039, 0.0250682", \
            "0.024761, 0.0246579, 0.0246884, 0.0247692, 0.0248607, 0.0249571, 0.0250441, 0.0251325, 0.025192", \
            "0.025193, 0.0250231, 0.0250282, 0.0250886, 0.0251676, 0.0252612, 0.0253522, 0.0254352, 0.0255071", \
            "0.0256841, 0.025453, 0.025437, 0.0254761, 0.0255443, 0.0256303, 0.02572, 0.0258025, 0.025876", \
            "0.0262176, 0.0259253, 0.0258862, 0.0259075, 0.0259668, 0.0260454, 0.026132, 0.0262145, 0.0262877", \
            "0.0153782, 0.0150234, 0.0263708, 0.0263723, 0.0264179, 0.0264921, 0.026575, 0.0266559, 0.0267275", \
            "0.0158925, 0.0154333, 0.0273989, 0.0273653, 0.0273877, 0.0274437, 0.0275191, 0.0275966, 0.0276685", \
            "0.0164189, 0.0158646, 0.0157231, 0.0284107, 0.028411, 0.0284531, 0.028516, 0.028588, 0.0286579", \
            "0.0169489, 0.016307, 0.01613, 0.0160184, 0.0159897, 0.0160029, 0.0160416, 0.0160922, 0.0296828", \
            "0.0174779, 0.0167551, 0.0165442, 0.0164016, 0.0163511, 0.0163487, 0.016379, 0.0164234, 0.0164675", \
            "0.0185252, 0.0176566, 0.0173827, 0.0171804, 0.01709, 0.0170566, 0.0170643, 0.017096, 0.0171366", \
            "0.019552, 0.0185537, 0.0182231, 0.0179658, 0.0178379, 0.0177743, 0.0177609, 0.0177801, 0.0178153", \
            "0.0205591, 0.0194427, 0.0190601, 0.0187521, 0.018589, 0.0184965, 0.0184624, 0.01847, 0.018499", \
            "0.0215452, 0.0203209, 0.0198908, 0.0195353, 0.0193386, 0.0192171, 0.0191611, 0.0191541, 0.0191761" );
        }
      }
    }
  }
}
