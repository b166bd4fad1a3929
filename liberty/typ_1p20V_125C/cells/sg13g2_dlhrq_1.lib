library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner typ_1p20V_125C at commit 0aeac8a, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 13869;
    leakage_power () {
      when : "RESET_B&GATE&D&Q";
      value : 15547;
    }
    leakage_power () {
      when : "RESET_B&GATE&!D&!Q";
      value : 13328.6;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&Q";
      value : 15274.1;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&Q";
      value : 14381.4;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&!Q";
      value : 16055.5;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&!Q";
      value : 12263.2;
    }
    leakage_power () {
      when : "!RESET_B&GATE&D&!Q";
      value : 13117.8;
    }
    leakage_power () {
      when : "!RESET_B&GATE&!D&!Q";
      value : 12353.9;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&D&!Q";
      value : 15080.5;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&!D&!Q";
      value : 11288.4;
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
      capacitance : 0.00279646;
      rise_capacitance : 0.00279444;
      fall_capacitance : 0.00279848;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00159675, 0.00159628, 0.00187331, 0.00261708, 0.00434065, 0.00807215, 0.0158726" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00496653, 0.00495692, 0.00522208, 0.00594496, 0.00764443, 0.0113585, 0.0191554" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0989, 0.0934, 0.1405, 0.2288", \
            "0.1943, 0.1713, 0.1912, 0.2378", \
            "0.2597, 0.2255, 0.2314, 0.2583", \
            "0.3312, 0.2882, 0.2822, 0.2937" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0578, -0.0506, -0.1148, -0.1816", \
            "0.1442, 0.0325, -0.0356, -0.1075", \
            "0.1952, 0.0792, 0.0076, -0.0681", \
            "0.2418, 0.1215, 0.0463, -0.033" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0929, -0.0634, -0.0451, -0.0203", \
            "-0.1897, -0.1551, -0.1376, -0.1132", \
            "-0.2555, -0.2145, -0.1958, -0.1717", \
            "-0.3272, -0.2801, -0.2586, -0.234" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0486, 0.0568, 0.1227, 0.1946", \
            "-0.1377, -0.0279, 0.0409, 0.1148", \
            "-0.1892, -0.0749, -0.0031, 0.0736", \
            "-0.236, -0.1173, -0.0422, 0.0376" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322187;
      rise_capacitance : 0.00321917;
      fall_capacitance : 0.00322457;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00522577, 0.00513759, 0.0054607, 0.00637683, 0.00855581, 0.0133271, 0.023332" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00963, 0.00959973, 0.00994972, 0.0108881, 0.0130659, 0.0178138, 0.0277787" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0809, 0.2158, 0.2956, 0.3535" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00306033;
      rise_capacitance : 0.00269929;
      fall_capacitance : 0.00342136;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.0020639, -0.00206029, -0.00206037, -0.00206077, -0.0020608, -0.00206077, -0.00206055" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00216808, 0.00209587, 0.00208452, 0.00207594, 0.00206863, 0.0020611, 0.00205084" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0098, -0.0992, -0.1539, -0.2108", \
            "0.051, -0.0517, -0.1239, -0.2052", \
            "0.0947, -0.0085, -0.083, -0.1683", \
            "0.1468, 0.0442, -0.0315, -0.1185" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0221, 0.126, 0.2007, 0.2892", \
            "-0.0351, 0.0726, 0.1508, 0.2416", \
            "-0.0783, 0.0284, 0.1068, 0.1982", \
            "-0.127, -0.0215, 0.0569, 0.1482" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0774, 0.2338, 0.3256, 0.417" );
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
          values ( "0.184061, 0.225047, 0.258481, 0.303561, 0.377387, 0.500616, 0.705773, 1.04756", \
            "0.199139, 0.24013, 0.273584, 0.318661, 0.392485, 0.515708, 0.720866, 1.06266", \
            "0.211773, 0.252763, 0.286218, 0.331295, 0.405119, 0.528343, 0.733501, 1.07529", \
            "0.230335, 0.271332, 0.304779, 0.349856, 0.423678, 0.546904, 0.752062, 1.09386", \
            "0.256776, 0.297772, 0.331217, 0.376297, 0.450126, 0.573353, 0.778511, 1.1203", \
            "0.294223, 0.335217, 0.368649, 0.413732, 0.487564, 0.610794, 0.815954, 1.15775", \
            "0.346616, 0.387657, 0.421102, 0.466188, 0.540017, 0.663258, 0.868421, 1.21022", \
            "0.41922, 0.460395, 0.493862, 0.538965, 0.612808, 0.736056, 0.941226, 1.28303" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0233112, 0.065756, 0.11042, 0.174441, 0.281804, 0.462432, 0.763837, 1.26626", \
            "0.0231689, 0.0656869, 0.110384, 0.174458, 0.281799, 0.462434, 0.763832, 1.26626", \
            "0.023202, 0.0656961, 0.110389, 0.174458, 0.281798, 0.462434, 0.763833, 1.26626", \
            "0.0232202, 0.0656827, 0.110383, 0.17446, 0.281804, 0.46243, 0.763833, 1.26626", \
            "0.0232206, 0.0657291, 0.110423, 0.174451, 0.281794, 0.462436, 0.763836, 1.26626", \
            "0.0233969, 0.0657864, 0.110437, 0.174443, 0.281809, 0.46243, 0.763833, 1.26626", \
            "0.0234216, 0.0658404, 0.110469, 0.17448, 0.281818, 0.462432, 0.763838, 1.26626", \
            "0.0238688, 0.0660456, 0.110592, 0.174543, 0.281847, 0.462442, 0.76384, 1.26626" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.163412, 0.198025, 0.226229, 0.264294, 0.32674, 0.431048, 0.604746, 0.894152", \
            "0.178028, 0.212681, 0.240867, 0.278939, 0.341384, 0.44569, 0.619391, 0.908797", \
            "0.190181, 0.224829, 0.253013, 0.291089, 0.353532, 0.45784, 0.63154, 0.920947", \
            "0.207554, 0.242167, 0.270371, 0.308435, 0.370884, 0.475192, 0.648891, 0.938297", \
            "0.231001, 0.265666, 0.293863, 0.331925, 0.39438, 0.498688, 0.672386, 0.961793", \
            "0.262323, 0.296996, 0.325201, 0.363268, 0.425725, 0.530035, 0.703736, 0.993142", \
            "0.302086, 0.336811, 0.365021, 0.403113, 0.465567, 0.569882, 0.743587, 1.033", \
            "0.348708, 0.383561, 0.411822, 0.449926, 0.512392, 0.616716, 0.790424, 1.07984" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0182041, 0.0522086, 0.0876865, 0.138542, 0.223734, 0.367016, 0.606043, 1.00446", \
            "0.0183703, 0.0521746, 0.0876935, 0.138522, 0.223726, 0.367023, 0.606043, 1.00446", \
            "0.018342, 0.0521912, 0.0876932, 0.138528, 0.22373, 0.367024, 0.606044, 1.00446", \
            "0.0182246, 0.052205, 0.0876794, 0.138543, 0.223733, 0.367013, 0.606043, 1.00446", \
            "0.0184098, 0.0522314, 0.0876788, 0.138536, 0.223728, 0.367018, 0.606038, 1.00446", \
            "0.018384, 0.0522487, 0.0877024, 0.13854, 0.223738, 0.36702, 0.606044, 1.00446", \
            "0.0185735, 0.0523144, 0.0877585, 0.138558, 0.22374, 0.367026, 0.606045, 1.00446", \
            "0.0187434, 0.0525324, 0.0878735, 0.138624, 0.223765, 0.367028, 0.606046, 1.00446" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.164628, 0.205994, 0.239458, 0.284537, 0.358353, 0.481579, 0.686732, 1.02843", \
            "0.179405, 0.22077, 0.254244, 0.299323, 0.373145, 0.496365, 0.701519, 1.04322", \
            "0.192194, 0.233561, 0.267029, 0.312108, 0.385932, 0.509153, 0.714307, 1.05601", \
            "0.211753, 0.25312, 0.286586, 0.331666, 0.405491, 0.528715, 0.73387, 1.07557", \
            "0.239432, 0.280794, 0.314266, 0.359348, 0.433172, 0.556399, 0.761557, 1.10326", \
            "0.276544, 0.317953, 0.351427, 0.396512, 0.470345, 0.59358, 0.798744, 1.14045", \
            "0.302288, 0.343756, 0.377238, 0.422329, 0.496169, 0.619408, 0.824579, 1.16628", \
            "0.321876, 0.363424, 0.396908, 0.442006, 0.515849, 0.639099, 0.844173, 1.18598", \
            "0.350305, 0.392019, 0.425535, 0.470651, 0.544513, 0.66777, 0.872954, 1.21466", \
            "0.370181, 0.412045, 0.445591, 0.490725, 0.564596, 0.687859, 0.892942, 1.23476" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0236148, 0.0659081, 0.110468, 0.174473, 0.281809, 0.462426, 0.763836, 1.26626", \
            "0.0236377, 0.0658983, 0.110465, 0.174471, 0.281796, 0.462435, 0.763834, 1.26626", \
            "0.0236873, 0.0659131, 0.110472, 0.174468, 0.281793, 0.462436, 0.763835, 1.26626", \
            "0.0237155, 0.0659252, 0.110478, 0.174469, 0.281794, 0.462436, 0.763835, 1.26626", \
            "0.0237267, 0.0659088, 0.11047, 0.17449, 0.281812, 0.462431, 0.763833, 1.26626", \
            "0.0237567, 0.0659831, 0.110501, 0.174505, 0.281812, 0.462437, 0.763838, 1.26626", \
            "0.0239417, 0.0660877, 0.110557, 0.174532, 0.281823, 0.462433, 0.763838, 1.26626", \
            "0.0242451, 0.066218, 0.110638, 0.174566, 0.281843, 0.46244, 0.763841, 1.26626", \
            "0.0247157, 0.0664677, 0.110797, 0.174639, 0.281867, 0.462462, 0.763849, 1.26627", \
            "0.0250481, 0.0666638, 0.110907, 0.174739, 0.281925, 0.462475, 0.763848, 1.26627" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.165435, 0.200385, 0.228584, 0.266655, 0.329101, 0.433407, 0.607106, 0.896427", \
            "0.181067, 0.215984, 0.244193, 0.282261, 0.344705, 0.449014, 0.622712, 0.912036", \
            "0.194455, 0.229391, 0.25759, 0.295664, 0.358106, 0.462415, 0.636114, 0.925445", \
            "0.2138, 0.248735, 0.276935, 0.315008, 0.377449, 0.481759, 0.655457, 0.9448", \
            "0.240051, 0.274985, 0.303199, 0.341264, 0.403713, 0.508019, 0.681716, 0.97108", \
            "0.273163, 0.308085, 0.336299, 0.374361, 0.436808, 0.541113, 0.714813, 1.00421", \
            "0.311292, 0.346234, 0.374435, 0.412507, 0.474947, 0.579256, 0.752984, 1.04239", \
            "0.349887, 0.384846, 0.413044, 0.45112, 0.513562, 0.617868, 0.791631, 1.08104" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0188211, 0.0523024, 0.0877422, 0.138533, 0.223726, 0.367022, 0.606042, 1.00446", \
            "0.0186027, 0.0523496, 0.0877452, 0.138556, 0.223737, 0.367019, 0.606044, 1.00446", \
            "0.0186792, 0.0523419, 0.0877477, 0.138547, 0.223735, 0.367023, 0.606044, 1.00446", \
            "0.0186389, 0.0523446, 0.0877484, 0.138549, 0.223735, 0.367022, 0.606044, 1.00446", \
            "0.0187857, 0.052325, 0.0877276, 0.138534, 0.223718, 0.36702, 0.606041, 1.00446", \
            "0.01862, 0.0523371, 0.0877248, 0.138557, 0.223733, 0.367022, 0.606044, 1.00446", \
            "0.0186426, 0.0523474, 0.0877533, 0.138552, 0.223737, 0.367022, 0.606044, 1.00446", \
            "0.0187739, 0.0523347, 0.0877529, 0.138551, 0.223737, 0.367025, 0.606044, 1.00446" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.06322, 0.0829647, 0.0990659, 0.128865, 0.148891, 0.158722, 0.168452, 0.200117, 0.231354, 0.33548, 0.509012, 0.798319", \
            "0.0783047, 0.0979751, 0.11408, 0.143928, 0.163967, 0.173803, 0.183538, 0.215206, 0.246456, 0.350605, 0.524159, 0.813477", \
            "0.0931953, 0.112794, 0.128904, 0.15877, 0.178807, 0.188639, 0.198371, 0.230044, 0.2613, 0.365477, 0.539049, 0.828382", \
            "0.105843, 0.126086, 0.142275, 0.17214, 0.192145, 0.201965, 0.211686, 0.243335, 0.274585, 0.378777, 0.552364, 0.841707", \
            "0.116353, 0.137476, 0.154017, 0.183949, 0.203906, 0.213704, 0.223407, 0.255021, 0.286261, 0.390449, 0.564039, 0.853386", \
            "0.12554, 0.147414, 0.164273, 0.194521, 0.214441, 0.224215, 0.233898, 0.265463, 0.296686, 0.400856, 0.574441, 0.86379", \
            "0.13365, 0.15631, 0.173463, 0.20397, 0.223963, 0.233719, 0.243379, 0.274895, 0.306091, 0.410237, 0.583811, 0.873154", \
            "0.140993, 0.1644, 0.181842, 0.21255, 0.232577, 0.242361, 0.25204, 0.283515, 0.314684, 0.418801, 0.592363, 0.8817", \
            "0.147709, 0.17184, 0.189571, 0.220478, 0.240507, 0.250284, 0.259959, 0.291476, 0.322626, 0.426707, 0.600253, 0.889583", \
            "0.159673, 0.185232, 0.203537, 0.234833, 0.254857, 0.264612, 0.274262, 0.305743, 0.336943, 0.44099, 0.6145, 0.903813", \
            "0.170401, 0.197081, 0.215934, 0.24761, 0.267621, 0.277353, 0.286979, 0.318389, 0.349549, 0.453661, 0.627131, 0.916426", \
            "0.180061, 0.207756, 0.227139, 0.259176, 0.27917, 0.288877, 0.298476, 0.329828, 0.360942, 0.46507, 0.63853, 0.927804", \
            "0.18889, 0.217487, 0.237392, 0.269772, 0.289745, 0.299427, 0.309002, 0.340291, 0.371364, 0.47542, 0.648943, 0.938197", \
            "0.204523, 0.23479, 0.255661, 0.288676, 0.308591, 0.318226, 0.327757, 0.358921, 0.389923, 0.493845, 0.667449, 0.956669", \
            "0.218195, 0.249918, 0.271677, 0.305247, 0.325105, 0.334692, 0.344176, 0.375236, 0.406166, 0.509969, 0.683483, 0.972807", \
            "0.230418, 0.263404, 0.285995, 0.320051, 0.339839, 0.349381, 0.358827, 0.38978, 0.420647, 0.524337, 0.697773, 0.987172", \
            "0.241476, 0.275628, 0.298968, 0.333437, 0.353165, 0.362667, 0.372074, 0.402933, 0.433734, 0.53732, 0.710713, 1.00066", \
            "0.261002, 0.297126, 0.321813, 0.356968, 0.376556, 0.385977, 0.395312, 0.425993, 0.456684, 0.562183, 0.736928, 1.02699", \
            "0.277849, 0.315704, 0.341548, 0.377199, 0.396648, 0.405998, 0.41527, 0.44658, 0.47887, 0.585358, 0.760722, 1.05103", \
            "0.292748, 0.332095, 0.358902, 0.394934, 0.414261, 0.423547, 0.433066, 0.466552, 0.49917, 0.606415, 0.782579, 1.07336", \
            "0.306073, 0.346753, 0.374434, 0.410728, 0.429928, 0.440109, 0.450786, 0.484781, 0.51774, 0.625775, 0.802847, 1.09432" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0178395, 0.0365381, 0.0547067, 0.0913821, 0.11654, 0.129045, 0.141618, 0.183252, 0.225072, 0.366404, 0.604669, 1.00303", \
            "0.0179897, 0.0365626, 0.0548379, 0.0913967, 0.116489, 0.129033, 0.141562, 0.1832, 0.225029, 0.366389, 0.604673, 1.00303", \
            "0.0183338, 0.0369038, 0.0548827, 0.0913549, 0.116448, 0.128937, 0.141499, 0.183122, 0.22495, 0.366351, 0.604664, 1.00303", \
            "0.0200207, 0.0379688, 0.0555218, 0.0914854, 0.116431, 0.128923, 0.141448, 0.183037, 0.224865, 0.366309, 0.604664, 1.00302", \
            "0.0219231, 0.0395826, 0.0567348, 0.0919443, 0.116615, 0.129002, 0.141475, 0.182969, 0.224777, 0.36627, 0.604659, 1.00302", \
            "0.0234907, 0.0412858, 0.058098, 0.0926972, 0.117108, 0.129405, 0.141742, 0.182994, 0.224715, 0.366245, 0.60466, 1.00303", \
            "0.0249437, 0.0427347, 0.0593961, 0.0934882, 0.117643, 0.129841, 0.14215, 0.183235, 0.224806, 0.366207, 0.604654, 1.00302", \
            "0.0262276, 0.0441219, 0.0606352, 0.0943072, 0.118185, 0.130326, 0.142533, 0.18346, 0.224953, 0.366197, 0.604656, 1.00302", \
            "0.0274219, 0.0455062, 0.0618079, 0.0950288, 0.118741, 0.130783, 0.142909, 0.183676, 0.22509, 0.366265, 0.604655, 1.00303", \
            "0.0296081, 0.048251, 0.0641543, 0.096343, 0.119675, 0.131592, 0.143641, 0.184086, 0.225336, 0.36641, 0.604665, 1.00302", \
            "0.0338841, 0.0508637, 0.0663155, 0.0976527, 0.120559, 0.132293, 0.144167, 0.184421, 0.225532, 0.366529, 0.604793, 1.00303", \
            "0.0360511, 0.0532147, 0.0684946, 0.098879, 0.121378, 0.132931, 0.144716, 0.184644, 0.225706, 0.366621, 0.604899, 1.00303", \
            "0.0380695, 0.0555155, 0.0705337, 0.100074, 0.122153, 0.133559, 0.145213, 0.184846, 0.225763, 0.366707, 0.60499, 1.00312", \
            "0.0418144, 0.0598161, 0.0743275, 0.102301, 0.123621, 0.134734, 0.146094, 0.185187, 0.22588, 0.36683, 0.60513, 1.00329", \
            "0.0452145, 0.0636378, 0.0777809, 0.104355, 0.124952, 0.135769, 0.14693, 0.185483, 0.225958, 0.36684, 0.60525, 1.00341", \
            "0.0483643, 0.0672762, 0.0810348, 0.106215, 0.126182, 0.136755, 0.147673, 0.18577, 0.226052, 0.366823, 0.605343, 1.00352", \
            "0.0512723, 0.0706249, 0.0839947, 0.107976, 0.127292, 0.137635, 0.148341, 0.186031, 0.226118, 0.366809, 0.605401, 1.00738", \
            "0.0565797, 0.0766959, 0.0892787, 0.111097, 0.129304, 0.139175, 0.149544, 0.186439, 0.226253, 0.375866, 0.612301, 1.00866", \
            "0.0614266, 0.0821447, 0.0939767, 0.113848, 0.131067, 0.140559, 0.150542, 0.20076, 0.240552, 0.378899, 0.614564, 1.01029", \
            "0.0658713, 0.087053, 0.0981912, 0.116283, 0.13258, 0.141731, 0.167371, 0.205057, 0.244513, 0.382236, 0.617291, 1.01212", \
            "0.0700193, 0.0915928, 0.101931, 0.118427, 0.133934, 0.161391, 0.172161, 0.2094, 0.248522, 0.385741, 0.620378, 1.01438" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0157174, 0.0159295, 0.0160498, 0.0161352, 0.0162035, 0.0162576, 0.0162985, 0.0163095", \
            "0.0155653, 0.0157784, 0.0158985, 0.0159835, 0.0160524, 0.0161075, 0.0161475, 0.0161603", \
            "0.0156257, 0.0158393, 0.0159595, 0.0160446, 0.0161132, 0.0161673, 0.0162089, 0.0162212", \
            "0.0158647, 0.0160773, 0.0161974, 0.0162824, 0.0163511, 0.016406, 0.016447, 0.016462", \
            "0.0165778, 0.0167809, 0.0169008, 0.0169857, 0.0170545, 0.0171091, 0.0171514, 0.0171696", \
            "0.0182717, 0.0184769, 0.018596, 0.0186809, 0.0187496, 0.0188047, 0.0188489, 0.0188729", \
            "0.0220494, 0.0222475, 0.0223635, 0.0224481, 0.0225175, 0.0225735, 0.0226186, 0.0226508", \
            "0.030123, 0.0302995, 0.0304112, 0.0304952, 0.0305651, 0.0306218, 0.0306682, 0.0307075" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0196909, 0.0200421, 0.0201609, 0.0202325, 0.0202876, 0.0203322, 0.0203706, 0.0204048", \
            "0.019569, 0.0199181, 0.020037, 0.0201083, 0.0201644, 0.0202086, 0.020247, 0.0202811", \
            "0.0196225, 0.0199674, 0.0200855, 0.0201574, 0.0202125, 0.0202571, 0.0202956, 0.0203299", \
            "0.0198505, 0.0201975, 0.0203169, 0.0203886, 0.0204437, 0.0204888, 0.0205272, 0.0205615", \
            "0.0205396, 0.0208857, 0.0210048, 0.0210771, 0.0211326, 0.0211774, 0.0212159, 0.0212501", \
            "0.0222181, 0.0225579, 0.0226766, 0.0227493, 0.0228049, 0.0228499, 0.0228881, 0.0229221", \
            "0.025975, 0.0263042, 0.0264232, 0.0264968, 0.0265533, 0.0265983, 0.0266363, 0.0266699", \
            "0.0340374, 0.0343357, 0.0344548, 0.0345307, 0.0345888, 0.0346344, 0.0346719, 0.0347048" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0178778, 0.0180924, 0.0182133, 0.0182974, 0.0183634, 0.018414, 0.0184495, 0.0184265", \
            "0.0176378, 0.0178524, 0.0179734, 0.0180574, 0.0181234, 0.0181748, 0.0182095, 0.0182038", \
            "0.0176554, 0.0178677, 0.0179884, 0.0180729, 0.0181388, 0.0181901, 0.0182263, 0.0182237", \
            "0.0179413, 0.0181511, 0.0182712, 0.0183554, 0.0184223, 0.018474, 0.0185108, 0.0185121", \
            "0.0188627, 0.0190667, 0.0191856, 0.0192702, 0.019338, 0.019391, 0.019429, 0.0194359", \
            "0.0211716, 0.0213647, 0.0214807, 0.0215658, 0.0216351, 0.0216898, 0.0217309, 0.0217449", \
            "0.0237116, 0.0238912, 0.0240045, 0.0240898, 0.0241611, 0.0242179, 0.0242615, 0.0242815", \
            "0.0263557, 0.0265208, 0.0266318, 0.0267171, 0.0267898, 0.026847, 0.0268902, 0.0269188", \
            "0.0317836, 0.0319292, 0.0320357, 0.0321207, 0.0321947, 0.0322547, 0.0323025, 0.0323335", \
            "0.0373074, 0.0374326, 0.037535, 0.0376191, 0.0376944, 0.0377558, 0.0378022, 0.0378388" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0184473, 0.0187949, 0.0189132, 0.0189851, 0.0190401, 0.0190839, 0.0191203, 0.019122", \
            "0.0182903, 0.0186395, 0.0187578, 0.0188298, 0.0188848, 0.0189288, 0.0189653, 0.0189839", \
            "0.018389, 0.0187353, 0.0188534, 0.0189258, 0.0189804, 0.0190248, 0.0190613, 0.0190831", \
            "0.0187548, 0.0190999, 0.0192176, 0.0192898, 0.0193449, 0.0193887, 0.0194253, 0.019451", \
            "0.0197149, 0.0200634, 0.0201812, 0.0202527, 0.0203073, 0.020351, 0.0203874, 0.0204163", \
            "0.0219619, 0.0223044, 0.0224215, 0.0224921, 0.0225459, 0.0225887, 0.0226245, 0.0226544", \
            "0.0268002, 0.0271446, 0.0272604, 0.0273294, 0.0273814, 0.0274226, 0.0274569, 0.027487", \
            "0.0368462, 0.0371839, 0.0372977, 0.0373644, 0.0374138, 0.0374522, 0.03749, 0.037518" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00985651, 0.0176898, 0.0178109, 0.0179125, 0.0179469, 0.0179593, 0.0179699, 0.017995, 0.0180121, 0.0180455, 0.0180735, 0.0180971", \
            "0.00972888, 0.0174473, 0.0175684, 0.0176852, 0.0177276, 0.0177432, 0.0177564, 0.0177887, 0.0178098, 0.0178514, 0.0178845, 0.01791", \
            "0.00977817, 0.0173355, 0.0174471, 0.0175709, 0.0176192, 0.0176376, 0.0176532, 0.0176923, 0.017718, 0.0177686, 0.0178078, 0.0178375", \
            "0.00991802, 0.0173199, 0.0174186, 0.0175388, 0.0175895, 0.0176094, 0.0176262, 0.0176685, 0.0176979, 0.0177545, 0.0177983, 0.0178312", \
            "0.0101148, 0.0173642, 0.0174491, 0.0175627, 0.0176133, 0.0176336, 0.017651, 0.0176955, 0.0177267, 0.0177876, 0.0178351, 0.0178707", \
            "0.0103264, 0.0174571, 0.017528, 0.0176332, 0.0176829, 0.017703, 0.0177206, 0.0177659, 0.0177984, 0.0178627, 0.017913, 0.017951", \
            "0.0105551, 0.0175889, 0.0176466, 0.0177432, 0.0177913, 0.0178108, 0.0178284, 0.017874, 0.0179072, 0.0179737, 0.0180265, 0.0180662", \
            "0.0107987, 0.0177486, 0.0177952, 0.0178822, 0.0179279, 0.017947, 0.0179641, 0.0180096, 0.018043, 0.0181111, 0.0181658, 0.0182071", \
            "0.0110561, 0.017929, 0.0179638, 0.0180414, 0.0180846, 0.018103, 0.0181197, 0.0181644, 0.0181977, 0.0182669, 0.018323, 0.0183657", \
            "0.011589, 0.0183302, 0.0183426, 0.0184015, 0.0184391, 0.0184557, 0.0184711, 0.0185135, 0.0185462, 0.018616, 0.0186742, 0.0187192", \
            "0.018944, 0.0187676, 0.0187587, 0.0187989, 0.0188305, 0.0188451, 0.0188589, 0.0188982, 0.0189294, 0.0189985, 0.0190579, 0.0191046", \
            "0.0194547, 0.0192263, 0.0191972, 0.019219, 0.0192444, 0.0192568, 0.019269, 0.0193046, 0.019334, 0.0194013, 0.0194611, 0.019509", \
            "0.0199759, 0.0196982, 0.0196497, 0.0196535, 0.0196724, 0.0196827, 0.0196931, 0.0197248, 0.0197519, 0.0198167, 0.0198762, 0.0199248", \
            "0.021033, 0.020663, 0.0205776, 0.0205462, 0.0205526, 0.0205582, 0.0205647, 0.0205877, 0.02061, 0.0206679, 0.0207256, 0.0207748", \
            "0.0220971, 0.0216412, 0.0215209, 0.021456, 0.0214496, 0.0214506, 0.0214532, 0.0214673, 0.0214838, 0.0215336, 0.0215882, 0.0216376", \
            "0.0231599, 0.0226236, 0.0224701, 0.0223729, 0.0223542, 0.0223506, 0.0223494, 0.0223544, 0.0223654, 0.0224066, 0.0224583, 0.0225091", \
            "0.0242166, 0.0236057, 0.0234207, 0.0232928, 0.0232623, 0.0232543, 0.0232494, 0.0232456, 0.0232511, 0.0232846, 0.0233347, 0.017557", \
            "0.0263062, 0.0255579, 0.0253126, 0.0251255, 0.0250716, 0.0250548, 0.0250424, 0.0250201, 0.0250136, 0.0196811, 0.0197237, 0.0197696", \
            "0.0283582, 0.0274863, 0.0271847, 0.0269413, 0.0268645, 0.0268389, 0.0268188, 0.0219432, 0.0219334, 0.0219397, 0.0219719, 0.0220129", \
            "0.0303737, 0.0293899, 0.0290359, 0.0287393, 0.0286407, 0.0286065, 0.0242974, 0.0242556, 0.0242355, 0.0242229, 0.0242433, 0.0242782", \
            "0.0323541, 0.0312677, 0.0308649, 0.0305183, 0.0303988, 0.0266697, 0.0266439, 0.026587, 0.0265563, 0.0265243, 0.0265319, 0.0265599" );
        }
      }
    }
  }
}
