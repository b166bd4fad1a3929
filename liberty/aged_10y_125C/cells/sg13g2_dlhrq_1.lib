library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner aged_10y_125C at commit f75da34, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.105281, 0.0903875, 0.0855938, 0.084, 0.0905125, 0.107325, 0.126844, 0.1972", \
            "0.128369, 0.113388, 0.108287, 0.105894, 0.110206, 0.123525, 0.139738, 0.199575", \
            "0.145069, 0.130081, 0.124681, 0.121294, 0.1239, 0.134719, 0.148437, 0.200475", \
            "0.168569, 0.153381, 0.147388, 0.142794, 0.143094, 0.150613, 0.161225, 0.20355", \
            "0.200369, 0.184981, 0.178187, 0.171788, 0.1688, 0.172113, 0.178819, 0.208856", \
            "0.233469, 0.217781, 0.210081, 0.201887, 0.1956, 0.194806, 0.197719, 0.216644", \
            "0.258369, 0.242188, 0.233888, 0.224488, 0.2158, 0.212106, 0.212419, 0.223837", \
            "0.289969, 0.273181, 0.264087, 0.253388, 0.2419, 0.234606, 0.231913, 0.234638", \
            "0.314269, 0.296975, 0.287281, 0.275594, 0.262294, 0.2524, 0.247513, 0.244231" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0594875, 0.0114875, -0.0208063, -0.0639, -0.1091, -0.144894, -0.194287, -0.236381", \
            "0.082775, 0.0347813, 0.00268125, -0.0403125, -0.0858063, -0.1218, -0.1716, -0.214194", \
            "0.100775, 0.0525812, 0.0203813, -0.0229063, -0.0687063, -0.105006, -0.1553, -0.198494", \
            "0.126281, 0.0777813, 0.0452875, 0.0015875, -0.0448125, -0.0816063, -0.1326, -0.1764", \
            "0.162275, 0.113081, 0.0801875, 0.0356875, -0.0118062, -0.0493063, -0.1014, -0.146", \
            "0.201575, 0.151481, 0.117988, 0.0724875, 0.0238875, -0.0146063, -0.0678063, -0.1135", \
            "0.232469, 0.181675, 0.147581, 0.101288, 0.0517875, 0.0125875, -0.0416063, -0.0880063", \
            "0.273863, 0.222175, 0.187375, 0.139981, 0.0892813, 0.0490875, -0.00630625, -0.0536125", \
            "0.307763, 0.255475, 0.220075, 0.171781, 0.120088, 0.0792875, 0.0229875, -0.0252062" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.098675, -0.0840875, -0.0779938, -0.0707938, -0.0591063, -0.0277188, 0.018175", \
            "-0.122169, -0.107488, -0.101381, -0.0940938, -0.0825, -0.0512063, -0.00511875", \
            "-0.139263, -0.124481, -0.118081, -0.110488, -0.0988938, -0.0679063, -0.0218188", \
            "-0.163069, -0.148081, -0.141188, -0.133188, -0.121394, -0.0907063, -0.0449125", \
            "-0.195269, -0.180081, -0.172388, -0.163388, -0.150894, -0.120506, -0.0751125", \
            "-0.228769, -0.213081, -0.204588, -0.194388, -0.180794, -0.1501, -0.104919", \
            "-0.253769, -0.237681, -0.228681, -0.217488, -0.202894, -0.1715, -0.126513", \
            "-0.285569, -0.268775, -0.259088, -0.246887, -0.230794, -0.1981, -0.153113", \
            "-0.309869, -0.292481, -0.282287, -0.269388, -0.252294, -0.2182, -0.172912" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.0493813, -0.00309375, 0.0281062, 0.0706, 0.116494, 0.153294, 0.205188, 0.250287", \
            "-0.073675, -0.0271812, 0.0040125, 0.0465062, 0.0924063, 0.1294, 0.181294, 0.226494", \
            "-0.092375, -0.0454813, -0.0140875, 0.0286125, 0.0749063, 0.112006, 0.1641, 0.2093", \
            "-0.118575, -0.0711813, -0.0394875, 0.0037125, 0.0504063, 0.0878063, 0.1403, 0.1857", \
            "-0.155375, -0.107081, -0.0748813, -0.0307875, 0.0167125, 0.0548, 0.1078, 0.1536", \
            "-0.195175, -0.145975, -0.112987, -0.0678875, -0.0192938, 0.0194063, 0.0733063, 0.1198", \
            "-0.226369, -0.176275, -0.142781, -0.0969813, -0.0474875, -0.00809375, 0.0465125, 0.0936", \
            "-0.268063, -0.217075, -0.182781, -0.135881, -0.0852813, -0.0450875, 0.0106125, 0.0584125", \
            "-0.302069, -0.250569, -0.215575, -0.167781, -0.116381, -0.0754875, -0.0188938, 0.0295125" );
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0834813, 0.104281, 0.129688, 0.167781, 0.216381, 0.258775, 0.284075, 0.307269, 0.316369" );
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.0106125, -0.0337, -0.0519937, -0.0780875, -0.114187, -0.153381, -0.184875, -0.228469, -0.265863", \
            "0.0065875, -0.0170063, -0.0360063, -0.0633063, -0.1014, -0.143094, -0.176494, -0.223188, -0.263381", \
            "0.0185875, -0.00530625, -0.0250063, -0.0533, -0.0931063, -0.137, -0.172294, -0.221687, -0.264281", \
            "0.0331813, 0.00919375, -0.0110062, -0.0404062, -0.0822, -0.1289, -0.1668, -0.219794, -0.265394", \
            "0.051775, 0.0279875, 0.0075875, -0.0223125, -0.0654062, -0.114006, -0.154, -0.210494, -0.259594", \
            "0.0926687, 0.0691875, 0.0490875, 0.0188813, -0.0250125, -0.0747125, -0.115806, -0.174306, -0.2256", \
            "0.140769, 0.117775, 0.0980812, 0.0679813, 0.0239812, -0.0262125, -0.0678125, -0.127106, -0.179106" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0243125, 0.0692, 0.0995, 0.143294, 0.193294, 0.234894, 0.294894, 0.348087", \
            "0.00851875, 0.0536125, 0.0842125, 0.128213, 0.178306, 0.22, 0.2799, 0.3331", \
            "-0.001675, 0.0437125, 0.0746125, 0.119013, 0.1694, 0.2111, 0.271, 0.3241", \
            "-0.015375, 0.0301125, 0.0616125, 0.106813, 0.157906, 0.200006, 0.2603, 0.3135", \
            "-0.034375, 0.0108188, 0.0425125, 0.0884063, 0.140406, 0.183406, 0.2448, 0.2989", \
            "-0.075675, -0.0311875, 0.0002125, 0.0460125, 0.0981125, 0.141306, 0.203106, 0.2576", \
            "-0.100975, -0.0569812, -0.0257813, 0.0198125, 0.0719125, 0.115013, 0.176806, 0.2313", \
            "-0.121369, -0.0776875, -0.0466813, -0.00128125, 0.0507125, 0.0939063, 0.155606, 0.210006" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.0808062, 0.1184, 0.1506, 0.194694, 0.252088, 0.350675, 0.458469" );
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
          values ( "0.194701, 0.238273, 0.274183, 0.322759, 0.402352, 0.535224, 0.756436, 1.12496", \
            "0.209987, 0.253564, 0.289496, 0.338066, 0.417651, 0.550527, 0.771723, 1.14022", \
            "0.223004, 0.266577, 0.302513, 0.351088, 0.430667, 0.563538, 0.784743, 1.15326", \
            "0.241912, 0.285491, 0.321421, 0.36999, 0.449569, 0.582431, 0.80364, 1.17219", \
            "0.267998, 0.311581, 0.347503, 0.396068, 0.475661, 0.608529, 0.82979, 1.19827", \
            "0.303134, 0.346712, 0.382628, 0.431197, 0.510788, 0.643657, 0.864863, 1.23336", \
            "0.348886, 0.3925, 0.428422, 0.476996, 0.556588, 0.689473, 0.910703, 1.27922", \
            "0.405383, 0.449098, 0.485041, 0.533624, 0.613236, 0.746126, 0.967343, 1.33591" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0241155, 0.0696407, 0.117605, 0.186156, 0.300988, 0.49405, 0.815942, 1.35249", \
            "0.0239801, 0.0695733, 0.117557, 0.18616, 0.300908, 0.494025, 0.815918, 1.35256", \
            "0.0240152, 0.0695869, 0.117563, 0.186194, 0.300894, 0.49396, 0.815998, 1.35271", \
            "0.0240285, 0.0695606, 0.11756, 0.18622, 0.300944, 0.493946, 0.815997, 1.35257", \
            "0.0240281, 0.0696186, 0.117599, 0.186165, 0.300951, 0.493919, 0.816103, 1.35247", \
            "0.0241893, 0.06966, 0.11762, 0.186241, 0.301029, 0.494115, 0.815826, 1.35278", \
            "0.024183, 0.0696948, 0.117646, 0.186178, 0.300992, 0.493996, 0.81604, 1.35271", \
            "0.0245813, 0.0698565, 0.117728, 0.186222, 0.301004, 0.493988, 0.815689, 1.35277" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171266, 0.206835, 0.235638, 0.274488, 0.338216, 0.444686, 0.621992, 0.917387", \
            "0.186856, 0.222464, 0.251248, 0.290105, 0.353836, 0.460296, 0.637596, 0.932988", \
            "0.200696, 0.236297, 0.265081, 0.303942, 0.367672, 0.474137, 0.651428, 0.946845", \
            "0.221223, 0.256791, 0.285592, 0.324441, 0.388173, 0.494638, 0.671934, 0.967325", \
            "0.24985, 0.285468, 0.314267, 0.353116, 0.416851, 0.523308, 0.700608, 0.996003", \
            "0.289911, 0.325534, 0.35434, 0.39319, 0.456933, 0.563391, 0.740699, 1.03609", \
            "0.345188, 0.380862, 0.40967, 0.448537, 0.512286, 0.618747, 0.796056, 1.09149", \
            "0.42011, 0.455907, 0.484762, 0.523647, 0.58739, 0.693882, 0.871183, 1.16659" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0187564, 0.053388, 0.0895404, 0.141357, 0.228212, 0.374304, 0.617971, 1.02438", \
            "0.0189205, 0.0533541, 0.089538, 0.141345, 0.228206, 0.374276, 0.61815, 1.02418", \
            "0.0188933, 0.0533731, 0.0895461, 0.141352, 0.228209, 0.374324, 0.617909, 1.02424", \
            "0.0187662, 0.0533808, 0.0895146, 0.14136, 0.228222, 0.374274, 0.618025, 1.0242", \
            "0.0189577, 0.0534033, 0.0895204, 0.141387, 0.228235, 0.374298, 0.617967, 1.02424", \
            "0.0189229, 0.0534218, 0.089547, 0.14135, 0.228133, 0.374331, 0.618097, 1.02437", \
            "0.0190947, 0.0534734, 0.0895902, 0.141368, 0.228231, 0.374351, 0.617874, 1.02433", \
            "0.0192337, 0.0536738, 0.0896904, 0.141398, 0.228143, 0.374299, 0.618021, 1.02483" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171421, 0.215455, 0.251402, 0.299964, 0.379562, 0.51242, 0.733634, 1.10218", \
            "0.186414, 0.230451, 0.266401, 0.314963, 0.394544, 0.527416, 0.748622, 1.11715", \
            "0.199462, 0.243499, 0.279461, 0.328016, 0.407598, 0.540482, 0.761635, 1.13017", \
            "0.219371, 0.263407, 0.299368, 0.347922, 0.427501, 0.560372, 0.781591, 1.1501", \
            "0.246985, 0.29101, 0.326967, 0.375537, 0.455135, 0.588015, 0.809225, 1.17774", \
            "0.266995, 0.311042, 0.346983, 0.395549, 0.475154, 0.608038, 0.82923, 1.19776", \
            "0.282725, 0.326782, 0.362727, 0.411299, 0.490898, 0.623763, 0.845008, 1.21354", \
            "0.306294, 0.350403, 0.386354, 0.434932, 0.514537, 0.647409, 0.868662, 1.23722", \
            "0.323241, 0.367428, 0.40339, 0.451978, 0.531592, 0.664496, 0.8857, 1.25424", \
            "0.345589, 0.389939, 0.425932, 0.474532, 0.554144, 0.687098, 0.908271, 1.27686", \
            "0.358627, 0.403138, 0.43916, 0.487785, 0.567428, 0.70036, 0.921604, 1.29015" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0245763, 0.0698382, 0.117635, 0.18615, 0.300972, 0.493978, 0.815958, 1.35274", \
            "0.0244216, 0.069797, 0.117631, 0.186188, 0.300975, 0.493911, 0.81606, 1.35245", \
            "0.0244273, 0.0697865, 0.11763, 0.186159, 0.300982, 0.494041, 0.815832, 1.35288", \
            "0.0244414, 0.0697901, 0.117631, 0.186165, 0.30095, 0.493978, 0.815821, 1.35266", \
            "0.0246197, 0.0698766, 0.117666, 0.186166, 0.300968, 0.493942, 0.815983, 1.35259", \
            "0.024704, 0.0698973, 0.117702, 0.186217, 0.301026, 0.493984, 0.816011, 1.35256", \
            "0.0247816, 0.0699318, 0.117699, 0.186259, 0.301014, 0.493952, 0.815886, 1.35284", \
            "0.0249875, 0.0700284, 0.117777, 0.186178, 0.300974, 0.49373, 0.816032, 1.3525", \
            "0.0251501, 0.0701071, 0.117823, 0.186244, 0.301006, 0.493977, 0.816086, 1.35259", \
            "0.0256456, 0.0703505, 0.117928, 0.186283, 0.30099, 0.494046, 0.815878, 1.35224", \
            "0.0259573, 0.0705556, 0.11808, 0.186422, 0.30104, 0.494259, 0.815943, 1.35279" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171919, 0.207895, 0.236701, 0.275561, 0.339283, 0.445737, 0.623039, 0.918445", \
            "0.187719, 0.2237, 0.252517, 0.291363, 0.355101, 0.461558, 0.638852, 0.93425", \
            "0.201563, 0.237524, 0.26634, 0.305194, 0.368923, 0.475389, 0.652682, 0.948099", \
            "0.221526, 0.257488, 0.286301, 0.325153, 0.388893, 0.495354, 0.672611, 0.968124", \
            "0.248129, 0.284099, 0.312913, 0.351765, 0.415521, 0.521975, 0.699239, 0.994645", \
            "0.280286, 0.316269, 0.345085, 0.383928, 0.447664, 0.554128, 0.731434, 1.02682", \
            "0.313855, 0.349846, 0.378653, 0.417512, 0.481237, 0.587694, 0.76498, 1.06033", \
            "0.339367, 0.375377, 0.404185, 0.443041, 0.506766, 0.613233, 0.790527, 1.08592" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0192478, 0.0535732, 0.0896078, 0.14138, 0.22819, 0.374241, 0.617997, 1.02441", \
            "0.0193204, 0.0535717, 0.0895706, 0.141391, 0.228202, 0.374293, 0.61802, 1.0244", \
            "0.0192513, 0.0535666, 0.0895997, 0.141369, 0.22826, 0.374268, 0.617943, 1.02438", \
            "0.0192497, 0.0535694, 0.0896005, 0.141345, 0.228214, 0.374358, 0.618067, 1.02427", \
            "0.0192702, 0.0535212, 0.0896143, 0.14134, 0.228277, 0.3743, 0.618053, 1.02416", \
            "0.0193265, 0.0535667, 0.0895644, 0.141379, 0.228181, 0.37435, 0.618105, 1.02432", \
            "0.0193553, 0.0535623, 0.0896085, 0.141369, 0.228193, 0.374364, 0.618282, 1.02423", \
            "0.0194912, 0.0535593, 0.0896023, 0.141364, 0.228198, 0.37418, 0.618286, 1.02436" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0652195, 0.0854839, 0.101918, 0.13236, 0.152873, 0.162936, 0.172886, 0.205228, 0.23711, 0.343379, 0.520498, 0.815775", \
            "0.0806717, 0.100869, 0.117316, 0.147811, 0.168339, 0.178406, 0.18836, 0.220704, 0.252599, 0.358887, 0.536026, 0.831329", \
            "0.0960945, 0.116215, 0.132679, 0.163208, 0.183738, 0.193802, 0.203755, 0.236106, 0.268007, 0.374328, 0.551483, 0.846802", \
            "0.109588, 0.130243, 0.146763, 0.177308, 0.197817, 0.20787, 0.217812, 0.250143, 0.282041, 0.388378, 0.565553, 0.860882", \
            "0.12087, 0.142471, 0.159299, 0.189885, 0.210351, 0.220385, 0.230312, 0.262609, 0.294498, 0.400838, 0.578013, 0.873328", \
            "0.13077, 0.153161, 0.170349, 0.201227, 0.221651, 0.231662, 0.241567, 0.273822, 0.305696, 0.412021, 0.589196, 0.884528", \
            "0.13953, 0.162759, 0.180253, 0.211456, 0.231926, 0.24191, 0.251794, 0.283994, 0.315845, 0.422146, 0.599316, 0.894613", \
            "0.147483, 0.171507, 0.189307, 0.220737, 0.241288, 0.251303, 0.261183, 0.29333, 0.325148, 0.431428, 0.608587, 0.903903", \
            "0.154763, 0.179569, 0.197672, 0.229331, 0.249894, 0.259911, 0.269809, 0.301976, 0.333776, 0.44002, 0.617163, 0.912476", \
            "0.167631, 0.194116, 0.212834, 0.244949, 0.265524, 0.275522, 0.285395, 0.317568, 0.349422, 0.455593, 0.63271, 0.928001", \
            "0.179287, 0.207032, 0.226341, 0.258906, 0.279493, 0.28947, 0.299324, 0.331422, 0.363239, 0.469485, 0.646553, 0.941827", \
            "0.189813, 0.218716, 0.238595, 0.271596, 0.292187, 0.302139, 0.311967, 0.34401, 0.375781, 0.482079, 0.659111, 0.954362", \
            "0.199453, 0.229394, 0.249847, 0.283272, 0.303858, 0.313789, 0.323593, 0.355571, 0.387302, 0.493534, 0.67063, 0.965854", \
            "0.216613, 0.248462, 0.269988, 0.304226, 0.324785, 0.334668, 0.344424, 0.376284, 0.407944, 0.51404, 0.691244, 0.986421", \
            "0.231724, 0.265232, 0.287759, 0.322726, 0.343248, 0.353084, 0.362799, 0.39455, 0.426142, 0.532126, 0.709255, 1.00453", \
            "0.245295, 0.280283, 0.30374, 0.339358, 0.35983, 0.369626, 0.379301, 0.410948, 0.442474, 0.548353, 0.725391, 1.02075", \
            "0.257663, 0.293978, 0.318308, 0.354502, 0.374925, 0.384681, 0.394318, 0.425869, 0.457329, 0.563099, 0.740086, 1.03336", \
            "0.279685, 0.318275, 0.344174, 0.381348, 0.401652, 0.411329, 0.420891, 0.452267, 0.483628, 0.588042, 0.766152, 1.06214", \
            "0.29893, 0.339502, 0.366766, 0.404692, 0.424878, 0.434487, 0.443988, 0.472778, 0.505558, 0.613749, 0.792291, 1.08842", \
            "0.316151, 0.358427, 0.386878, 0.425413, 0.445464, 0.455022, 0.464466, 0.495351, 0.528422, 0.637277, 0.81644, 1.11289", \
            "0.331745, 0.375539, 0.405082, 0.444082, 0.464022, 0.470846, 0.481669, 0.516097, 0.549489, 0.659037, 0.838954, 1.13589" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181349, 0.0372658, 0.0558399, 0.0934021, 0.119066, 0.13182, 0.144632, 0.187055, 0.229679, 0.373657, 0.616536, 1.0223", \
            "0.018283, 0.037291, 0.0559647, 0.0934097, 0.119029, 0.131806, 0.144574, 0.187014, 0.229636, 0.373635, 0.616563, 1.02273", \
            "0.0184648, 0.0375635, 0.0559807, 0.0933621, 0.118976, 0.131709, 0.144514, 0.186923, 0.229559, 0.373623, 0.616597, 1.02266", \
            "0.0201008, 0.0384278, 0.0564839, 0.0934512, 0.11894, 0.13169, 0.144458, 0.186856, 0.229464, 0.373546, 0.616544, 1.02274", \
            "0.0220506, 0.0399891, 0.0576069, 0.0938196, 0.11905, 0.131722, 0.144448, 0.186759, 0.229403, 0.373521, 0.616556, 1.02284", \
            "0.0236796, 0.0417564, 0.0589606, 0.0945473, 0.119512, 0.13207, 0.144656, 0.186759, 0.229301, 0.373487, 0.616568, 1.02257", \
            "0.0251913, 0.0432314, 0.0603259, 0.0953564, 0.120056, 0.132521, 0.145076, 0.186993, 0.229349, 0.373447, 0.616548, 1.02256", \
            "0.0265474, 0.0446737, 0.0616015, 0.0962082, 0.12063, 0.133028, 0.145488, 0.187219, 0.229495, 0.373386, 0.616554, 1.02272", \
            "0.027799, 0.046087, 0.062813, 0.097004, 0.121221, 0.133515, 0.145891, 0.18747, 0.229648, 0.373457, 0.616531, 1.02251", \
            "0.0320058, 0.0489262, 0.0652589, 0.0983971, 0.122254, 0.134441, 0.1467, 0.187939, 0.22993, 0.373614, 0.616539, 1.0225", \
            "0.0345547, 0.0516549, 0.0675289, 0.0998116, 0.123232, 0.135212, 0.147335, 0.188316, 0.230158, 0.373754, 0.616676, 1.02281", \
            "0.0368244, 0.054124, 0.0698528, 0.101157, 0.124137, 0.135931, 0.147964, 0.188623, 0.230338, 0.373859, 0.616754, 1.02276", \
            "0.0389334, 0.0565323, 0.0720436, 0.102464, 0.124988, 0.136654, 0.148529, 0.188865, 0.230454, 0.373939, 0.616879, 1.02288", \
            "0.0428505, 0.0610923, 0.0761496, 0.104906, 0.126661, 0.137993, 0.149563, 0.189269, 0.230587, 0.374058, 0.617035, 1.02307", \
            "0.0464032, 0.0651574, 0.0799121, 0.107217, 0.128183, 0.139174, 0.15054, 0.189654, 0.230689, 0.374072, 0.617172, 1.0231", \
            "0.0497117, 0.0690338, 0.0834944, 0.10928, 0.129586, 0.140327, 0.151441, 0.189973, 0.230806, 0.374086, 0.617318, 1.02329", \
            "0.0527501, 0.0726203, 0.0867826, 0.11126, 0.130875, 0.141357, 0.152209, 0.190314, 0.230893, 0.374076, 0.61728, 1.02696", \
            "0.0582969, 0.0791307, 0.0926396, 0.114805, 0.133173, 0.143164, 0.15364, 0.190789, 0.231047, 0.382074, 0.623513, 1.02811", \
            "0.063388, 0.0850168, 0.0978882, 0.11791, 0.135217, 0.14475, 0.154795, 0.203174, 0.243662, 0.384712, 0.625358, 1.02933", \
            "0.0680195, 0.0903621, 0.102594, 0.12066, 0.13697, 0.146139, 0.15588, 0.2073, 0.2474, 0.387679, 0.627644, 1.03076", \
            "0.0723445, 0.0953287, 0.106856, 0.123136, 0.138571, 0.162965, 0.173852, 0.211517, 0.251213, 0.390841, 0.630318, 1.03272" );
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
          values ( "0.085388, 0.109465, 0.128836, 0.164714, 0.213215, 0.292749, 0.425555, 0.646728, 1.01524", \
            "0.0916602, 0.115708, 0.135068, 0.170942, 0.219449, 0.298992, 0.431832, 0.653052, 1.02151", \
            "0.0973207, 0.121315, 0.140668, 0.176537, 0.225052, 0.304611, 0.437458, 0.658662, 1.02719", \
            "0.108446, 0.132314, 0.151628, 0.187487, 0.236034, 0.315628, 0.44847, 0.669634, 1.03828", \
            "0.118779, 0.14282, 0.16213, 0.198013, 0.246568, 0.326184, 0.459059, 0.680308, 1.04876", \
            "0.127716, 0.152466, 0.171947, 0.207837, 0.256402, 0.336025, 0.468928, 0.690164, 1.05873", \
            "0.143113, 0.16894, 0.188907, 0.225284, 0.273885, 0.353493, 0.486394, 0.70767, 1.07617", \
            "0.15616, 0.183065, 0.203413, 0.239988, 0.28895, 0.368574, 0.501474, 0.722742, 1.0913", \
            "0.167596, 0.195598, 0.216347, 0.253169, 0.30216, 0.382073, 0.514936, 0.736166, 1.10469", \
            "0.177886, 0.206975, 0.228129, 0.265239, 0.314266, 0.394257, 0.527232, 0.748431, 1.11693", \
            "0.187303, 0.217409, 0.239025, 0.276455, 0.325564, 0.405519, 0.538677, 0.75988, 1.12848", \
            "0.196026, 0.227132, 0.249211, 0.286985, 0.336197, 0.416151, 0.549447, 0.77064, 1.13913", \
            "0.211838, 0.244812, 0.26784, 0.30637, 0.355904, 0.435908, 0.569161, 0.790573, 1.15907", \
            "0.225975, 0.260684, 0.284646, 0.324022, 0.373942, 0.454123, 0.587371, 0.809047, 1.17745", \
            "0.238837, 0.275087, 0.299962, 0.340234, 0.390582, 0.471074, 0.6044, 0.826001, 1.19463", \
            "0.250609, 0.288266, 0.314065, 0.355249, 0.406135, 0.486947, 0.620445, 0.842038, 1.21079", \
            "0.271651, 0.311862, 0.339381, 0.382407, 0.434368, 0.51602, 0.650173, 0.871969, 1.24094", \
            "0.290159, 0.332565, 0.361625, 0.406545, 0.459679, 0.542209, 0.677245, 0.899602, 1.26855", \
            "0.306681, 0.351013, 0.381573, 0.428346, 0.482704, 0.566217, 0.702234, 0.925457, 1.29464", \
            "0.321715, 0.36781, 0.399705, 0.448272, 0.503909, 0.588393, 0.72545, 0.949731, 1.3194" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0232166, 0.045956, 0.0691604, 0.117355, 0.186116, 0.300857, 0.494, 0.815956, 1.35247", \
            "0.0232218, 0.0459548, 0.0691707, 0.117357, 0.186088, 0.300927, 0.493993, 0.815954, 1.3528", \
            "0.0232514, 0.0459891, 0.0692099, 0.117374, 0.186081, 0.300918, 0.493892, 0.815964, 1.35305", \
            "0.0232752, 0.0460972, 0.0692792, 0.117401, 0.18608, 0.300781, 0.494124, 0.815751, 1.35269", \
            "0.0241291, 0.0463325, 0.0694001, 0.117419, 0.186127, 0.300965, 0.493883, 0.815848, 1.3526", \
            "0.0254985, 0.0475126, 0.070136, 0.11767, 0.186145, 0.301002, 0.493772, 0.815953, 1.3527", \
            "0.0275476, 0.0495579, 0.0719038, 0.11883, 0.186731, 0.301052, 0.494004, 0.816162, 1.35259", \
            "0.0296062, 0.0515985, 0.0735019, 0.120017, 0.187508, 0.301553, 0.494018, 0.815915, 1.35273", \
            "0.0318409, 0.0535305, 0.0750684, 0.121025, 0.188221, 0.301988, 0.494299, 0.815951, 1.35234", \
            "0.0338727, 0.0556521, 0.076748, 0.122076, 0.188955, 0.302395, 0.494646, 0.816089, 1.35261", \
            "0.0358494, 0.0576502, 0.0784451, 0.123167, 0.189542, 0.302854, 0.495066, 0.816405, 1.3528", \
            "0.0375962, 0.059669, 0.0801925, 0.124323, 0.190257, 0.303334, 0.495249, 0.816614, 1.3526", \
            "0.0410769, 0.0635339, 0.0837647, 0.126874, 0.19184, 0.304163, 0.495716, 0.816941, 1.35299", \
            "0.0441402, 0.0673207, 0.0872492, 0.129613, 0.193653, 0.30528, 0.496524, 0.817436, 1.35322", \
            "0.0470328, 0.070882, 0.0907429, 0.132429, 0.195672, 0.306464, 0.497194, 0.81764, 1.35351", \
            "0.0497399, 0.0742408, 0.0941138, 0.135252, 0.197888, 0.307988, 0.498033, 0.818276, 1.35378", \
            "0.0548821, 0.0805859, 0.100727, 0.141027, 0.202496, 0.311486, 0.500427, 0.819794, 1.3546", \
            "0.0595158, 0.086454, 0.106987, 0.146831, 0.207346, 0.315187, 0.503322, 0.8218, 1.35541", \
            "0.0637863, 0.0918246, 0.112955, 0.152533, 0.212235, 0.319347, 0.506766, 0.824173, 1.35728", \
            "0.0678808, 0.0969427, 0.118609, 0.158194, 0.217225, 0.323567, 0.510405, 0.827163, 1.35915" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0155544, 0.0158225, 0.0159636, 0.0160612, 0.0161374, 0.016122, 0.0162302, 0.016258", \
            "0.0153617, 0.0156227, 0.0157516, 0.0158382, 0.0159123, 0.0159636, 0.0160257, 0.0160476", \
            "0.0153734, 0.0156353, 0.0157663, 0.0158507, 0.0159242, 0.0159867, 0.016031, 0.0159946", \
            "0.01551, 0.0157688, 0.0158983, 0.0159931, 0.0160608, 0.01612, 0.0161712, 0.0161769", \
            "0.0159936, 0.0162462, 0.0163741, 0.016464, 0.0165347, 0.0165905, 0.0166366, 0.016638", \
            "0.0171982, 0.0174567, 0.0175837, 0.0176724, 0.0177441, 0.017802, 0.0178445, 0.0178599", \
            "0.019956, 0.020205, 0.0203308, 0.0204197, 0.0204923, 0.0205464, 0.0205939, 0.0206214", \
            "0.0259262, 0.0261567, 0.026278, 0.0263689, 0.0264403, 0.0264999, 0.0265423, 0.0265821" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0194656, 0.0198403, 0.019957, 0.0200265, 0.0200678, 0.0201158, 0.0201434, 0.0202007", \
            "0.0193231, 0.0196989, 0.0198079, 0.0198841, 0.0199377, 0.0199792, 0.0200356, 0.0200438", \
            "0.0193315, 0.0196991, 0.0198186, 0.0198805, 0.0199345, 0.0199811, 0.0200148, 0.0200313", \
            "0.0194592, 0.0198283, 0.0199437, 0.0200142, 0.020062, 0.0201066, 0.020152, 0.0201937", \
            "0.0199159, 0.0202838, 0.0204014, 0.0204704, 0.0205225, 0.0205653, 0.0206041, 0.0206399", \
            "0.0211004, 0.021461, 0.0215784, 0.0216456, 0.0217004, 0.0217436, 0.0217807, 0.0218154", \
            "0.0238288, 0.02418, 0.0242995, 0.0243694, 0.0244213, 0.0244639, 0.0245017, 0.0245439", \
            "0.0297964, 0.0301263, 0.0302441, 0.0303162, 0.030372, 0.0304178, 0.0304545, 0.0304928" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0175476, 0.0178186, 0.0179509, 0.0180258, 0.0181173, 0.0181612, 0.0181219, 0.0181764", \
            "0.0172724, 0.0175392, 0.0176682, 0.0177586, 0.0178321, 0.0178839, 0.0179208, 0.0179038", \
            "0.0172252, 0.0174847, 0.0176165, 0.0177022, 0.017773, 0.0178266, 0.0178692, 0.0178448", \
            "0.017354, 0.0176099, 0.0177444, 0.0178322, 0.0178929, 0.017952, 0.0180152, 0.0179431", \
            "0.0179406, 0.0181903, 0.0183215, 0.0184134, 0.0184834, 0.0185404, 0.0185809, 0.0185874", \
            "0.0187009, 0.0189516, 0.0190787, 0.0191684, 0.0192401, 0.0192974, 0.0193395, 0.0193509", \
            "0.0195473, 0.0197926, 0.0199178, 0.0200083, 0.020081, 0.0201391, 0.0201846, 0.0202", \
            "0.0213767, 0.0216096, 0.0217338, 0.0218256, 0.0218998, 0.0219597, 0.0220069, 0.0220314", \
            "0.0233084, 0.0235305, 0.0236551, 0.0237471, 0.0238225, 0.0238843, 0.0239328, 0.0239653", \
            "0.0273342, 0.0275357, 0.0276536, 0.0277472, 0.0278303, 0.0278936, 0.0279395, 0.0279815", \
            "0.0314681, 0.0316505, 0.0317666, 0.031859, 0.0319407, 0.032011, 0.0320605, 0.0321007" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181512, 0.0185254, 0.01864, 0.0186959, 0.0187902, 0.018798, 0.0188189, 0.0188869", \
            "0.0179559, 0.018331, 0.0184426, 0.0185144, 0.0185699, 0.0186139, 0.0186544, 0.0186754", \
            "0.0179989, 0.0183676, 0.0184836, 0.0185542, 0.0186053, 0.0186534, 0.0186824, 0.0187302", \
            "0.018245, 0.018604, 0.0187221, 0.0187968, 0.0188402, 0.0188813, 0.0189153, 0.0189886", \
            "0.0189311, 0.0192961, 0.0194124, 0.0194805, 0.0195297, 0.0195748, 0.019613, 0.0196472", \
            "0.0205699, 0.020937, 0.0210512, 0.0211194, 0.0211702, 0.0212117, 0.0212487, 0.0212818", \
            "0.0241887, 0.0245495, 0.0246654, 0.0247321, 0.0247808, 0.0248224, 0.0248575, 0.0248901", \
            "0.0317657, 0.032132, 0.0322424, 0.0323071, 0.0323544, 0.0323943, 0.0324285, 0.0324572" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00977843, 0.0176489, 0.0177725, 0.0178637, 0.0178948, 0.0179056, 0.0179142, 0.0179345, 0.0179482, 0.0179815, 0.0179822, 0.0180152", \
            "0.00964432, 0.0174071, 0.0175272, 0.01764, 0.0176785, 0.0176937, 0.0177023, 0.017736, 0.017746, 0.0177665, 0.0177989, 0.0178622", \
            "0.00964639, 0.017266, 0.0173808, 0.0174935, 0.0175471, 0.0175653, 0.0175803, 0.0176164, 0.0176333, 0.0176728, 0.0177206, 0.0177176", \
            "0.00973386, 0.0172079, 0.0173125, 0.0174388, 0.0174882, 0.0175021, 0.0175236, 0.0175615, 0.0175858, 0.017633, 0.0176716, 0.0176907", \
            "0.00987534, 0.0172054, 0.0173066, 0.0174237, 0.0174789, 0.0174935, 0.0175285, 0.0175537, 0.0175846, 0.0176357, 0.0176669, 0.0176947", \
            "0.0100313, 0.0172485, 0.0173358, 0.0174504, 0.0174994, 0.0175212, 0.0175409, 0.0175815, 0.0176124, 0.0176688, 0.0177082, 0.0177394", \
            "0.0102047, 0.017329, 0.0174058, 0.0175147, 0.0175622, 0.0175876, 0.0176037, 0.0176483, 0.0176783, 0.01774, 0.0178025, 0.0178276", \
            "0.0103933, 0.0174359, 0.0175049, 0.0176069, 0.0176572, 0.0176788, 0.0176947, 0.01774, 0.0177739, 0.0178335, 0.0178787, 0.0179112", \
            "0.0105929, 0.0175636, 0.0176242, 0.0177201, 0.0177683, 0.0177878, 0.0178053, 0.0178508, 0.0178835, 0.017948, 0.017995, 0.0180299", \
            "0.0178873, 0.0178595, 0.0179025, 0.017986, 0.0180307, 0.0180496, 0.0180664, 0.0181115, 0.0181444, 0.0182116, 0.0182631, 0.0182984", \
            "0.0182669, 0.0181945, 0.0182214, 0.0182915, 0.0183322, 0.0183497, 0.0183652, 0.0184087, 0.0184417, 0.0185091, 0.0185636, 0.0186023", \
            "0.0186662, 0.0185535, 0.018565, 0.0186209, 0.0186572, 0.0186733, 0.0186881, 0.0187307, 0.0187627, 0.0188311, 0.0188865, 0.018927", \
            "0.0190829, 0.0189273, 0.0189237, 0.0189676, 0.0189999, 0.019015, 0.0190293, 0.0190674, 0.0190983, 0.0191664, 0.0192227, 0.0192647", \
            "0.0199347, 0.0197027, 0.0196724, 0.0196888, 0.0197116, 0.0197229, 0.019734, 0.0197685, 0.0197975, 0.0198623, 0.0199199, 0.0199643", \
            "0.0208013, 0.0204984, 0.0204397, 0.0204304, 0.0204446, 0.0204535, 0.0204624, 0.0204901, 0.020514, 0.0205763, 0.0206321, 0.0206764", \
            "0.0216734, 0.0213024, 0.0212178, 0.0211832, 0.0211874, 0.0211928, 0.0211977, 0.0212185, 0.0212413, 0.0212944, 0.0213506, 0.0213949", \
            "0.0225449, 0.0221084, 0.0219982, 0.0219412, 0.0219365, 0.0219381, 0.0219412, 0.0219559, 0.0219723, 0.0220234, 0.022079, 0.0161341", \
            "0.0242828, 0.0237248, 0.0235667, 0.0234618, 0.0234398, 0.0234358, 0.0234332, 0.0234367, 0.023446, 0.0178581, 0.01792, 0.017978", \
            "0.0259994, 0.0253306, 0.0251252, 0.0249758, 0.0249363, 0.0249246, 0.0249168, 0.0196893, 0.0196986, 0.0197408, 0.0197955, 0.0198524", \
            "0.0276936, 0.026923, 0.0266726, 0.0264802, 0.0264233, 0.0264057, 0.0263922, 0.0216124, 0.0216139, 0.0216445, 0.0216919, 0.0217451", \
            "0.0293654, 0.0285003, 0.0282081, 0.0279732, 0.0278998, 0.0235859, 0.023575, 0.023555, 0.0235488, 0.0235661, 0.0236077, 0.0236587" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "GATE&D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00702268, 0.00722573, 0.00734712, 0.00747006, 0.00754356, 0.00758572, 0.00764217, 0.00763506, 0.00763052", \
            "0.0068993, 0.00709739, 0.00721915, 0.00734035, 0.0074115, 0.00746264, 0.00750294, 0.00750905, 0.00750177", \
            "0.0068354, 0.00702866, 0.00714096, 0.00726433, 0.00734512, 0.00739711, 0.00743643, 0.00746363, 0.00741159", \
            "0.00677207, 0.00693111, 0.00703907, 0.00716682, 0.00724789, 0.00730861, 0.00733245, 0.00740549, 0.00741057", \
            "0.00675925, 0.00689563, 0.00699808, 0.00711975, 0.00720502, 0.00727241, 0.00732144, 0.00735393, 0.0073479", \
            "0.00681171, 0.00691229, 0.00700639, 0.00712476, 0.00721271, 0.00728459, 0.00733986, 0.00737551, 0.00737305", \
            "0.00696512, 0.00703127, 0.00710326, 0.00721277, 0.00730231, 0.00738109, 0.00744355, 0.00748745, 0.00749007", \
            "0.00720376, 0.00722851, 0.00729012, 0.00738687, 0.00747388, 0.00755481, 0.00762355, 0.00767181, 0.00768267", \
            "0.00750029, 0.00749141, 0.0075383, 0.00762433, 0.00770679, 0.00778908, 0.00786059, 0.00791554, 0.00792905", \
            "0.00784336, 0.00780197, 0.00783572, 0.00791003, 0.00798781, 0.00806997, 0.00814301, 0.00820075, 0.00822257", \
            "0.00821984, 0.00814826, 0.00817007, 0.00823315, 0.00830579, 0.00838501, 0.00846042, 0.00852116, 0.00854775", \
            "0.00862219, 0.00852293, 0.00853353, 0.0085857, 0.00865181, 0.00872893, 0.00880456, 0.00886651, 0.00889808", \
            "0.00947968, 0.00932874, 0.00931906, 0.00935162, 0.00940648, 0.00947692, 0.00955107, 0.00961711, 0.00965597", \
            "0.0103846, 0.0101845, 0.0101571, 0.0101725, 0.0102158, 0.0102791, 0.0103511, 0.0104192, 0.0104613", \
            "0.0113199, 0.0110743, 0.0110299, 0.0110285, 0.0110611, 0.0111167, 0.0111854, 0.0112525, 0.0112985", \
            "0.0122751, 0.0119848, 0.0119249, 0.0119077, 0.0119305, 0.0119791, 0.0120421, 0.0121097, 0.0121601", \
            "0.0142278, 0.0138556, 0.0137652, 0.0137171, 0.01372, 0.013754, 0.0138095, 0.0138708, 0.0139267", \
            "0.0162161, 0.015767, 0.0156487, 0.0155724, 0.0155561, 0.015575, 0.0156204, 0.0156776, 0.0157338", \
            "0.0182313, 0.0177071, 0.0175613, 0.0174581, 0.0174234, 0.0174279, 0.0174629, 0.0175163, 0.0175687", \
            "0.020262, 0.0196697, 0.0194969, 0.0193689, 0.0193155, 0.0193052, 0.0193302, 0.0193762, 0.019428" );
        }
      }
    }
  }
}
