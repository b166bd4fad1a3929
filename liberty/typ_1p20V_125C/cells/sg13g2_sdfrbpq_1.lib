library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_sdfrbpq_1 --corner typ_1p20V_125C at commit 61da14a, with BTI coefficients from config/bti_coefficients.toml.";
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
  operating_conditions (typ_1p20V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_125C;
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
    cell_leakage_power : 24027.2;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 20894.8;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 24222.6;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 29308.8;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 24048.7;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 20488.9;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 21991.3;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 26804.9;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 24404.5;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 22587.4;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 25915.2;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 31000;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 25739.9;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 19870.4;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 19103.3;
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
      capacitance : 0.00371634;
      rise_capacitance : 0.00370992;
      fall_capacitance : 0.00372276;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!SCE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00764934, 0.00750324, 0.0078716, 0.00891632, 0.0114279, 0.0169586, 0.0286082" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0126962, 0.0126332, 0.0130187, 0.0140606, 0.0165412, 0.0220142, 0.0335851" );
        }
      }
      internal_power () {
        when : "RESET_B&!SCE&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00785829, 0.00771731, 0.00809177, 0.00914583, 0.0116659, 0.017202, 0.0288545" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0126121, 0.0125539, 0.0129475, 0.0139921, 0.0164749, 0.0219486, 0.0335132" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.0752813, 0.104681, 0.133088, 0.175188, 0.234675, 0.298175, 0.347275, 0.464269" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.139988, 0.139694, 0.156094, 0.188894, 0.233888, 0.278581, 0.311075, 0.379969" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00349958;
      rise_capacitance : 0.00349484;
      fall_capacitance : 0.00350432;
      nextstate_type : data;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0161279, 0.0159504, 0.0161491, 0.0168942, 0.0188483, 0.0233081, 0.032781" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.022131, 0.0219748, 0.0223177, 0.0232819, 0.0254799, 0.0301687, 0.0398391" );
        }
      }
      internal_power () {
        when : "RESET_B&CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00818575, 0.00800792, 0.00820274, 0.00894396, 0.0108926, 0.0153466, 0.0248088" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0142069, 0.014052, 0.0143998, 0.01537, 0.0175788, 0.0222806, 0.0319597" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.208681, 0.186381, 0.174881, 0.161981, 0.146688, 0.119988, 0.0913938", \
            "0.250869, 0.228475, 0.217075, 0.204075, 0.188875, 0.162175, 0.133581", \
            "0.282069, 0.259769, 0.248275, 0.235275, 0.220075, 0.193281, 0.164681", \
            "0.324462, 0.302075, 0.290669, 0.277669, 0.262375, 0.235575, 0.206975", \
            "0.367669, 0.345369, 0.333869, 0.320869, 0.305475, 0.278669, 0.249975", \
            "0.399463, 0.377163, 0.365663, 0.352569, 0.337169, 0.310269, 0.281575", \
            "0.439356, 0.416963, 0.405369, 0.392269, 0.376863, 0.349863, 0.321075", \
            "0.469556, 0.447163, 0.435562, 0.422462, 0.406869, 0.379769, 0.351069" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.215094, 0.189506, 0.1715, 0.145906, 0.110506, 0.0738062, 0.0458125, 0.0092125, -0.020275", \
            "0.288488, 0.262994, 0.244894, 0.2193, 0.183994, 0.1472, 0.119206, 0.0826063, 0.0531125", \
            "0.336081, 0.310494, 0.292488, 0.266894, 0.231494, 0.1947, 0.1668, 0.130106, 0.100612", \
            "0.387875, 0.362294, 0.344288, 0.318694, 0.283388, 0.2465, 0.2185, 0.181806, 0.152406", \
            "0.428681, 0.403187, 0.385188, 0.359588, 0.324194, 0.287394, 0.2593, 0.222606, 0.193206", \
            "0.483975, 0.458488, 0.440481, 0.414888, 0.379494, 0.342594, 0.314594, 0.2778, 0.248306", \
            "0.529875, 0.504381, 0.486288, 0.460788, 0.425388, 0.388387, 0.360294, 0.3236, 0.2941" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.139669, -0.128575, -0.122875, -0.114675, -0.102581, -0.0772875, -0.0489937", \
            "-0.180563, -0.169563, -0.163769, -0.155569, -0.143475, -0.118181, -0.0898875", \
            "-0.209863, -0.198769, -0.193069, -0.184775, -0.172675, -0.147381, -0.119088", \
            "-0.250056, -0.238963, -0.233163, -0.224869, -0.212769, -0.187381, -0.159175", \
            "-0.29155, -0.280363, -0.274563, -0.266269, -0.254075, -0.228775, -0.200475", \
            "-0.322456, -0.311262, -0.305463, -0.297162, -0.284969, -0.259575, -0.231275", \
            "-0.36185, -0.350656, -0.344756, -0.336356, -0.324163, -0.298769, -0.270375", \
            "-0.392144, -0.380856, -0.374956, -0.366556, -0.354263, -0.328863, -0.300469" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.135588, -0.116594, -0.101994, -0.08, -0.0482, -0.0130062, 0.0146938, 0.0518875, 0.0823813", \
            "-0.154187, -0.135194, -0.120588, -0.0985937, -0.0667938, -0.0316, -0.0039, 0.0332875, 0.0636938", \
            "-0.174781, -0.155788, -0.141188, -0.119194, -0.0873, -0.0521937, -0.0244063, 0.0126938, 0.0431938", \
            "-0.207981, -0.189081, -0.174388, -0.152388, -0.1205, -0.0853, -0.0576063, -0.0205063, 0.00999375", \
            "-0.255275, -0.236281, -0.221587, -0.199494, -0.167694, -0.1325, -0.1048, -0.0676063, -0.0371063", \
            "-0.307481, -0.288488, -0.273788, -0.251694, -0.219894, -0.1847, -0.157, -0.119706, -0.0892063", \
            "-0.349181, -0.330188, -0.315488, -0.293388, -0.261494, -0.2263, -0.198506, -0.161306, -0.130706", \
            "-0.405981, -0.386988, -0.372294, -0.350194, -0.3182, -0.283, -0.2553, -0.218006, -0.187406", \
            "-0.453388, -0.434394, -0.419694, -0.397594, -0.3656, -0.3304, -0.302606, -0.265306, -0.234613" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00428996;
      rise_capacitance : 0.0038964;
      fall_capacitance : 0.00468353;
      max_transition : 2.5074;
      internal_power () {
        when : "!CLK&!D&!SCD&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00252565, -0.00255022, -0.00255325, -0.00255543, -0.00255642, -0.00255694, -0.00255701" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00265382, 0.00259024, 0.0025801, 0.00257243, 0.00256599, 0.00255991, 0.00255312" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.70302, 0.88968, 0.98301, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.79635, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( "0.136288, 0.113894, 0.102488, 0.0950938, 0.0895875, 0.0849938, 0.0810938, 0.0776875, 0.0744937, 0.0702875, 0.0663938, 0.0627938, 0.0594937, 0.0534, 0.0479, 0.0397, 0.0323, 0.0256, 0.0194", \
            "0.208894, 0.186594, 0.1745, 0.1666, 0.160594, 0.155594, 0.1513, 0.1475, 0.1441, 0.1395, 0.1354, 0.1317, 0.1282, 0.122, 0.1164, 0.1081, 0.1006, 0.0938063, 0.0876", \
            "0.2715, 0.247694, 0.2336, 0.2243, 0.2173, 0.2116, 0.2068, 0.202694, 0.1989, 0.194, 0.1896, 0.1857, 0.1821, 0.175606, 0.169906, 0.1616, 0.1542, 0.1475, 0.141306", \
            "0.324206, 0.297106, 0.279806, 0.268406, 0.259906, 0.253106, 0.247506, 0.2427, 0.238406, 0.232806, 0.228, 0.2236, 0.219606, 0.212606, 0.206406, 0.1975, 0.1897, 0.182706, 0.1765", \
            "0.386325, 0.352831, 0.330225, 0.315319, 0.304313, 0.295712, 0.288712, 0.282906, 0.277906, 0.271506, 0.266006, 0.261206, 0.256906, 0.249406, 0.242906, 0.233706, 0.225706, 0.218606, 0.212212", \
            "0.423744, 0.384937, 0.358638, 0.341131, 0.328419, 0.318319, 0.310319, 0.303713, 0.298113, 0.291006, 0.285013, 0.279813, 0.275306, 0.267406, 0.260706, 0.2513, 0.243106, 0.236006, 0.229513", \
            "0.465863, 0.42035, 0.389544, 0.369238, 0.354331, 0.342531, 0.333219, 0.325519, 0.319019, 0.311013, 0.304313, 0.298713, 0.293806, 0.285406, 0.278313, 0.268506, 0.260206, 0.252913, 0.246413", \
            "0.558781, 0.502688, 0.459381, 0.431769, 0.41215, 0.39655, 0.383944, 0.373538, 0.364638, 0.353825, 0.345119, 0.337819, 0.331719, 0.321713, 0.313613, 0.302713, 0.293806, 0.286113, 0.279406", \
            "0.639694, 0.5795, 0.528213, 0.491494, 0.466075, 0.446669, 0.431363, 0.41855, 0.40745, 0.393744, 0.382538, 0.373238, 0.365625, 0.353225, 0.343719, 0.331319, 0.321606, 0.313406, 0.306313", \
            "0.7216, 0.658013, 0.603925, 0.560919, 0.527306, 0.501994, 0.482781, 0.467363, 0.454069, 0.437562, 0.423756, 0.41225, 0.402637, 0.387037, 0.375325, 0.360713, 0.349613, 0.340519, 0.333013", \
            "0.803812, 0.736812, 0.680538, 0.636031, 0.597925, 0.565325, 0.54, 0.520288, 0.504088, 0.484481, 0.468369, 0.454569, 0.44295, 0.42375, 0.409138, 0.391325, 0.378225, 0.368025, 0.359712", \
            "0.886219, 0.815525, 0.75685, 0.711237, 0.672531, 0.63705, 0.605938, 0.580113, 0.559006, 0.534694, 0.515588, 0.499587, 0.486163, 0.463369, 0.44565, 0.423831, 0.408125, 0.396225, 0.386725", \
            "0.968625, 0.894231, 0.832856, 0.785744, 0.746437, 0.71085, 0.67845, 0.648637, 0.621944, 0.590219, 0.5663, 0.5472, 0.531675, 0.505488, 0.484769, 0.458544, 0.439544, 0.425431, 0.414525", \
            "1.05103, 0.973037, 0.908763, 0.859656, 0.81925, 0.78335, 0.75115, 0.721237, 0.692369, 0.653863, 0.622831, 0.598625, 0.579888, 0.549794, 0.526181, 0.495463, 0.47295, 0.456044, 0.443231", \
            "1.13344, 1.05175, 0.984475, 0.933362, 0.89155, 0.854756, 0.822256, 0.792644, 0.764162, 0.724175, 0.687563, 0.656656, 0.632606, 0.596213, 0.569394, 0.534575, 0.508163, 0.488256, 0.473138", \
            "1.21586, 1.13037, 1.06028, 1.00706, 0.963556, 0.925462, 0.892256, 0.86235, 0.834162, 0.794975, 0.757775, 0.722587, 0.692437, 0.646431, 0.614706, 0.575588, 0.545275, 0.522063, 0.50435" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.105181, -0.0890937, -0.0805875, -0.0696875, -0.0551937, -0.0274938, 0.0022", \
            "-0.176981, -0.160388, -0.151194, -0.139094, -0.123394, -0.0947, -0.0648", \
            "-0.231288, -0.213894, -0.204, -0.191194, -0.1747, -0.1455, -0.115906", \
            "-0.297288, -0.279394, -0.2689, -0.2556, -0.2385, -0.208706, -0.1794", \
            "-0.353581, -0.335488, -0.3248, -0.3113, -0.2942, -0.2647, -0.236006", \
            "-0.434688, -0.416594, -0.405994, -0.392694, -0.375994, -0.3475, -0.320406", \
            "-0.506081, -0.488187, -0.477694, -0.4647, -0.4486, -0.4213, -0.396" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.109206, 0.193594, 0.257088, 0.347475, 0.445875, 0.524769, 0.726769" );
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00349973;
      rise_capacitance : 0.00349529;
      fall_capacitance : 0.00350417;
      nextstate_type : scan_in;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0156793, 0.0154997, 0.0156979, 0.016442, 0.0183946, 0.0228516, 0.0323192" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0226479, 0.022493, 0.0228355, 0.0238002, 0.0259985, 0.0306871, 0.0403564" );
        }
      }
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00181195, -0.00183773, -0.00184953, -0.00186396, -0.00188023, -0.00190175, -0.00193331" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00265153, 0.00265918, 0.00266009, 0.00266062, 0.00266068, 0.00266033, 0.00265934" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.208481, 0.186181, 0.174681, 0.161781, 0.146581, 0.119788, 0.0911938", \
            "0.250769, 0.228375, 0.216875, 0.203975, 0.188775, 0.162075, 0.133388", \
            "0.281969, 0.259669, 0.248175, 0.235175, 0.219975, 0.193181, 0.164581", \
            "0.324369, 0.302069, 0.290569, 0.277575, 0.262275, 0.235475, 0.206875", \
            "0.367569, 0.345269, 0.333769, 0.320769, 0.305375, 0.278569, 0.249875", \
            "0.399363, 0.377063, 0.365563, 0.352469, 0.337069, 0.310169, 0.281475", \
            "0.439256, 0.416863, 0.405269, 0.392169, 0.376763, 0.349763, 0.320975", \
            "0.469456, 0.447063, 0.435463, 0.422363, 0.406769, 0.379669, 0.350969" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.215194, 0.189606, 0.1716, 0.146006, 0.110606, 0.0739063, 0.0459125, 0.0093125, -0.020175", \
            "0.288581, 0.262994, 0.244994, 0.2194, 0.184, 0.1473, 0.119306, 0.0826125, 0.0532125", \
            "0.336081, 0.310587, 0.292494, 0.266994, 0.231594, 0.1948, 0.166806, 0.130113, 0.100712", \
            "0.387881, 0.362387, 0.344388, 0.318788, 0.283394, 0.246594, 0.2186, 0.181906, 0.152413", \
            "0.428775, 0.403287, 0.385188, 0.359687, 0.324294, 0.287394, 0.2594, 0.222706, 0.193206", \
            "0.484075, 0.458581, 0.440488, 0.414988, 0.379587, 0.342688, 0.3146, 0.2779, 0.248406", \
            "0.529969, 0.504481, 0.486388, 0.460888, 0.425394, 0.388487, 0.360394, 0.323694, 0.294106" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.139769, -0.128775, -0.123075, -0.114781, -0.102781, -0.0773875, -0.0491875", \
            "-0.180656, -0.169569, -0.163775, -0.155575, -0.143475, -0.118181, -0.0899813", \
            "-0.209863, -0.198769, -0.193069, -0.184775, -0.172675, -0.147381, -0.119088", \
            "-0.250056, -0.238869, -0.233163, -0.224869, -0.212769, -0.187375, -0.159081", \
            "-0.29155, -0.280363, -0.274563, -0.266263, -0.254069, -0.228769, -0.200475", \
            "-0.32245, -0.311262, -0.305463, -0.297156, -0.284963, -0.259569, -0.231275", \
            "-0.36185, -0.35065, -0.344756, -0.336356, -0.324069, -0.298762, -0.270375", \
            "-0.392144, -0.380856, -0.374956, -0.366556, -0.354263, -0.328769, -0.300469" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.135494, -0.1165, -0.101894, -0.0799, -0.0481, -0.0129063, 0.0147938, 0.0519812, 0.0824813", \
            "-0.154181, -0.135188, -0.120588, -0.0985937, -0.0667938, -0.0316, -0.00380625, 0.0332938, 0.0637875", \
            "-0.174781, -0.155788, -0.141094, -0.119188, -0.0873, -0.0521, -0.0244063, 0.0126938, 0.0431938", \
            "-0.207981, -0.189087, -0.174388, -0.152388, -0.1205, -0.0853063, -0.0576063, -0.0205063, 0.00999375", \
            "-0.255281, -0.236288, -0.221587, -0.199588, -0.167694, -0.1325, -0.1048, -0.0676063, -0.0371063", \
            "-0.307581, -0.288588, -0.273888, -0.251788, -0.219894, -0.1847, -0.157, -0.119806, -0.0892063", \
            "-0.349181, -0.330188, -0.315488, -0.293394, -0.261494, -0.2263, -0.1986, -0.161306, -0.130806", \
            "-0.406081, -0.386994, -0.372294, -0.350194, -0.318294, -0.2831, -0.2553, -0.218006, -0.187413", \
            "-0.453481, -0.434488, -0.419787, -0.397594, -0.3656, -0.3304, -0.302606, -0.265306, -0.234706" );
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00541513;
      rise_capacitance : 0.00543869;
      fall_capacitance : 0.00539158;
      nextstate_type : scan_enable;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!D&!SCD&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.000641716, -0.000733727, -0.000482942, 0.000233693, 0.00193508, 0.00565553, 0.0134617" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00728608, 0.00726997, 0.00754349, 0.00827065, 0.00996441, 0.0136615, 0.0214303" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.3297, 0.39192, 0.51636, 1.263, 2.5074");
          values ( "0.248475, 0.222887, 0.204881, 0.179287, 0.168988, 0.159888, 0.150669, 0.123881, 0.0952813", \
            "0.271975, 0.246481, 0.228381, 0.202788, 0.192581, 0.183388, 0.170769, 0.144069, 0.115475", \
            "0.289069, 0.263575, 0.245481, 0.219881, 0.209681, 0.200481, 0.188969, 0.162275, 0.133675", \
            "0.313469, 0.287881, 0.269875, 0.244281, 0.234075, 0.224881, 0.217269, 0.190475, 0.161881", \
            "0.347969, 0.322381, 0.304375, 0.278775, 0.268481, 0.263475, 0.256775, 0.229975, 0.201288", \
            "0.385869, 0.360375, 0.342281, 0.316681, 0.309375, 0.305375, 0.298675, 0.271875, 0.243181", \
            "0.416069, 0.390575, 0.372475, 0.346881, 0.341675, 0.337675, 0.330975, 0.304075, 0.275381", \
            "0.457263, 0.431675, 0.413675, 0.388775, 0.384169, 0.380175, 0.373375, 0.346475, 0.317775", \
            "0.491663, 0.466075, 0.448069, 0.422869, 0.418169, 0.414169, 0.407375, 0.380375, 0.351581" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          values ( "0.244769, 0.222469, 0.210975, 0.203575, 0.198069, 0.193469, 0.189569, 0.182869, 0.174669, 0.167675, 0.156075, 0.127481", \
            "0.267556, 0.245169, 0.233762, 0.226362, 0.220769, 0.216169, 0.212269, 0.205569, 0.197369, 0.190469, 0.178869, 0.150275", \
            "0.283956, 0.261663, 0.250163, 0.242763, 0.237263, 0.232663, 0.228669, 0.222062, 0.213769, 0.206869, 0.195269, 0.166675", \
            "0.306256, 0.283863, 0.272463, 0.265063, 0.259469, 0.254869, 0.250962, 0.244269, 0.236069, 0.229169, 0.217569, 0.188969", \
            "0.336056, 0.313663, 0.302163, 0.294863, 0.289263, 0.284663, 0.280763, 0.274063, 0.265863, 0.258963, 0.247363, 0.218675", \
            "0.366256, 0.343956, 0.332463, 0.325063, 0.319556, 0.314962, 0.310962, 0.304356, 0.296063, 0.289163, 0.277562, 0.248969", \
            "0.397375, 0.371887, 0.354556, 0.347156, 0.341562, 0.336962, 0.333056, 0.326363, 0.318163, 0.311256, 0.299563, 0.270969", \
            "0.443581, 0.418088, 0.400088, 0.386188, 0.374488, 0.364288, 0.360156, 0.353556, 0.345263, 0.338356, 0.326756, 0.298063", \
            "0.463375, 0.437881, 0.419787, 0.405988, 0.394288, 0.383987, 0.374794, 0.364156, 0.355956, 0.349056, 0.337363, 0.308763", \
            "0.481475, 0.455981, 0.437888, 0.424087, 0.412387, 0.402188, 0.392988, 0.376987, 0.365256, 0.358356, 0.346662, 0.318063" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.14865, -0.137563, -0.131863, -0.127369, -0.118181, -0.0863813, -0.0510938, -0.0234875, 0.0137062, 0.0441062", \
            "-0.16875, -0.157663, -0.151963, -0.147556, -0.141775, -0.109881, -0.0746813, -0.0469875, -0.0098875, 0.0206063", \
            "-0.18695, -0.175863, -0.170163, -0.165763, -0.158869, -0.126975, -0.0917813, -0.0640813, -0.0269813, 0.0035125", \
            "-0.20225, -0.191163, -0.185463, -0.180969, -0.172075, -0.140181, -0.105075, -0.0772875, -0.0401875, -0.0097875", \
            "-0.215156, -0.204163, -0.198463, -0.193369, -0.183175, -0.151281, -0.116181, -0.0883875, -0.0512875, -0.0208875", \
            "-0.236856, -0.225763, -0.220062, -0.212069, -0.201875, -0.170075, -0.134881, -0.107181, -0.0699875, -0.0395875", \
            "-0.254756, -0.243663, -0.237963, -0.227775, -0.217675, -0.185875, -0.150675, -0.122981, -0.0857875, -0.0553875", \
            "-0.27745, -0.266263, -0.259969, -0.248075, -0.237975, -0.206175, -0.170975, -0.143281, -0.106088, -0.0756875", \
            "-0.29675, -0.285563, -0.277569, -0.265769, -0.255575, -0.223775, -0.188581, -0.160881, -0.123781, -0.0932875", \
            "-0.328956, -0.317863, -0.307769, -0.295969, -0.285769, -0.253975, -0.218775, -0.191081, -0.153981, -0.123488", \
            "-0.37145, -0.360256, -0.348963, -0.337069, -0.326969, -0.295169, -0.259975, -0.232275, -0.195081, -0.164588", \
            "-0.405356, -0.394162, -0.383263, -0.371463, -0.361363, -0.329469, -0.294275, -0.266575, -0.229475, -0.198981" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.146388, -0.1274, -0.112794, -0.0908, -0.059, -0.0238063, 0.00389375, 0.0410812, 0.0714813", \
            "-0.180981, -0.161988, -0.147388, -0.125394, -0.0935, -0.0584, -0.0306063, 0.00649375, 0.0368938", \
            "-0.207281, -0.188287, -0.173594, -0.151688, -0.119794, -0.0846, -0.0569, -0.0198063, 0.0106938", \
            "-0.245181, -0.226281, -0.211588, -0.189587, -0.157694, -0.122594, -0.0948937, -0.0577, -0.0272062", \
            "-0.288175, -0.269181, -0.254581, -0.232488, -0.200687, -0.165494, -0.137794, -0.1006, -0.0701", \
            "-0.322575, -0.303581, -0.288881, -0.266881, -0.234988, -0.199794, -0.172094, -0.1349, -0.1044", \
            "-0.339138, -0.327981, -0.313375, -0.291281, -0.259387, -0.224194, -0.196494, -0.159294, -0.128794", \
            "-0.351538, -0.340444, -0.334744, -0.312981, -0.281088, -0.245894, -0.218194, -0.180994, -0.1504", \
            "-0.362231, -0.351144, -0.345444, -0.332681, -0.300787, -0.265588, -0.237888, -0.200687, -0.170094", \
            "-0.371531, -0.360444, -0.354744, -0.346544, -0.318881, -0.283687, -0.255894, -0.218694, -0.188094" );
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
          values ( "0.167183, 0.212942, 0.24758, 0.293156, 0.367211, 0.490561, 0.695793, 1.03763", \
            "0.182485, 0.228255, 0.262892, 0.308468, 0.382518, 0.505863, 0.711096, 1.05294", \
            "0.196902, 0.242664, 0.277302, 0.322877, 0.396933, 0.520282, 0.725515, 1.06736", \
            "0.209231, 0.254991, 0.289628, 0.335204, 0.409261, 0.532611, 0.737844, 1.07969", \
            "0.219794, 0.265563, 0.300198, 0.345776, 0.419829, 0.543176, 0.74841, 1.09025", \
            "0.237572, 0.283334, 0.317967, 0.363549, 0.4376, 0.560954, 0.766188, 1.10803", \
            "0.252434, 0.2982, 0.332835, 0.37842, 0.452473, 0.575827, 0.781063, 1.12291", \
            "0.276962, 0.322759, 0.3574, 0.40298, 0.477038, 0.600396, 0.805634, 1.14748", \
            "0.297099, 0.342936, 0.377581, 0.423164, 0.497228, 0.620583, 0.825823, 1.16767", \
            "0.329724, 0.375651, 0.410306, 0.455899, 0.52996, 0.653321, 0.858564, 1.20041", \
            "0.356233, 0.402256, 0.436931, 0.48253, 0.556596, 0.679957, 0.885205, 1.22706", \
            "0.399212, 0.445315, 0.480018, 0.525636, 0.599719, 0.723091, 0.928346, 1.27021", \
            "0.434347, 0.480482, 0.515192, 0.560826, 0.63492, 0.758294, 0.963551, 1.30541" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0292824, 0.071665, 0.115102, 0.17811, 0.28472, 0.465018, 0.76635, 1.26875", \
            "0.0293334, 0.0716321, 0.115103, 0.178102, 0.284708, 0.465026, 0.766352, 1.26876", \
            "0.0293222, 0.0716691, 0.11511, 0.178109, 0.28472, 0.46502, 0.766351, 1.26875", \
            "0.0293241, 0.0716753, 0.115112, 0.178112, 0.284721, 0.465019, 0.76635, 1.26875", \
            "0.0293876, 0.0716515, 0.115119, 0.178103, 0.284713, 0.465026, 0.766353, 1.26876", \
            "0.0292386, 0.0716892, 0.115091, 0.178124, 0.284721, 0.465025, 0.766348, 1.26876", \
            "0.0293722, 0.0716946, 0.115099, 0.178131, 0.284723, 0.465027, 0.766349, 1.26876", \
            "0.0295655, 0.0717824, 0.115149, 0.178146, 0.284727, 0.465027, 0.766349, 1.26876", \
            "0.029702, 0.0718468, 0.115215, 0.178156, 0.284732, 0.465032, 0.766352, 1.26876", \
            "0.0297211, 0.0719595, 0.115248, 0.178205, 0.284752, 0.465033, 0.766361, 1.26876", \
            "0.0300127, 0.0720911, 0.11536, 0.178249, 0.284768, 0.465054, 0.766372, 1.26878", \
            "0.0302944, 0.0722528, 0.115513, 0.178332, 0.284834, 0.465076, 0.766386, 1.26879", \
            "0.0303493, 0.0723682, 0.115575, 0.178396, 0.284861, 0.465095, 0.766386, 1.26878" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171258, 0.212327, 0.242375, 0.281327, 0.344179, 0.44868, 0.622495, 0.911976", \
            "0.186913, 0.227977, 0.258027, 0.296974, 0.359825, 0.464329, 0.638144, 0.927625", \
            "0.201574, 0.242641, 0.272687, 0.311639, 0.374493, 0.478994, 0.652808, 0.94229", \
            "0.21383, 0.254898, 0.284944, 0.323897, 0.38675, 0.491252, 0.665066, 0.954548", \
            "0.224172, 0.265241, 0.29529, 0.334239, 0.397089, 0.501593, 0.675408, 0.96489", \
            "0.241594, 0.282646, 0.312692, 0.351641, 0.414497, 0.519, 0.692814, 0.982295", \
            "0.256035, 0.297106, 0.327152, 0.366103, 0.428959, 0.533462, 0.707275, 0.996757", \
            "0.279769, 0.320836, 0.350885, 0.389833, 0.452685, 0.557187, 0.731004, 1.02049", \
            "0.299155, 0.340208, 0.370256, 0.409201, 0.472057, 0.576559, 0.750376, 1.03986", \
            "0.330351, 0.371403, 0.40145, 0.440397, 0.50325, 0.607755, 0.781571, 1.07105", \
            "0.355559, 0.396594, 0.426638, 0.465583, 0.52844, 0.632945, 0.806761, 1.09624", \
            "0.395939, 0.436957, 0.466995, 0.505943, 0.568802, 0.673307, 0.847123, 1.13661", \
            "0.428462, 0.469465, 0.499501, 0.538443, 0.601303, 0.70581, 0.879628, 1.16911" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0264507, 0.0603665, 0.0945739, 0.144077, 0.228117, 0.370792, 0.609656, 1.00804", \
            "0.0264999, 0.0604643, 0.0946218, 0.144055, 0.228108, 0.370802, 0.609657, 1.00804", \
            "0.0264486, 0.0603712, 0.0945653, 0.14408, 0.228118, 0.370795, 0.609657, 1.00804", \
            "0.0264489, 0.0603715, 0.0945654, 0.14408, 0.228118, 0.370795, 0.609657, 1.00804", \
            "0.0264836, 0.0604589, 0.0946205, 0.144052, 0.228105, 0.370801, 0.609656, 1.00804", \
            "0.0264735, 0.0604208, 0.0945829, 0.144081, 0.228119, 0.370799, 0.609659, 1.00804", \
            "0.0264454, 0.0604122, 0.0945749, 0.144082, 0.228119, 0.370798, 0.609658, 1.00804", \
            "0.0264933, 0.0604645, 0.0946242, 0.14407, 0.228115, 0.370793, 0.609655, 1.00804", \
            "0.0265214, 0.0604683, 0.0946215, 0.144068, 0.228111, 0.370796, 0.609654, 1.00804", \
            "0.0264971, 0.060462, 0.0946213, 0.144059, 0.228111, 0.370801, 0.609659, 1.00804", \
            "0.0264958, 0.0604512, 0.0946113, 0.144066, 0.228114, 0.370802, 0.609659, 1.00804", \
            "0.0264422, 0.0603911, 0.0945656, 0.14407, 0.228115, 0.370799, 0.609659, 1.00804", \
            "0.0264892, 0.0604158, 0.0945812, 0.144051, 0.228107, 0.3708, 0.609659, 1.00804" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0935478, 0.118582, 0.137346, 0.169375, 0.208766, 0.271143, 0.375184, 0.548707, 0.838006", \
            "0.101205, 0.126225, 0.144988, 0.177017, 0.216414, 0.278791, 0.382839, 0.556366, 0.845666", \
            "0.109041, 0.134021, 0.152772, 0.1848, 0.2242, 0.286588, 0.390641, 0.564175, 0.85348", \
            "0.11701, 0.141923, 0.160654, 0.192679, 0.232079, 0.294481, 0.398545, 0.572084, 0.861395", \
            "0.124995, 0.149865, 0.168585, 0.200601, 0.240007, 0.302413, 0.406491, 0.58004, 0.869355", \
            "0.140884, 0.165595, 0.184277, 0.21626, 0.255646, 0.31807, 0.422165, 0.595729, 0.885056", \
            "0.156202, 0.180903, 0.19958, 0.231505, 0.270849, 0.333262, 0.437366, 0.610944, 0.90028", \
            "0.18303, 0.209041, 0.228031, 0.259874, 0.299033, 0.361369, 0.465453, 0.639024, 0.928361", \
            "0.19464, 0.221435, 0.24086, 0.272818, 0.311857, 0.374122, 0.478175, 0.651731, 0.94106", \
            "0.205387, 0.232939, 0.25275, 0.284958, 0.323897, 0.386082, 0.490092, 0.663625, 0.952942", \
            "0.224944, 0.253838, 0.274407, 0.307049, 0.345948, 0.407981, 0.511887, 0.685367, 0.974654", \
            "0.242465, 0.272563, 0.293848, 0.326862, 0.365664, 0.427646, 0.531449, 0.704865, 0.994117", \
            "0.258457, 0.289634, 0.311581, 0.344942, 0.383638, 0.445515, 0.549282, 0.722629, 1.01184", \
            "0.27324, 0.305411, 0.327987, 0.36164, 0.40024, 0.461984, 0.565735, 0.739016, 1.02819", \
            "0.30005, 0.333974, 0.357629, 0.391794, 0.430199, 0.491703, 0.595303, 0.768568, 1.05766", \
            "0.324147, 0.35952, 0.384145, 0.418686, 0.456897, 0.518177, 0.62161, 0.794866, 1.08388", \
            "0.346164, 0.382814, 0.408254, 0.443096, 0.481133, 0.542207, 0.64548, 0.818627, 1.10767", \
            "0.366598, 0.404377, 0.430526, 0.465576, 0.503432, 0.56431, 0.667437, 0.840479, 1.12955", \
            "0.403801, 0.443479, 0.470791, 0.506075, 0.543597, 0.604118, 0.706964, 0.879815, 1.1688", \
            "0.437341, 0.478595, 0.506771, 0.54213, 0.579341, 0.639536, 0.742122, 0.914794, 1.20365", \
            "0.468129, 0.510739, 0.539557, 0.574895, 0.611817, 0.671708, 0.774054, 0.946552, 1.23529", \
            "0.49677, 0.540557, 0.569901, 0.605131, 0.641769, 0.701376, 0.803486, 0.975821, 1.26445" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0276523, 0.046992, 0.0646711, 0.0977224, 0.14486, 0.226433, 0.367783, 0.606446, 1.00482", \
            "0.0276036, 0.0469472, 0.0646621, 0.0977123, 0.144842, 0.226435, 0.36779, 0.60645, 1.00483", \
            "0.0276867, 0.0469909, 0.0645992, 0.0977038, 0.144817, 0.226416, 0.36779, 0.606449, 1.00483", \
            "0.0276325, 0.0470411, 0.064692, 0.0977064, 0.144833, 0.22641, 0.367781, 0.606443, 1.00483", \
            "0.0275903, 0.0470187, 0.0647135, 0.0977036, 0.144809, 0.226408, 0.367783, 0.60645, 1.00483", \
            "0.0277925, 0.0472355, 0.064812, 0.0977098, 0.144786, 0.22637, 0.367772, 0.606444, 1.00482", \
            "0.0289596, 0.0477453, 0.0650232, 0.0977718, 0.14472, 0.226334, 0.367771, 0.606448, 1.00483", \
            "0.0329248, 0.0507778, 0.0670115, 0.0984265, 0.144814, 0.226258, 0.367745, 0.606447, 1.00483", \
            "0.0347563, 0.0528264, 0.0685328, 0.0992346, 0.145004, 0.226234, 0.367736, 0.606447, 1.00483", \
            "0.0367458, 0.0547471, 0.0702553, 0.100156, 0.145395, 0.226253, 0.367725, 0.606445, 1.00482", \
            "0.0400577, 0.0584941, 0.0734504, 0.102055, 0.14624, 0.226468, 0.367741, 0.606445, 1.00483", \
            "0.0432179, 0.0619316, 0.0763964, 0.103831, 0.147089, 0.226726, 0.36786, 0.606447, 1.00483", \
            "0.0461345, 0.0651286, 0.0791564, 0.105524, 0.147849, 0.226987, 0.367967, 0.606507, 1.00482", \
            "0.049054, 0.0681944, 0.0817944, 0.107073, 0.148499, 0.227203, 0.368085, 0.606599, 1.00483", \
            "0.0539274, 0.0736823, 0.0865148, 0.109894, 0.149723, 0.227569, 0.36829, 0.606756, 1.00493", \
            "0.0584439, 0.0785535, 0.0906882, 0.112371, 0.150747, 0.227826, 0.368475, 0.606896, 1.00506", \
            "0.0625275, 0.0829756, 0.0943882, 0.114541, 0.151693, 0.228079, 0.368564, 0.607029, 1.00517", \
            "0.0662887, 0.0869736, 0.0977181, 0.116546, 0.152493, 0.228274, 0.368632, 0.607146, 1.00527", \
            "0.0731895, 0.0940593, 0.103486, 0.119944, 0.153849, 0.228655, 0.368755, 0.607294, 1.00546", \
            "0.0793839, 0.100145, 0.108332, 0.122737, 0.15495, 0.228962, 0.368863, 0.607366, 1.00563", \
            "0.0850939, 0.105574, 0.112539, 0.125113, 0.155945, 0.229208, 0.368947, 0.607423, 1.00575", \
            "0.0903819, 0.11041, 0.116251, 0.127232, 0.156747, 0.229453, 0.369034, 0.607482, 1.00579" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0172918, 0.0174056, 0.0175175, 0.0176, 0.0176629, 0.0177139, 0.017745, 0.0177443", \
            "0.0170477, 0.0171615, 0.0172733, 0.0173537, 0.0174188, 0.0174682, 0.0174996, 0.0174994", \
            "0.0170631, 0.0171762, 0.0172886, 0.0173694, 0.0174337, 0.017483, 0.0175158, 0.017515", \
            "0.0172037, 0.0173158, 0.0174277, 0.0175089, 0.0175736, 0.0176225, 0.0176557, 0.0176567", \
            "0.0174097, 0.0175197, 0.0176309, 0.0177125, 0.0177777, 0.0178269, 0.0178604, 0.0178621", \
            "0.0179083, 0.0180171, 0.0181278, 0.0182097, 0.0182755, 0.0183257, 0.0183598, 0.0183629", \
            "0.0184902, 0.0185891, 0.0186991, 0.0187812, 0.0188474, 0.0188977, 0.0189323, 0.0189382", \
            "0.0197728, 0.0198705, 0.0199788, 0.020061, 0.0201281, 0.0201798, 0.0202154, 0.0202242", \
            "0.0211554, 0.0212471, 0.0213549, 0.0214374, 0.021505, 0.0215566, 0.0215943, 0.0216058", \
            "0.0240749, 0.0241572, 0.0242628, 0.0243455, 0.0244145, 0.0244673, 0.0245064, 0.0245238", \
            "0.027108, 0.027185, 0.0272895, 0.027372, 0.0274423, 0.027497, 0.0275371, 0.0275582", \
            "0.0333439, 0.0334123, 0.0335139, 0.0335966, 0.0336679, 0.0337243, 0.0337666, 0.0337937", \
            "0.0396906, 0.0397481, 0.0398465, 0.0399286, 0.0400007, 0.0400573, 0.0401011, 0.0401306" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0179074, 0.0181107, 0.0182258, 0.0183002, 0.0183548, 0.0183971, 0.0184289, 0.0184538", \
            "0.0177299, 0.0179326, 0.0180476, 0.0181222, 0.0181767, 0.0182183, 0.01825, 0.0182751", \
            "0.0178346, 0.0180359, 0.0181513, 0.0182247, 0.0182799, 0.0183221, 0.018354, 0.018379", \
            "0.0180406, 0.0182441, 0.0183596, 0.018433, 0.0184883, 0.0185304, 0.0185623, 0.0185882", \
            "0.0182826, 0.0184842, 0.0185988, 0.0186725, 0.018728, 0.0187698, 0.0188019, 0.0188268", \
            "0.0188399, 0.0190417, 0.0191562, 0.0192298, 0.0192855, 0.0193273, 0.0193594, 0.0193844", \
            "0.0194506, 0.0196512, 0.0197655, 0.0198391, 0.0198947, 0.0199366, 0.0199686, 0.0199937", \
            "0.0207531, 0.020955, 0.021069, 0.0211424, 0.0211979, 0.0212396, 0.0212717, 0.0212966", \
            "0.0221212, 0.0223236, 0.0224373, 0.0225104, 0.0225658, 0.0226075, 0.0226393, 0.0226643", \
            "0.0249618, 0.0251637, 0.0252768, 0.0253496, 0.0254046, 0.0254459, 0.0254775, 0.0255023", \
            "0.027879, 0.0280803, 0.0281931, 0.0282655, 0.0283202, 0.0283613, 0.0283926, 0.028417", \
            "0.0338252, 0.0340251, 0.0341373, 0.0342094, 0.0342635, 0.034304, 0.0343347, 0.0343586", \
            "0.0398447, 0.0400434, 0.0401552, 0.0402269, 0.0402807, 0.0403206, 0.0403508, 0.040374" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0245207, 0.0246104, 0.0247147, 0.0248343, 0.0249181, 0.0249884, 0.0250504, 0.0251056, 0.0251566", \
            "0.024392, 0.0244766, 0.0245784, 0.0247002, 0.0247847, 0.0248565, 0.0249198, 0.0249759, 0.0250274", \
            "0.0243155, 0.0243893, 0.0244875, 0.0246083, 0.0246968, 0.0247717, 0.024837, 0.024895, 0.0249476", \
            "0.0242694, 0.0243323, 0.0244254, 0.0245462, 0.0246372, 0.0247166, 0.0247854, 0.0248457, 0.0248998", \
            "0.0242571, 0.0243022, 0.02439, 0.02451, 0.0246038, 0.024687, 0.0247594, 0.0248224, 0.0248786", \
            "0.0243184, 0.0243235, 0.0243965, 0.0245108, 0.0246068, 0.0246958, 0.0247746, 0.0248427, 0.024903", \
            "0.0244601, 0.0244169, 0.0244712, 0.0245732, 0.024667, 0.0247581, 0.0248409, 0.0249126, 0.024975", \
            "0.0248316, 0.024685, 0.0247023, 0.024775, 0.0248582, 0.0249477, 0.0250331, 0.025109, 0.0251751", \
            "0.025046, 0.0248537, 0.0248534, 0.0249109, 0.0249872, 0.025074, 0.0251593, 0.0252362, 0.0253035", \
            "0.0252896, 0.0250525, 0.025035, 0.0250781, 0.0251471, 0.0252304, 0.025315, 0.0253924, 0.0254605", \
            "0.025848, 0.0255267, 0.0254767, 0.0254904, 0.0255434, 0.0256179, 0.0256991, 0.0257761, 0.025845", \
            "0.0264633, 0.0260651, 0.0259849, 0.0259708, 0.0260075, 0.0260717, 0.026148, 0.0262233, 0.0262918", \
            "0.0271164, 0.026647, 0.026538, 0.0264971, 0.0265176, 0.0265709, 0.0266411, 0.0267137, 0.0267812", \
            "0.0161657, 0.0156235, 0.0271213, 0.0270547, 0.0270591, 0.0271013, 0.0271648, 0.0272341, 0.0273002", \
            "0.0168319, 0.0161691, 0.0283448, 0.0282299, 0.0282033, 0.0282229, 0.0282721, 0.0283337, 0.028396", \
            "0.0174988, 0.0167283, 0.0164895, 0.0294549, 0.0293986, 0.0293957, 0.0294301, 0.0294832, 0.0295411", \
            "0.01816, 0.0172923, 0.0170103, 0.0168002, 0.0167061, 0.0166685, 0.0166716, 0.0166966, 0.0307162", \
            "0.018813, 0.0178564, 0.0175343, 0.0172846, 0.0171633, 0.0171042, 0.017092, 0.017108, 0.0171344", \
            "0.0200905, 0.0189755, 0.018581, 0.0182588, 0.0180864, 0.0179855, 0.0179429, 0.0179401, 0.0179572", \
            "0.0213304, 0.0200769, 0.0196184, 0.0192312, 0.0190119, 0.0188715, 0.0187996, 0.0187785, 0.0187869", \
            "0.0225362, 0.0211588, 0.0206433, 0.0201965, 0.0199332, 0.0197548, 0.0196532, 0.0196123, 0.0196096", \
            "0.0237113, 0.0222218, 0.0216544, 0.0211527, 0.0208478, 0.0206324, 0.020501, 0.0204391, 0.0204235" );
        }
      }
    }
  }
}
