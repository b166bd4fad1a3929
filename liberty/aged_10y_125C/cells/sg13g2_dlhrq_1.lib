library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner aged_10y_125C at commit 6f2d3e6, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
    cell_leakage_power : 8031.49;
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
      value : 9133.78;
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
      value : 7198.93;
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
      capacitance : 0.00275332;
      rise_capacitance : 0.00274915;
      fall_capacitance : 0.00275749;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00131833, 0.00122566, 0.00141179, 0.00195434, 0.00325402, 0.00612152, 0.0121793" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00494683, 0.00488025, 0.00505793, 0.00558074, 0.00684966, 0.00967929, 0.0156965" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.105281, 0.0905125, 0.126844, 0.1972", \
            "0.200369, 0.1688, 0.178819, 0.208856", \
            "0.258369, 0.2158, 0.212419, 0.223837", \
            "0.314269, 0.262294, 0.247513, 0.244231" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0594875, -0.0639, -0.144894, -0.236381", \
            "0.162275, 0.0356875, -0.0493063, -0.146", \
            "0.232469, 0.101288, 0.0125875, -0.0880063", \
            "0.307763, 0.171781, 0.0792875, -0.0252062" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.098675, -0.0591063, -0.0277188, 0.018175", \
            "-0.195269, -0.150894, -0.120506, -0.0751125", \
            "-0.253769, -0.202894, -0.1715, -0.126513", \
            "-0.309869, -0.252294, -0.2182, -0.172912" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0493813, 0.0706, 0.153294, 0.250287", \
            "-0.155375, -0.0307875, 0.0548, 0.1536", \
            "-0.226369, -0.0969813, -0.00809375, 0.0936", \
            "-0.302069, -0.167781, -0.0754875, 0.0295125" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00317428;
      rise_capacitance : 0.00316935;
      fall_capacitance : 0.00317921;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00584299, 0.00565376, 0.00585364, 0.00650252, 0.00812186, 0.0117486, 0.0194608" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00954507, 0.00942042, 0.00966339, 0.010332, 0.0119513, 0.0155562, 0.0232376" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0834813, 0.216381, 0.284075, 0.316369" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00339237;
      rise_capacitance : 0.00340786;
      fall_capacitance : 0.00337689;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00202343, -0.00204156, -0.00204396, -0.00204569, -0.00204648, -0.00204689, -0.00204694" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00212856, 0.00207536, 0.00206675, 0.00206019, 0.00205464, 0.00204933, 0.00204337" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0106125, -0.114187, -0.184875, -0.265863", \
            "0.051775, -0.0654062, -0.154, -0.259594", \
            "0.0926687, -0.0250125, -0.115806, -0.2256", \
            "0.140769, 0.0239812, -0.0678125, -0.179106" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0243125, 0.143294, 0.234894, 0.348087", \
            "-0.034375, 0.0884063, 0.183406, 0.2989", \
            "-0.075675, 0.0460125, 0.141306, 0.2576", \
            "-0.121369, -0.00128125, 0.0939063, 0.210006" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0808062, 0.252088, 0.350675, 0.458469" );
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
          values ( "0.194698, 0.238271, 0.274182, 0.322755, 0.402345, 0.53522, 0.756431, 1.12495", \
            "0.209985, 0.253561, 0.289493, 0.338063, 0.417647, 0.550523, 0.771717, 1.14022", \
            "0.223002, 0.266574, 0.302511, 0.351079, 0.430664, 0.563534, 0.784738, 1.15325", \
            "0.24191, 0.285489, 0.321418, 0.369987, 0.449566, 0.582427, 0.803635, 1.17218", \
            "0.267996, 0.311578, 0.3475, 0.396066, 0.475658, 0.608525, 0.829784, 1.19826", \
            "0.303133, 0.34671, 0.382626, 0.431194, 0.510785, 0.643653, 0.864858, 1.23336", \
            "0.348885, 0.392499, 0.42842, 0.476996, 0.556585, 0.68947, 0.910699, 1.27921", \
            "0.405383, 0.449099, 0.485041, 0.533623, 0.613235, 0.746124, 0.967334, 1.3359" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0241156, 0.0696414, 0.117595, 0.186155, 0.300966, 0.494057, 0.815934, 1.35246", \
            "0.0239786, 0.0695731, 0.117556, 0.186158, 0.300906, 0.494029, 0.815912, 1.35256", \
            "0.0240153, 0.069587, 0.117559, 0.186188, 0.300894, 0.493979, 0.815996, 1.35271", \
            "0.0240279, 0.069561, 0.117561, 0.186192, 0.300936, 0.493984, 0.815994, 1.35257", \
            "0.0240282, 0.0696193, 0.117598, 0.186164, 0.300949, 0.493917, 0.816028, 1.35246", \
            "0.0241893, 0.0696601, 0.117619, 0.186242, 0.301028, 0.494113, 0.815823, 1.35278", \
            "0.0241831, 0.0696946, 0.117632, 0.186192, 0.30099, 0.493996, 0.816016, 1.35271", \
            "0.02458, 0.0698566, 0.117727, 0.186226, 0.301002, 0.493985, 0.815683, 1.35278" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171272, 0.206841, 0.235645, 0.274494, 0.338222, 0.444692, 0.621996, 0.917393", \
            "0.186862, 0.22247, 0.251254, 0.290111, 0.353843, 0.4603, 0.637601, 0.932994", \
            "0.200702, 0.236303, 0.265087, 0.303948, 0.367678, 0.474143, 0.651434, 0.946849", \
            "0.221229, 0.256797, 0.285598, 0.324447, 0.388179, 0.494644, 0.67194, 0.967331", \
            "0.249856, 0.285474, 0.314273, 0.353122, 0.416857, 0.523314, 0.700614, 0.996009", \
            "0.289917, 0.32554, 0.354346, 0.393195, 0.456939, 0.563396, 0.740705, 1.0361", \
            "0.345193, 0.380868, 0.409675, 0.448543, 0.512291, 0.618753, 0.796062, 1.09149", \
            "0.420115, 0.455912, 0.484767, 0.523653, 0.587395, 0.693887, 0.871188, 1.16659" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0187563, 0.0533879, 0.0895404, 0.141357, 0.228191, 0.374304, 0.617912, 1.02438", \
            "0.018921, 0.0533535, 0.0895386, 0.141345, 0.228218, 0.374286, 0.618098, 1.02417", \
            "0.0188932, 0.0533731, 0.089546, 0.141352, 0.228202, 0.374322, 0.617917, 1.02433", \
            "0.0187659, 0.0533807, 0.0895144, 0.14136, 0.228225, 0.374274, 0.618042, 1.0242", \
            "0.0189578, 0.0534031, 0.0895203, 0.141387, 0.228235, 0.374299, 0.617967, 1.02424", \
            "0.0189226, 0.0534217, 0.0895415, 0.14135, 0.228132, 0.374331, 0.618097, 1.02437", \
            "0.0190944, 0.0534731, 0.0895902, 0.14137, 0.228231, 0.374352, 0.617878, 1.02433", \
            "0.0192335, 0.0536735, 0.0896903, 0.141399, 0.22814, 0.374301, 0.618021, 1.02483" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171419, 0.215453, 0.2514, 0.299961, 0.37956, 0.512418, 0.733654, 1.10219", \
            "0.186412, 0.230449, 0.2664, 0.314961, 0.394541, 0.527415, 0.748629, 1.11711", \
            "0.19946, 0.243497, 0.27946, 0.328016, 0.407597, 0.540485, 0.761607, 1.13012", \
            "0.219369, 0.263405, 0.299367, 0.347921, 0.4275, 0.560371, 0.781583, 1.1501", \
            "0.246983, 0.291008, 0.326964, 0.375535, 0.455133, 0.588013, 0.809223, 1.17774", \
            "0.266993, 0.31104, 0.346981, 0.39555, 0.475152, 0.608036, 0.829227, 1.19776", \
            "0.282723, 0.326779, 0.362725, 0.411297, 0.490895, 0.62376, 0.845006, 1.21354", \
            "0.306292, 0.350401, 0.386351, 0.434929, 0.514534, 0.647408, 0.86866, 1.23722", \
            "0.323238, 0.367425, 0.403387, 0.451975, 0.531589, 0.664493, 0.885695, 1.25424", \
            "0.345585, 0.389935, 0.425928, 0.474528, 0.554141, 0.687096, 0.908271, 1.27686", \
            "0.358623, 0.403134, 0.439156, 0.487781, 0.567424, 0.700358, 0.921602, 1.29015" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0245763, 0.069838, 0.117637, 0.186151, 0.300978, 0.493979, 0.815963, 1.35281", \
            "0.0244216, 0.0697961, 0.117634, 0.18617, 0.300958, 0.493916, 0.815987, 1.3526", \
            "0.0244269, 0.0697837, 0.117627, 0.186132, 0.30098, 0.494028, 0.815774, 1.35276", \
            "0.0244414, 0.0697901, 0.117633, 0.186167, 0.300949, 0.493973, 0.815796, 1.35266", \
            "0.0246197, 0.0698755, 0.117666, 0.186166, 0.300969, 0.493979, 0.815981, 1.35259", \
            "0.024704, 0.0698976, 0.117712, 0.186217, 0.301026, 0.493984, 0.816012, 1.35256", \
            "0.0247815, 0.0699313, 0.117703, 0.186261, 0.301014, 0.493952, 0.815886, 1.35282", \
            "0.0249874, 0.0700279, 0.117778, 0.186177, 0.300974, 0.49375, 0.816033, 1.3525", \
            "0.0251503, 0.070107, 0.117817, 0.186244, 0.301008, 0.493965, 0.816085, 1.35259", \
            "0.0256456, 0.0703476, 0.117932, 0.186281, 0.300991, 0.494046, 0.815871, 1.35224", \
            "0.0259573, 0.0705542, 0.118079, 0.186421, 0.301043, 0.494257, 0.815926, 1.35279" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171919, 0.207895, 0.236701, 0.275561, 0.339283, 0.445737, 0.623039, 0.918445", \
            "0.187719, 0.2237, 0.252517, 0.291364, 0.355101, 0.461558, 0.638852, 0.93425", \
            "0.201563, 0.237524, 0.26634, 0.305194, 0.368922, 0.47539, 0.652681, 0.948105", \
            "0.221526, 0.257488, 0.286301, 0.325154, 0.388892, 0.495354, 0.672615, 0.968117", \
            "0.248129, 0.284099, 0.312913, 0.351765, 0.415521, 0.521975, 0.699239, 0.994644", \
            "0.280286, 0.316269, 0.345085, 0.383928, 0.447663, 0.554124, 0.731429, 1.02682", \
            "0.313855, 0.349846, 0.378652, 0.417512, 0.481237, 0.587694, 0.76498, 1.06033", \
            "0.339367, 0.375377, 0.404185, 0.443041, 0.506772, 0.613233, 0.790527, 1.08593" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0192477, 0.0535724, 0.0896077, 0.14138, 0.228191, 0.374242, 0.617996, 1.02441", \
            "0.0193207, 0.053571, 0.0895707, 0.141376, 0.228207, 0.374293, 0.61803, 1.0244", \
            "0.019251, 0.0535678, 0.0895996, 0.141369, 0.228254, 0.374281, 0.61787, 1.02443", \
            "0.0192496, 0.0535699, 0.0896006, 0.141339, 0.228247, 0.374358, 0.618074, 1.02427", \
            "0.0192702, 0.0535212, 0.0896143, 0.14134, 0.228277, 0.3743, 0.618053, 1.02415", \
            "0.0193264, 0.0535669, 0.0895645, 0.141382, 0.228188, 0.374346, 0.6181, 1.02432", \
            "0.0193555, 0.0535623, 0.0896082, 0.141371, 0.228193, 0.374364, 0.618322, 1.02423", \
            "0.0194911, 0.0535593, 0.0896023, 0.141364, 0.228194, 0.374176, 0.618284, 1.02449" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0652197, 0.085484, 0.101918, 0.13236, 0.152873, 0.162936, 0.172886, 0.205227, 0.23711, 0.343379, 0.520498, 0.815775", \
            "0.0806718, 0.100869, 0.117316, 0.147811, 0.168339, 0.178406, 0.18836, 0.220704, 0.252599, 0.358887, 0.536026, 0.831329", \
            "0.0960945, 0.116215, 0.132681, 0.163208, 0.183738, 0.193802, 0.203755, 0.236106, 0.268007, 0.374325, 0.551483, 0.84679", \
            "0.109588, 0.130243, 0.146763, 0.177308, 0.197817, 0.20787, 0.217812, 0.250144, 0.282041, 0.388378, 0.565553, 0.860882", \
            "0.12087, 0.142472, 0.159299, 0.189885, 0.210351, 0.220386, 0.230312, 0.262609, 0.294498, 0.400838, 0.578013, 0.873328", \
            "0.13077, 0.153161, 0.170349, 0.201227, 0.221651, 0.231662, 0.241568, 0.273821, 0.305696, 0.412021, 0.589196, 0.884522", \
            "0.13953, 0.16276, 0.180253, 0.211456, 0.231926, 0.24191, 0.251794, 0.283994, 0.315845, 0.422146, 0.599316, 0.894613", \
            "0.147483, 0.171507, 0.189307, 0.220737, 0.241288, 0.251303, 0.261183, 0.29333, 0.325148, 0.431428, 0.608587, 0.903903", \
            "0.154763, 0.179569, 0.197672, 0.229331, 0.249894, 0.259911, 0.269809, 0.301976, 0.333776, 0.44002, 0.617163, 0.912478", \
            "0.167631, 0.194116, 0.212834, 0.244949, 0.265524, 0.275522, 0.285395, 0.317568, 0.349422, 0.455593, 0.63271, 0.928001", \
            "0.179287, 0.207032, 0.22634, 0.258906, 0.279493, 0.28947, 0.299324, 0.331422, 0.363239, 0.469485, 0.646553, 0.941827", \
            "0.189813, 0.218716, 0.238596, 0.271596, 0.292187, 0.302139, 0.311967, 0.34401, 0.375781, 0.482079, 0.659111, 0.954362", \
            "0.199453, 0.229394, 0.249848, 0.283272, 0.303858, 0.313789, 0.323593, 0.355571, 0.387302, 0.493535, 0.67063, 0.965854", \
            "0.216613, 0.248462, 0.269988, 0.304226, 0.324785, 0.334668, 0.344425, 0.37628, 0.407944, 0.514048, 0.691247, 0.986421", \
            "0.231724, 0.265232, 0.287764, 0.322726, 0.343248, 0.353084, 0.362799, 0.39455, 0.426141, 0.532126, 0.709255, 1.00453", \
            "0.245295, 0.280283, 0.303739, 0.339358, 0.35983, 0.369626, 0.379301, 0.410948, 0.442474, 0.548355, 0.725388, 1.02075", \
            "0.257663, 0.293978, 0.318309, 0.354502, 0.374925, 0.384681, 0.394318, 0.425869, 0.457329, 0.5631, 0.740091, 1.03336", \
            "0.279685, 0.318275, 0.344174, 0.381348, 0.401653, 0.411329, 0.42089, 0.452267, 0.483628, 0.588042, 0.766152, 1.06214", \
            "0.29893, 0.339502, 0.366766, 0.404691, 0.424878, 0.434487, 0.443988, 0.472778, 0.505558, 0.613749, 0.792291, 1.08842", \
            "0.316151, 0.358427, 0.386878, 0.425414, 0.445464, 0.455022, 0.464466, 0.495351, 0.528423, 0.637277, 0.81644, 1.11289", \
            "0.331745, 0.375538, 0.405083, 0.444082, 0.464022, 0.470846, 0.481669, 0.516098, 0.549489, 0.659037, 0.838954, 1.13589" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181349, 0.037266, 0.0558398, 0.0934021, 0.119066, 0.13182, 0.144632, 0.187055, 0.229679, 0.373657, 0.616536, 1.0223", \
            "0.0182831, 0.0372909, 0.0559647, 0.0934185, 0.119032, 0.131806, 0.144574, 0.187014, 0.229634, 0.373628, 0.616563, 1.02274", \
            "0.0184648, 0.0375634, 0.0559806, 0.0933715, 0.118976, 0.131709, 0.144517, 0.18695, 0.22956, 0.373627, 0.616591, 1.02255", \
            "0.0201008, 0.0384278, 0.0564839, 0.0934575, 0.11894, 0.13169, 0.14446, 0.186856, 0.229464, 0.373545, 0.616544, 1.02273", \
            "0.0220503, 0.039989, 0.0576068, 0.0938196, 0.11905, 0.131722, 0.144456, 0.186764, 0.229411, 0.373521, 0.616556, 1.02284", \
            "0.0236797, 0.0417569, 0.0589606, 0.0945484, 0.11952, 0.132071, 0.144658, 0.186757, 0.229301, 0.373487, 0.616551, 1.02271", \
            "0.025194, 0.0432316, 0.0603262, 0.0953564, 0.120056, 0.132522, 0.145082, 0.186993, 0.229349, 0.373439, 0.616545, 1.02256", \
            "0.0265473, 0.0446737, 0.0615996, 0.0962079, 0.12063, 0.133028, 0.145488, 0.187219, 0.229495, 0.373388, 0.616554, 1.02272", \
            "0.027799, 0.0460859, 0.0628129, 0.097004, 0.121221, 0.133515, 0.145891, 0.18747, 0.229648, 0.373457, 0.616531, 1.02251", \
            "0.0320058, 0.048927, 0.0652574, 0.0983998, 0.122254, 0.134441, 0.1467, 0.187939, 0.22993, 0.373614, 0.616539, 1.0225", \
            "0.0345547, 0.0516554, 0.0675289, 0.0998117, 0.123232, 0.135212, 0.147335, 0.188313, 0.230158, 0.373754, 0.616676, 1.02281", \
            "0.0368244, 0.0541241, 0.0698531, 0.101157, 0.124137, 0.135931, 0.147965, 0.188623, 0.230345, 0.373859, 0.616754, 1.02276", \
            "0.0389332, 0.0565324, 0.0720444, 0.102464, 0.124988, 0.136651, 0.148529, 0.188865, 0.230454, 0.37394, 0.616879, 1.02288", \
            "0.0428504, 0.0610905, 0.0761496, 0.104906, 0.126661, 0.137993, 0.149563, 0.189265, 0.230588, 0.374026, 0.617038, 1.02304", \
            "0.0464031, 0.0651572, 0.0799246, 0.107217, 0.128183, 0.139175, 0.15054, 0.189656, 0.230689, 0.374073, 0.617172, 1.0231", \
            "0.0497117, 0.069034, 0.0834905, 0.10928, 0.129597, 0.140327, 0.151442, 0.189973, 0.230805, 0.374084, 0.617264, 1.02329", \
            "0.0527501, 0.0726186, 0.0867827, 0.111261, 0.130875, 0.141357, 0.15221, 0.190314, 0.230898, 0.374076, 0.617325, 1.02696", \
            "0.0582969, 0.0791307, 0.0926396, 0.114805, 0.133174, 0.143164, 0.15364, 0.190785, 0.231047, 0.382074, 0.623519, 1.02811", \
            "0.0633878, 0.0850166, 0.0978882, 0.117913, 0.135217, 0.14475, 0.1548, 0.203174, 0.243661, 0.384711, 0.625357, 1.02934", \
            "0.0680195, 0.0903682, 0.102591, 0.120662, 0.13697, 0.146139, 0.15588, 0.207299, 0.2474, 0.387679, 0.627643, 1.03076", \
            "0.0723445, 0.0953282, 0.106857, 0.123134, 0.138571, 0.162966, 0.173852, 0.211517, 0.251213, 0.390841, 0.630319, 1.03272" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "GATE&D";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0853885, 0.109465, 0.128836, 0.164714, 0.213214, 0.292747, 0.425554, 0.646723, 1.01524", \
            "0.0916603, 0.115708, 0.135068, 0.170941, 0.219448, 0.29899, 0.43183, 0.653043, 1.02151", \
            "0.0973206, 0.121315, 0.140668, 0.176536, 0.225051, 0.304609, 0.437456, 0.658658, 1.02718", \
            "0.108446, 0.132314, 0.151627, 0.187487, 0.236033, 0.315626, 0.448468, 0.669628, 1.03826", \
            "0.118779, 0.142819, 0.16213, 0.198012, 0.246567, 0.326175, 0.459057, 0.680305, 1.04876", \
            "0.127716, 0.152466, 0.171947, 0.207837, 0.256401, 0.336024, 0.468926, 0.690161, 1.05872", \
            "0.143113, 0.16894, 0.188907, 0.225284, 0.273884, 0.353492, 0.486393, 0.707667, 1.07617", \
            "0.15616, 0.183064, 0.203413, 0.239988, 0.28895, 0.368573, 0.501472, 0.722739, 1.09129", \
            "0.167596, 0.195598, 0.216348, 0.253169, 0.302159, 0.382072, 0.514935, 0.736163, 1.10468", \
            "0.177886, 0.206975, 0.228129, 0.265238, 0.314266, 0.394256, 0.527231, 0.748429, 1.11693", \
            "0.187303, 0.217409, 0.239025, 0.276455, 0.325563, 0.405519, 0.538676, 0.759879, 1.12848", \
            "0.196026, 0.227132, 0.249209, 0.286985, 0.336196, 0.41615, 0.549446, 0.770638, 1.13912", \
            "0.211838, 0.244812, 0.26784, 0.30637, 0.355904, 0.435908, 0.569159, 0.790571, 1.15907", \
            "0.225975, 0.260684, 0.284646, 0.324021, 0.373941, 0.454122, 0.58737, 0.809046, 1.17744", \
            "0.238836, 0.275086, 0.299962, 0.340233, 0.390582, 0.471074, 0.604399, 0.825999, 1.19463", \
            "0.250609, 0.288266, 0.314065, 0.355249, 0.406134, 0.486954, 0.620445, 0.842036, 1.21079", \
            "0.271651, 0.311862, 0.339381, 0.382407, 0.434367, 0.51602, 0.650172, 0.871968, 1.24094", \
            "0.290159, 0.332564, 0.361625, 0.406544, 0.459678, 0.542208, 0.677244, 0.8996, 1.26855", \
            "0.306681, 0.351013, 0.381572, 0.428345, 0.482703, 0.566216, 0.702233, 0.925455, 1.29464", \
            "0.321715, 0.36781, 0.399705, 0.448272, 0.503908, 0.588392, 0.725448, 0.949732, 1.3194" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0232157, 0.0459573, 0.0691638, 0.117348, 0.186114, 0.300969, 0.494075, 0.815965, 1.35249", \
            "0.0232215, 0.0459546, 0.0691709, 0.117357, 0.186086, 0.30095, 0.494005, 0.815953, 1.3528", \
            "0.0232513, 0.0459888, 0.0692094, 0.117373, 0.18608, 0.300917, 0.493888, 0.815961, 1.35304", \
            "0.0232751, 0.0461021, 0.0692788, 0.117398, 0.186078, 0.30078, 0.494097, 0.81575, 1.35265", \
            "0.024129, 0.0463322, 0.069403, 0.117418, 0.186126, 0.300912, 0.493883, 0.815847, 1.35259", \
            "0.0254983, 0.0475124, 0.0701357, 0.117669, 0.186144, 0.301, 0.49377, 0.815951, 1.3527", \
            "0.0275475, 0.0495577, 0.0719036, 0.118829, 0.186732, 0.301051, 0.494002, 0.816159, 1.35259", \
            "0.029606, 0.0516027, 0.0735015, 0.120016, 0.187507, 0.301553, 0.494016, 0.815912, 1.35273", \
            "0.0318407, 0.0535315, 0.075069, 0.121024, 0.18822, 0.301987, 0.494298, 0.815925, 1.35233", \
            "0.0338726, 0.0556518, 0.0767479, 0.122075, 0.188962, 0.302394, 0.494645, 0.816087, 1.35265", \
            "0.0358496, 0.05765, 0.0784451, 0.123169, 0.189541, 0.302853, 0.494983, 0.816405, 1.3528", \
            "0.0375961, 0.0596685, 0.0801892, 0.124323, 0.190256, 0.303332, 0.495247, 0.816612, 1.35259", \
            "0.0410769, 0.0635338, 0.083764, 0.126874, 0.191868, 0.304186, 0.495738, 0.816939, 1.35299", \
            "0.0441402, 0.0673206, 0.0872492, 0.129613, 0.193661, 0.305226, 0.496522, 0.817434, 1.35322", \
            "0.0470335, 0.0708837, 0.0907424, 0.132411, 0.19567, 0.306463, 0.497192, 0.817638, 1.3535", \
            "0.0497397, 0.0742408, 0.0941117, 0.135252, 0.197888, 0.307977, 0.498032, 0.818275, 1.35378", \
            "0.054882, 0.0805855, 0.100727, 0.141027, 0.202496, 0.311495, 0.500426, 0.819792, 1.3546", \
            "0.0595138, 0.0864535, 0.106987, 0.146831, 0.207346, 0.315196, 0.503319, 0.821798, 1.3554", \
            "0.0637864, 0.0918247, 0.112954, 0.152533, 0.212234, 0.319346, 0.506754, 0.824172, 1.35728", \
            "0.0678808, 0.096943, 0.118608, 0.158193, 0.217233, 0.323568, 0.510403, 0.827161, 1.35914" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0155507, 0.0158161, 0.0159631, 0.0160556, 0.0161366, 0.0161011, 0.016225, 0.0162913", \
            "0.0153567, 0.015618, 0.0157468, 0.0158326, 0.0159061, 0.0159585, 0.0160187, 0.0160377", \
            "0.0153693, 0.0156301, 0.015761, 0.0158455, 0.0159176, 0.0159763, 0.0160235, 0.0159894", \
            "0.0155059, 0.0157636, 0.015893, 0.015987, 0.0160525, 0.0161129, 0.0161642, 0.0161687", \
            "0.0159895, 0.0162411, 0.0163688, 0.0164582, 0.0165283, 0.0165834, 0.0166275, 0.0166291", \
            "0.0171939, 0.0174517, 0.0175782, 0.0176666, 0.0177377, 0.0177949, 0.0178366, 0.0178511", \
            "0.0199514, 0.0201997, 0.0203252, 0.0204138, 0.0204858, 0.0205392, 0.020586, 0.0206126", \
            "0.025921, 0.0261507, 0.026272, 0.0263624, 0.0264336, 0.0264926, 0.0265343, 0.0265735" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0194672, 0.019842, 0.0199579, 0.0200289, 0.0200673, 0.0201176, 0.0201458, 0.0202019", \
            "0.019325, 0.0197008, 0.0198094, 0.0198855, 0.0199387, 0.0199821, 0.0200343, 0.0200452", \
            "0.0193333, 0.0197007, 0.0198204, 0.0198823, 0.0199363, 0.0199827, 0.0200168, 0.0200397", \
            "0.0194607, 0.0198298, 0.0199453, 0.0200156, 0.0200639, 0.0201084, 0.0201534, 0.0201961", \
            "0.0199173, 0.0202853, 0.020403, 0.0204719, 0.020524, 0.0205667, 0.0206053, 0.0206414", \
            "0.0211018, 0.0214625, 0.0215799, 0.0216471, 0.0217019, 0.021745, 0.0217821, 0.0218169", \
            "0.02383, 0.0241812, 0.0243008, 0.0243707, 0.0244225, 0.0244652, 0.0245029, 0.0245451", \
            "0.0297975, 0.0301274, 0.0302452, 0.0303173, 0.0303731, 0.0304187, 0.0304555, 0.0304938" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0175471, 0.0178188, 0.0179502, 0.0180254, 0.0181233, 0.0181613, 0.0181205, 0.0181702", \
            "0.0172719, 0.0175393, 0.0176678, 0.0177577, 0.017831, 0.017883, 0.0179199, 0.0179066", \
            "0.0172246, 0.0174845, 0.0176157, 0.0177019, 0.0177738, 0.017825, 0.0178695, 0.0178545", \
            "0.0173535, 0.0176093, 0.0177432, 0.0178309, 0.0178914, 0.0179512, 0.0179992, 0.0179426", \
            "0.0179401, 0.0181896, 0.018321, 0.0184129, 0.0184828, 0.0185399, 0.0185802, 0.0185865", \
            "0.0187004, 0.0189511, 0.0190782, 0.0191679, 0.0192395, 0.0192968, 0.0193386, 0.01935", \
            "0.0195468, 0.0197921, 0.0199173, 0.0200077, 0.0200804, 0.0201385, 0.0201838, 0.0201992", \
            "0.0213762, 0.0216091, 0.0217333, 0.0218251, 0.0218993, 0.0219591, 0.0220062, 0.0220305", \
            "0.0233079, 0.02353, 0.0236546, 0.0237466, 0.0238219, 0.0238837, 0.023932, 0.0239644", \
            "0.0273337, 0.0275353, 0.0276532, 0.0277466, 0.0278298, 0.0278929, 0.0279388, 0.0279806", \
            "0.0314676, 0.03165, 0.0317661, 0.0318585, 0.0319403, 0.0320102, 0.0320599, 0.0320998" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.018151, 0.0185264, 0.0186401, 0.0186957, 0.0187904, 0.0187979, 0.0188124, 0.0188837", \
            "0.0179561, 0.0183307, 0.0184427, 0.018514, 0.0185701, 0.0186142, 0.0186556, 0.0186758", \
            "0.0180004, 0.018368, 0.0184839, 0.0185542, 0.0186054, 0.0186512, 0.0186818, 0.0187284", \
            "0.0182452, 0.0186046, 0.0187222, 0.0187936, 0.0188432, 0.0188807, 0.0189142, 0.0189893", \
            "0.0189311, 0.0192961, 0.0194124, 0.0194805, 0.01953, 0.0195747, 0.0196129, 0.0196473", \
            "0.0205699, 0.020937, 0.0210512, 0.0211194, 0.0211702, 0.0212117, 0.0212487, 0.0212815", \
            "0.0241887, 0.0245495, 0.0246654, 0.0247322, 0.0247808, 0.0248223, 0.0248575, 0.0248901", \
            "0.0317657, 0.032132, 0.0322424, 0.0323073, 0.0323544, 0.0323942, 0.0324285, 0.0324572" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00977843, 0.0176488, 0.0177716, 0.0178634, 0.0178947, 0.0179055, 0.0179139, 0.0179341, 0.017948, 0.017981, 0.017982, 0.0180149", \
            "0.00964432, 0.0174071, 0.017527, 0.0176396, 0.0176779, 0.0176934, 0.0177008, 0.0177361, 0.017746, 0.0177617, 0.0177989, 0.017861", \
            "0.0096464, 0.0172659, 0.0173809, 0.0174971, 0.0175468, 0.0175652, 0.0175803, 0.0176177, 0.0176327, 0.0176713, 0.017718, 0.0177234", \
            "0.00973387, 0.0172079, 0.0173124, 0.0174387, 0.017488, 0.0175023, 0.017524, 0.0175615, 0.0175851, 0.0176332, 0.0176666, 0.0176899", \
            "0.00987534, 0.0172052, 0.0173065, 0.0174236, 0.0174789, 0.0174935, 0.0175285, 0.0175524, 0.0175811, 0.0176344, 0.0176672, 0.0176944", \
            "0.0100313, 0.0172484, 0.0173356, 0.0174498, 0.0174997, 0.017521, 0.0175407, 0.0175816, 0.0176124, 0.0176687, 0.0177081, 0.0177396", \
            "0.0102046, 0.0173288, 0.0174057, 0.0175146, 0.0175621, 0.0175875, 0.0176037, 0.0176474, 0.0176782, 0.0177399, 0.0177958, 0.0178276", \
            "0.0103933, 0.0174357, 0.0175048, 0.0176068, 0.0176571, 0.0176786, 0.0176946, 0.0177399, 0.0177738, 0.0178332, 0.0178785, 0.0179108", \
            "0.0105929, 0.0175635, 0.017624, 0.0177199, 0.0177682, 0.0177877, 0.0178052, 0.0178507, 0.0178834, 0.0179479, 0.017995, 0.0180299", \
            "0.0178871, 0.0178594, 0.0179024, 0.0179859, 0.0180306, 0.0180494, 0.0180663, 0.0181114, 0.0181443, 0.0182115, 0.0182631, 0.0182982", \
            "0.0182667, 0.0181944, 0.0182213, 0.0182914, 0.0183321, 0.0183496, 0.0183651, 0.0184086, 0.0184416, 0.0185089, 0.0185636, 0.0186023", \
            "0.0186661, 0.0185534, 0.0185649, 0.0186207, 0.0186571, 0.0186732, 0.018688, 0.0187305, 0.0187626, 0.018831, 0.0188864, 0.018927", \
            "0.0190828, 0.0189272, 0.0189236, 0.0189675, 0.0189998, 0.0190149, 0.0190292, 0.0190673, 0.0190982, 0.0191663, 0.0192227, 0.0192647", \
            "0.0199345, 0.0197026, 0.0196723, 0.0196887, 0.0197115, 0.0197227, 0.0197339, 0.0197683, 0.0197974, 0.0198622, 0.0199198, 0.0199642", \
            "0.0208012, 0.0204983, 0.0204397, 0.0204303, 0.0204445, 0.0204534, 0.0204623, 0.02049, 0.020514, 0.0205762, 0.020632, 0.0206764", \
            "0.0216733, 0.0213023, 0.0212176, 0.0211831, 0.0211873, 0.0211927, 0.0211976, 0.0212184, 0.0212412, 0.0212943, 0.0213505, 0.0213949", \
            "0.0225448, 0.0221082, 0.0219981, 0.0219411, 0.0219364, 0.0219379, 0.0219411, 0.0219558, 0.0219722, 0.0220233, 0.0220789, 0.0161342", \
            "0.0242827, 0.0237247, 0.0235665, 0.0234617, 0.0234397, 0.0234357, 0.0234331, 0.0234366, 0.0234459, 0.0178581, 0.01792, 0.017978", \
            "0.0259992, 0.0253305, 0.0251251, 0.0249757, 0.0249362, 0.0249245, 0.0249167, 0.0196893, 0.0196986, 0.0197408, 0.0197955, 0.0198523", \
            "0.0276935, 0.0269228, 0.0266724, 0.0264801, 0.0264232, 0.0264056, 0.0263921, 0.0216124, 0.0216139, 0.0216444, 0.021692, 0.0217451", \
            "0.0293653, 0.0285002, 0.028208, 0.0279731, 0.0278997, 0.0235859, 0.023575, 0.023555, 0.0235488, 0.0235661, 0.0236077, 0.0236587" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "GATE&D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00701865, 0.00722049, 0.00734274, 0.00746533, 0.00753763, 0.0075895, 0.00764322, 0.00762846, 0.00763182", \
            "0.00689525, 0.00709298, 0.00721445, 0.00733533, 0.00740606, 0.00745716, 0.00749641, 0.00750254, 0.00749448", \
            "0.00683133, 0.00702422, 0.00713627, 0.00725927, 0.00733901, 0.0073914, 0.00742974, 0.00745625, 0.0074039", \
            "0.00676815, 0.0069253, 0.00703455, 0.00716181, 0.00724272, 0.00730277, 0.00732388, 0.00739731, 0.00737973", \
            "0.00675553, 0.00689187, 0.00699365, 0.00711499, 0.0071999, 0.00726693, 0.00731512, 0.00734686, 0.00734021", \
            "0.00680823, 0.00690836, 0.00700223, 0.00712026, 0.0072078, 0.00727916, 0.00733377, 0.00736874, 0.00736558", \
            "0.00696194, 0.00702765, 0.00709947, 0.00720856, 0.00729773, 0.00737601, 0.0074378, 0.00748098, 0.00748282", \
            "0.00720082, 0.00722512, 0.00728654, 0.00738296, 0.00746957, 0.00754996, 0.00761806, 0.00766561, 0.0076757", \
            "0.00749752, 0.00748824, 0.0075349, 0.00762059, 0.00770265, 0.0077844, 0.00785528, 0.00790952, 0.00792227", \
            "0.00784073, 0.00779896, 0.00783248, 0.00790644, 0.00798383, 0.00806549, 0.00813787, 0.00819482, 0.00821626", \
            "0.00821732, 0.00814537, 0.00816695, 0.00822969, 0.00830196, 0.00838067, 0.00845542, 0.00851546, 0.00854126", \
            "0.00861975, 0.00852014, 0.00853051, 0.00858235, 0.00864809, 0.00872475, 0.00879968, 0.00886093, 0.00889171", \
            "0.00947735, 0.00932609, 0.00931618, 0.00934843, 0.00940293, 0.00947292, 0.00954641, 0.0096117, 0.00964957", \
            "0.0103823, 0.010182, 0.0101544, 0.0101695, 0.0102124, 0.0102752, 0.0103466, 0.0104139, 0.0104553", \
            "0.0113177, 0.0110718, 0.0110273, 0.0110254, 0.0110578, 0.0111129, 0.011181, 0.0112474, 0.0112927", \
            "0.0122729, 0.0119824, 0.0119223, 0.0119048, 0.0119273, 0.0119756, 0.0120378, 0.0121047, 0.0121544", \
            "0.0142257, 0.0138533, 0.0137627, 0.0137143, 0.0137168, 0.0137504, 0.0138053, 0.0138659, 0.0139212", \
            "0.0162139, 0.0157649, 0.0156463, 0.0155697, 0.015553, 0.0155715, 0.0156164, 0.0156729, 0.0157282", \
            "0.018229, 0.0177048, 0.0175589, 0.0174554, 0.0174204, 0.0174245, 0.0174589, 0.0175117, 0.0175635", \
            "0.0202597, 0.0196674, 0.0194946, 0.0193664, 0.0193124, 0.0193018, 0.0193263, 0.0193717, 0.0194228" );
        }
      }
    }
  }
}
