library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner typ_1p20V_125C at commit f75da34, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 13869.1;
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
      value : 15274.4;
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
      capacitance : 0.00277428;
      rise_capacitance : 0.00277006;
      fall_capacitance : 0.0027785;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00131655, 0.00128917, 0.00156567, 0.00230929, 0.00403707, 0.00778181, 0.0156075" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0050128, 0.00501466, 0.00528108, 0.00600439, 0.00770193, 0.0114111, 0.0192002" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.0989687, 0.0858813, 0.0824875, 0.0830937, 0.0934063, 0.115625, 0.140537, 0.228788", \
            "0.121475, 0.108381, 0.104781, 0.104387, 0.112306, 0.131019, 0.152431, 0.229569", \
            "0.137869, 0.124581, 0.120581, 0.119287, 0.1255, 0.141613, 0.160525, 0.229863", \
            "0.161169, 0.147781, 0.143181, 0.140681, 0.1444, 0.157106, 0.172819, 0.23205", \
            "0.194363, 0.180581, 0.175181, 0.170881, 0.171294, 0.1796, 0.191206, 0.237731", \
            "0.230769, 0.216581, 0.210281, 0.204188, 0.201288, 0.2052, 0.212906, 0.247631", \
            "0.259663, 0.244975, 0.238081, 0.230788, 0.225494, 0.2264, 0.231406, 0.258319", \
            "0.298762, 0.283375, 0.275781, 0.267288, 0.259288, 0.256494, 0.2583, 0.276125", \
            "0.331263, 0.315275, 0.307081, 0.297881, 0.288188, 0.282694, 0.2822, 0.293713" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0577875, 0.0131875, -0.0145125, -0.0506, -0.0871, -0.114794, -0.151594, -0.181581", \
            "0.079275, 0.0346813, 0.00708125, -0.0290063, -0.0658, -0.0937, -0.130994, -0.161488", \
            "0.094675, 0.0498812, 0.0220875, -0.0142125, -0.0513062, -0.0796063, -0.1173, -0.1483", \
            "0.115675, 0.0705813, 0.0425875, 0.00579375, -0.0319063, -0.0606063, -0.099, -0.130694", \
            "0.144269, 0.0985813, 0.0700813, 0.0324875, -0.0061125, -0.0356062, -0.0750062, -0.107506", \
            "0.173575, 0.127081, 0.0980812, 0.0595813, 0.0197875, -0.0106062, -0.0511062, -0.0846062", \
            "0.195169, 0.148075, 0.118481, 0.0792813, 0.0385875, 0.0075875, -0.0339063, -0.0681063", \
            "0.221963, 0.174075, 0.143781, 0.103481, 0.0617875, 0.0298875, -0.0127125, -0.0479062", \
            "0.241863, 0.193475, 0.162581, 0.121481, 0.0788812, 0.0462875, 0.00279375, -0.0330125" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.092875, -0.0799875, -0.0754875, -0.0706937, -0.0634, -0.0451063, -0.0203188", \
            "-0.115869, -0.102981, -0.0982875, -0.0933875, -0.0861938, -0.068, -0.0431062", \
            "-0.132469, -0.119475, -0.114481, -0.109287, -0.102094, -0.0841937, -0.0593", \
            "-0.156163, -0.142881, -0.137481, -0.131788, -0.124388, -0.106794, -0.0821", \
            "-0.189669, -0.176075, -0.169975, -0.163281, -0.155188, -0.1376, -0.1132", \
            "-0.226462, -0.212275, -0.205381, -0.197487, -0.188287, -0.1703, -0.1462", \
            "-0.255463, -0.240775, -0.233381, -0.224688, -0.214487, -0.195794, -0.1717", \
            "-0.294762, -0.279275, -0.271275, -0.261681, -0.250088, -0.230094, -0.2058", \
            "-0.327256, -0.311269, -0.302681, -0.292481, -0.280088, -0.258688, -0.234" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.0485875, -0.0057875, 0.0212062, 0.0568, 0.0938937, 0.122694, 0.161694, 0.194588", \
            "-0.0709813, -0.0278875, -0.0009875, 0.0346125, 0.0719063, 0.1008, 0.139994, 0.172894", \
            "-0.0868812, -0.0434812, -0.0163875, 0.0195125, 0.0570125, 0.0861063, 0.1255, 0.1585", \
            "-0.108575, -0.0645813, -0.0371875, -0.00079375, 0.0371063, 0.0665063, 0.1062, 0.1394", \
            "-0.137675, -0.0929813, -0.0650813, -0.0278875, 0.0109063, 0.0408063, 0.0812, 0.1148", \
            "-0.167469, -0.121781, -0.0932812, -0.0550875, -0.0153875, 0.0153063, 0.0565063, 0.0908", \
            "-0.189269, -0.142875, -0.113781, -0.0748875, -0.0343875, -0.00309375, 0.0388063, 0.0736063", \
            "-0.216069, -0.168975, -0.139175, -0.0992813, -0.0576875, -0.0256875, 0.0172125, 0.0528063", \
            "-0.235963, -0.188369, -0.157975, -0.117281, -0.0748813, -0.0422813, 0.0014125, 0.0376063" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319661;
      rise_capacitance : 0.00319168;
      fall_capacitance : 0.00320155;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00589667, 0.00579044, 0.00611175, 0.00702681, 0.00920674, 0.0139806, 0.0239885" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00961162, 0.00959684, 0.00994777, 0.010887, 0.0130663, 0.0178134, 0.0277785" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.079175, 0.101281, 0.126481, 0.164381, 0.214388, 0.261581, 0.293275, 0.328175, 0.349869" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00340975;
      rise_capacitance : 0.00342377;
      fall_capacitance : 0.00339574;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00203645, -0.00205505, -0.00205746, -0.00205919, -0.00205997, -0.00206035, -0.00206034" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00214939, 0.00209274, 0.00208318, 0.00207578, 0.0020695, 0.00206353, 0.00205688" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.00980625, -0.0312938, -0.0472, -0.0694938, -0.0992875, -0.130188, -0.153881, -0.185269, -0.210763", \
            "0.00698125, -0.0152063, -0.0320063, -0.0554, -0.0872938, -0.120694, -0.146488, -0.180987, -0.209481", \
            "0.0181875, -0.00430625, -0.0216125, -0.0460062, -0.0796, -0.115294, -0.142894, -0.179994, -0.210888", \
            "0.0319875, 0.00949375, -0.00840625, -0.0338, -0.0691063, -0.1075, -0.137794, -0.1786, -0.212688", \
            "0.051075, 0.0286875, 0.0105938, -0.0152125, -0.0516125, -0.0918063, -0.1239, -0.168, -0.2052", \
            "0.094675, 0.0727813, 0.0548875, 0.0286875, -0.0085125, -0.0498063, -0.0830063, -0.129106, -0.1683", \
            "0.146769, 0.125281, 0.107781, 0.0816875, 0.0441875, 0.0023875, -0.0315063, -0.0785063, -0.118506" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0221063, 0.0631, 0.0891, 0.126, 0.167294, 0.2007, 0.248188, 0.289287", \
            "0.006925, 0.0482125, 0.0746125, 0.111906, 0.153206, 0.186806, 0.234106, 0.2752", \
            "-0.00268125, 0.0389125, 0.0656125, 0.103212, 0.144906, 0.178606, 0.226, 0.267", \
            "-0.0157813, 0.0259125, 0.0531125, 0.0915125, 0.133906, 0.1682, 0.215906, 0.2571", \
            "-0.0350813, 0.0064125, 0.0337125, 0.0726063, 0.115806, 0.1508, 0.1996, 0.2416", \
            "-0.078375, -0.0375875, -0.0103875, 0.0284125, 0.0717063, 0.106806, 0.155906, 0.1982", \
            "-0.105069, -0.0646875, -0.0376875, 0.0010125, 0.0443063, 0.0794063, 0.1285, 0.1707", \
            "-0.126963, -0.0868875, -0.0600813, -0.0214813, 0.0218063, 0.0568125, 0.105906, 0.1482" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.0778, 0.114094, 0.143794, 0.183694, 0.234588, 0.326281, 0.418175" );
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.162661, 0.204076, 0.237541, 0.282621, 0.356445, 0.479666, 0.684819, 1.02661", \
            "0.177453, 0.218871, 0.252342, 0.297419, 0.371236, 0.494458, 0.699611, 1.0414", \
            "0.190238, 0.231658, 0.26513, 0.310207, 0.384024, 0.507246, 0.712399, 1.05419", \
            "0.20977, 0.251189, 0.28466, 0.329739, 0.403558, 0.526781, 0.731936, 1.07373", \
            "0.237369, 0.278789, 0.312254, 0.35734, 0.43117, 0.554399, 0.759556, 1.10135", \
            "0.257846, 0.299283, 0.332746, 0.377831, 0.45166, 0.574897, 0.780057, 1.12185", \
            "0.274293, 0.315748, 0.34921, 0.394299, 0.468132, 0.591367, 0.796532, 1.13833", \
            "0.2998, 0.341321, 0.37479, 0.419885, 0.493727, 0.616972, 0.822141, 1.16394", \
            "0.319141, 0.360757, 0.394247, 0.439348, 0.513199, 0.636447, 0.841622, 1.18343", \
            "0.347223, 0.389007, 0.422524, 0.467645, 0.5415, 0.664764, 0.869947, 1.21176", \
            "0.366792, 0.408748, 0.442298, 0.487439, 0.561316, 0.684582, 0.889771, 1.23159" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0237572, 0.0659496, 0.110487, 0.174461, 0.281799, 0.462435, 0.763836, 1.26626", \
            "0.0236028, 0.0659133, 0.110467, 0.174478, 0.281809, 0.462426, 0.763835, 1.26626", \
            "0.0236068, 0.0658977, 0.110459, 0.17448, 0.281808, 0.462428, 0.763833, 1.26626", \
            "0.0236265, 0.0659067, 0.110463, 0.174483, 0.281809, 0.462429, 0.763833, 1.26626", \
            "0.0238146, 0.065981, 0.110508, 0.17447, 0.281811, 0.462434, 0.763837, 1.26626", \
            "0.0239118, 0.0660276, 0.110528, 0.174487, 0.281815, 0.462431, 0.763838, 1.26626", \
            "0.0240086, 0.0660788, 0.110554, 0.174497, 0.281817, 0.462435, 0.763832, 1.26626", \
            "0.0242479, 0.0661907, 0.110616, 0.174523, 0.28183, 0.462442, 0.763839, 1.26626", \
            "0.0244278, 0.0662968, 0.11068, 0.174563, 0.281834, 0.462449, 0.763843, 1.26627", \
            "0.0249367, 0.0665569, 0.110838, 0.174658, 0.281889, 0.462457, 0.76385, 1.26627", \
            "0.0252665, 0.0667675, 0.110982, 0.174744, 0.281926, 0.462482, 0.763853, 1.26627" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.164152, 0.199144, 0.227349, 0.265421, 0.327863, 0.432172, 0.605871, 0.895276", \
            "0.179777, 0.214773, 0.242987, 0.28105, 0.3435, 0.447807, 0.621503, 0.910908", \
            "0.193259, 0.228234, 0.256448, 0.294516, 0.356961, 0.461269, 0.634967, 0.924371", \
            "0.212735, 0.24771, 0.275924, 0.313991, 0.376436, 0.480744, 0.654442, 0.943847", \
            "0.239232, 0.274218, 0.302429, 0.340501, 0.402945, 0.507252, 0.680951, 0.970357", \
            "0.272745, 0.307742, 0.335956, 0.374017, 0.436466, 0.540771, 0.71447, 1.00388", \
            "0.311535, 0.346541, 0.374741, 0.412815, 0.475256, 0.579563, 0.753263, 1.04267", \
            "0.350946, 0.38597, 0.414178, 0.452244, 0.514692, 0.618997, 0.792694, 1.0821" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0186694, 0.0523756, 0.0877594, 0.138553, 0.223736, 0.367022, 0.606044, 1.00446", \
            "0.0187417, 0.0523763, 0.087723, 0.138558, 0.223733, 0.367012, 0.60604, 1.00445", \
            "0.0186713, 0.0523748, 0.0877516, 0.13856, 0.223737, 0.367017, 0.606043, 1.00446", \
            "0.0186709, 0.0523738, 0.087751, 0.13856, 0.223737, 0.367017, 0.606043, 1.00446", \
            "0.0186896, 0.0523253, 0.0877564, 0.138538, 0.223728, 0.367023, 0.606043, 1.00446", \
            "0.0187447, 0.0523742, 0.0877222, 0.138558, 0.223736, 0.367021, 0.606044, 1.00446", \
            "0.0187688, 0.0523673, 0.0877612, 0.138552, 0.223736, 0.367023, 0.606044, 1.00446", \
            "0.018896, 0.0523606, 0.0877581, 0.138547, 0.223725, 0.367022, 0.606041, 1.00446" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.06322, 0.0830259, 0.0991332, 0.128938, 0.148975, 0.158811, 0.168546, 0.200221, 0.231461, 0.335587, 0.509119, 0.798417", \
            "0.0783047, 0.0980353, 0.114146, 0.144, 0.164051, 0.173892, 0.183632, 0.21531, 0.246564, 0.350712, 0.524265, 0.813575", \
            "0.0931953, 0.112856, 0.128972, 0.158845, 0.178893, 0.188731, 0.198468, 0.230151, 0.261409, 0.365586, 0.539158, 0.828481", \
            "0.105843, 0.126156, 0.14235, 0.172223, 0.19224, 0.202065, 0.211791, 0.243449, 0.274702, 0.378894, 0.55248, 0.841813", \
            "0.116353, 0.137559, 0.154103, 0.184044, 0.204013, 0.213817, 0.223524, 0.255147, 0.286389, 0.390577, 0.564166, 0.853503", \
            "0.12554, 0.147507, 0.164371, 0.194628, 0.214561, 0.224341, 0.234027, 0.265602, 0.296828, 0.400997, 0.574581, 0.863918", \
            "0.13365, 0.156414, 0.173572, 0.204092, 0.224098, 0.233859, 0.243523, 0.275047, 0.306245, 0.410391, 0.583964, 0.873295", \
            "0.140993, 0.164515, 0.181962, 0.212684, 0.232726, 0.242516, 0.252199, 0.283681, 0.314853, 0.418968, 0.592529, 0.881852", \
            "0.147709, 0.171965, 0.189701, 0.220624, 0.240669, 0.250453, 0.260132, 0.291655, 0.322808, 0.426887, 0.600433, 0.889748", \
            "0.159779, 0.185377, 0.203688, 0.235005, 0.255047, 0.264809, 0.274463, 0.305951, 0.337152, 0.441197, 0.614706, 0.904002", \
            "0.170529, 0.197248, 0.216105, 0.247808, 0.267838, 0.277576, 0.287207, 0.318625, 0.349785, 0.453895, 0.627363, 0.916639", \
            "0.180206, 0.207944, 0.227332, 0.259399, 0.279415, 0.289127, 0.298731, 0.330089, 0.361204, 0.465329, 0.638787, 0.928041", \
            "0.189051, 0.217694, 0.237605, 0.27002, 0.290016, 0.299704, 0.309284, 0.340578, 0.371652, 0.475705, 0.649225, 0.938457", \
            "0.204721, 0.23503, 0.255913, 0.288976, 0.308915, 0.318554, 0.328089, 0.35926, 0.390261, 0.494181, 0.667781, 0.956975", \
            "0.218439, 0.250195, 0.271969, 0.305596, 0.325479, 0.335072, 0.34456, 0.375624, 0.406553, 0.510352, 0.683862, 0.973156", \
            "0.23069, 0.263725, 0.286322, 0.320446, 0.340262, 0.349809, 0.359257, 0.390215, 0.42108, 0.524765, 0.698198, 0.987564", \
            "0.241787, 0.275977, 0.299338, 0.333883, 0.353633, 0.36314, 0.372549, 0.40341, 0.43421, 0.537792, 0.711148, 1.00066", \
            "0.261383, 0.297546, 0.322248, 0.357494, 0.377109, 0.386536, 0.395871, 0.426556, 0.457244, 0.562183, 0.736928, 1.02699", \
            "0.278305, 0.316198, 0.342047, 0.377802, 0.397279, 0.406632, 0.415904, 0.44658, 0.47887, 0.585358, 0.760722, 1.05103", \
            "0.29327, 0.332641, 0.359472, 0.395614, 0.41496, 0.42425, 0.433462, 0.466552, 0.49917, 0.606415, 0.782579, 1.07336", \
            "0.30667, 0.347366, 0.375063, 0.411472, 0.43069, 0.440109, 0.450786, 0.484781, 0.51774, 0.625775, 0.802847, 1.09432" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0178395, 0.0365684, 0.0547349, 0.0914189, 0.116581, 0.129091, 0.141661, 0.183293, 0.22511, 0.366418, 0.604669, 1.00303", \
            "0.0179897, 0.0365974, 0.0548606, 0.0914346, 0.116533, 0.129076, 0.141603, 0.18324, 0.225066, 0.366404, 0.604674, 1.00303", \
            "0.0183338, 0.0369337, 0.0549028, 0.0913901, 0.11649, 0.12898, 0.141544, 0.183165, 0.224988, 0.366365, 0.604665, 1.00302", \
            "0.0200207, 0.0379943, 0.0555458, 0.0915266, 0.116473, 0.12897, 0.141492, 0.183079, 0.224903, 0.366324, 0.604666, 1.00302", \
            "0.0219231, 0.0396061, 0.0567604, 0.0919875, 0.116657, 0.129051, 0.141521, 0.183012, 0.224815, 0.366282, 0.604661, 1.00302", \
            "0.0234907, 0.0413242, 0.0581231, 0.0927383, 0.117154, 0.12945, 0.141791, 0.183035, 0.22475, 0.366258, 0.604661, 1.00303", \
            "0.0249437, 0.0427703, 0.0594334, 0.0935388, 0.11769, 0.129894, 0.142198, 0.18328, 0.224844, 0.366219, 0.604656, 1.00302", \
            "0.0262276, 0.0441774, 0.0606732, 0.094359, 0.118243, 0.13038, 0.142584, 0.183506, 0.224991, 0.366209, 0.604657, 1.00303", \
            "0.0274219, 0.0455551, 0.0618496, 0.0950869, 0.118802, 0.13084, 0.142962, 0.183723, 0.225127, 0.366276, 0.604656, 1.00303", \
            "0.0315163, 0.0482951, 0.0642016, 0.0964077, 0.119733, 0.131658, 0.143701, 0.184138, 0.225377, 0.366422, 0.604666, 1.00302", \
            "0.0339637, 0.0509208, 0.066359, 0.0977232, 0.120634, 0.132363, 0.144241, 0.184483, 0.225577, 0.366539, 0.604792, 1.00302", \
            "0.0361403, 0.0532737, 0.0685601, 0.0989709, 0.121456, 0.133009, 0.144796, 0.184711, 0.22575, 0.366633, 0.6049, 1.00303", \
            "0.0381591, 0.0555673, 0.0706087, 0.100174, 0.122238, 0.133653, 0.145298, 0.184916, 0.225813, 0.366719, 0.604991, 1.00312", \
            "0.0419166, 0.0598854, 0.0744262, 0.102398, 0.123721, 0.134825, 0.146194, 0.185251, 0.225923, 0.36684, 0.605131, 1.00328", \
            "0.0453226, 0.0637212, 0.0778941, 0.104489, 0.125059, 0.135876, 0.147036, 0.185568, 0.226005, 0.366849, 0.60525, 1.00341", \
            "0.0484928, 0.0673662, 0.081159, 0.106358, 0.126309, 0.13687, 0.147795, 0.185841, 0.226096, 0.366833, 0.605344, 1.00352", \
            "0.0514055, 0.0707341, 0.0841439, 0.108123, 0.127436, 0.137762, 0.148466, 0.186118, 0.226173, 0.366814, 0.605403, 1.00738", \
            "0.056719, 0.0768014, 0.0894378, 0.111283, 0.129446, 0.139325, 0.149693, 0.186522, 0.226295, 0.375866, 0.612301, 1.00866", \
            "0.0615922, 0.0822592, 0.0941585, 0.114047, 0.131235, 0.140702, 0.150689, 0.20076, 0.240552, 0.378899, 0.614564, 1.01029", \
            "0.066018, 0.0871938, 0.0983727, 0.116473, 0.132762, 0.1419, 0.151625, 0.205057, 0.244513, 0.382236, 0.617291, 1.01212", \
            "0.0701599, 0.0917264, 0.102136, 0.118618, 0.134128, 0.161391, 0.172161, 0.2094, 0.248522, 0.385741, 0.620378, 1.01438" );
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
          values ( "0.0814473, 0.104166, 0.1223, 0.1557, 0.200723, 0.274496, 0.39768, 0.602811, 0.944587", \
            "0.0875086, 0.110198, 0.12832, 0.161717, 0.206748, 0.280529, 0.403721, 0.608855, 0.950632", \
            "0.0930092, 0.115641, 0.133761, 0.167151, 0.212193, 0.285986, 0.409193, 0.614334, 0.956115", \
            "0.103838, 0.126347, 0.144425, 0.177802, 0.222866, 0.296694, 0.419923, 0.625081, 0.966872", \
            "0.113632, 0.13647, 0.154566, 0.187968, 0.233037, 0.306873, 0.430115, 0.635286, 0.977089", \
            "0.122123, 0.145613, 0.163963, 0.19741, 0.242487, 0.316337, 0.439592, 0.644772, 0.986579", \
            "0.136774, 0.161351, 0.180154, 0.214088, 0.259285, 0.333114, 0.456365, 0.661549, 1.00336", \
            "0.149264, 0.174911, 0.194123, 0.228304, 0.273765, 0.3477, 0.470927, 0.676099, 1.01791", \
            "0.16029, 0.187004, 0.206661, 0.241146, 0.286654, 0.360825, 0.48404, 0.68919, 1.03099", \
            "0.170268, 0.198015, 0.218128, 0.252946, 0.298541, 0.372722, 0.496116, 0.701236, 1.04302", \
            "0.179452, 0.208175, 0.228766, 0.26396, 0.309682, 0.383855, 0.507417, 0.71251, 1.05427", \
            "0.187991, 0.217642, 0.238721, 0.274322, 0.320203, 0.394405, 0.518, 0.72318, 1.06491", \
            "0.203539, 0.234914, 0.256956, 0.29343, 0.339717, 0.414078, 0.537656, 0.743091, 1.08477", \
            "0.217481, 0.250425, 0.273414, 0.310815, 0.357591, 0.432233, 0.555894, 0.761428, 1.10318", \
            "0.230213, 0.264553, 0.288442, 0.326795, 0.374111, 0.449122, 0.572989, 0.778529, 1.12046", \
            "0.241904, 0.277522, 0.302296, 0.341613, 0.389508, 0.464943, 0.589121, 0.79475, 1.13685", \
            "0.262938, 0.300835, 0.327218, 0.368462, 0.417585, 0.493973, 0.618992, 0.825093, 1.16731", \
            "0.281577, 0.321414, 0.349268, 0.392409, 0.442816, 0.520222, 0.646253, 0.853189, 1.19564", \
            "0.298367, 0.339937, 0.369148, 0.414122, 0.465853, 0.544313, 0.671427, 0.87945, 1.22244", \
            "0.313751, 0.356878, 0.387322, 0.434055, 0.487131, 0.566668, 0.694887, 0.904149, 1.24798" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0223975, 0.0436638, 0.0652613, 0.110162, 0.17436, 0.281763, 0.462417, 0.763826, 1.26626", \
            "0.0224017, 0.0436679, 0.0652561, 0.110165, 0.174359, 0.281764, 0.462416, 0.763827, 1.26626", \
            "0.0224288, 0.0436954, 0.0653127, 0.110192, 0.174355, 0.281766, 0.462411, 0.76383, 1.26625", \
            "0.0225365, 0.0438363, 0.0654065, 0.110227, 0.174339, 0.281757, 0.46242, 0.76383, 1.26626", \
            "0.0235769, 0.0442963, 0.0656275, 0.110288, 0.174395, 0.281767, 0.462416, 0.763823, 1.26625", \
            "0.02491, 0.0455715, 0.0665286, 0.11068, 0.174475, 0.281784, 0.462419, 0.763827, 1.26625", \
            "0.0269904, 0.0476852, 0.0683702, 0.111946, 0.175208, 0.281992, 0.462426, 0.763823, 1.26625", \
            "0.029054, 0.0498459, 0.0701136, 0.113203, 0.176022, 0.282511, 0.462574, 0.763825, 1.26625", \
            "0.0312825, 0.0519036, 0.0718447, 0.11434, 0.176828, 0.282989, 0.46293, 0.76385, 1.26625", \
            "0.0332941, 0.0540831, 0.0736774, 0.115546, 0.177596, 0.283478, 0.463234, 0.764067, 1.26625", \
            "0.035241, 0.0561684, 0.0755277, 0.116813, 0.178359, 0.283978, 0.463536, 0.764309, 1.26625", \
            "0.0369545, 0.058221, 0.0773895, 0.118152, 0.179208, 0.284525, 0.463845, 0.764527, 1.26634", \
            "0.0403776, 0.0621206, 0.0811394, 0.121031, 0.181129, 0.285594, 0.464555, 0.764949, 1.2667", \
            "0.0433918, 0.0658783, 0.0847622, 0.124039, 0.183286, 0.286938, 0.465438, 0.76543, 1.26701", \
            "0.0462558, 0.0694081, 0.088355, 0.127074, 0.185648, 0.288543, 0.466371, 0.76604, 1.26732", \
            "0.0489161, 0.0727171, 0.0917858, 0.130135, 0.188103, 0.290342, 0.467538, 0.766802, 1.26769", \
            "0.0540359, 0.0789334, 0.0984163, 0.136261, 0.193205, 0.294349, 0.470458, 0.768771, 1.26872", \
            "0.0586475, 0.0846306, 0.104679, 0.142297, 0.198427, 0.298656, 0.473969, 0.771276, 1.27025", \
            "0.0629192, 0.0899352, 0.11057, 0.148204, 0.203678, 0.303136, 0.477855, 0.774374, 1.27232", \
            "0.0670101, 0.0949119, 0.11615, 0.154003, 0.208935, 0.307695, 0.481966, 0.777941, 1.27483" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0157406, 0.0159526, 0.016073, 0.0161583, 0.0162267, 0.0162816, 0.0163225, 0.0163347", \
            "0.0155727, 0.0157858, 0.015906, 0.015991, 0.0160598, 0.0161147, 0.0161547, 0.0161675", \
            "0.0156303, 0.0158438, 0.0159639, 0.016049, 0.0161177, 0.0161721, 0.0162137, 0.016226", \
            "0.0158673, 0.0160799, 0.0161999, 0.0162851, 0.0163537, 0.0164084, 0.0164494, 0.0164644", \
            "0.0165791, 0.0167823, 0.0169021, 0.016987, 0.0170559, 0.0171115, 0.0171538, 0.0171708", \
            "0.0182713, 0.0184784, 0.0185971, 0.0186819, 0.0187506, 0.0188059, 0.0188501, 0.0188741", \
            "0.0220506, 0.0222477, 0.0223639, 0.0224483, 0.0225177, 0.0225735, 0.0226186, 0.0226508", \
            "0.0301249, 0.0302994, 0.0304112, 0.0304952, 0.0305651, 0.0306218, 0.0306682, 0.0307075" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0196728, 0.0200241, 0.0201428, 0.0202145, 0.0202695, 0.0203141, 0.0203525, 0.0203867", \
            "0.0195632, 0.0199124, 0.0200311, 0.0201023, 0.020158, 0.0202027, 0.0202411, 0.0202753", \
            "0.0196196, 0.0199635, 0.0200819, 0.0201538, 0.0202091, 0.0202537, 0.0202921, 0.0203262", \
            "0.0198475, 0.020196, 0.0203153, 0.0203869, 0.020442, 0.020487, 0.0205255, 0.0205597", \
            "0.0205385, 0.0208846, 0.0210037, 0.021076, 0.0211315, 0.0211764, 0.0212148, 0.021249", \
            "0.0222205, 0.022556, 0.0226749, 0.0227475, 0.0228032, 0.0228482, 0.0228865, 0.0229205", \
            "0.0259766, 0.0263024, 0.0264216, 0.0264955, 0.026552, 0.0265971, 0.026635, 0.0266686", \
            "0.0340357, 0.0343345, 0.0344537, 0.0345297, 0.0345878, 0.0346335, 0.0346711, 0.034704" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0177404, 0.0179567, 0.0180782, 0.0181612, 0.0182292, 0.0182797, 0.0183176, 0.0183261", \
            "0.0175037, 0.0177194, 0.0178409, 0.0179255, 0.017992, 0.0180442, 0.0180813, 0.0180904", \
            "0.0175223, 0.0177353, 0.0178572, 0.0179414, 0.0180078, 0.0180608, 0.0180982, 0.018108", \
            "0.0178066, 0.018017, 0.0181377, 0.0182223, 0.0182897, 0.0183425, 0.0183817, 0.0183929", \
            "0.0187291, 0.0189324, 0.019052, 0.019137, 0.0192055, 0.0192588, 0.0193004, 0.0193147", \
            "0.0198392, 0.0200383, 0.020156, 0.020241, 0.0203105, 0.020366, 0.0204074, 0.0204259", \
            "0.0210423, 0.0212328, 0.0213493, 0.0214351, 0.0215054, 0.021562, 0.0216055, 0.0216267", \
            "0.0235865, 0.0237627, 0.0238766, 0.0239626, 0.0240348, 0.0240934, 0.0241381, 0.0241663", \
            "0.0262311, 0.0263964, 0.0265079, 0.0265938, 0.026667, 0.0267269, 0.0267749, 0.0268067", \
            "0.0316689, 0.0318113, 0.0319182, 0.0320041, 0.0320796, 0.0321411, 0.0321913, 0.0322288", \
            "0.0371989, 0.0373204, 0.0374231, 0.037508, 0.0375835, 0.0376475, 0.0376981, 0.0377391" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0183385, 0.0186858, 0.0188046, 0.0188766, 0.0189333, 0.0189783, 0.0190177, 0.0190531", \
            "0.0181865, 0.018536, 0.0186548, 0.0187278, 0.0187836, 0.0188291, 0.0188684, 0.0189039", \
            "0.018293, 0.0186379, 0.0187574, 0.0188296, 0.0188853, 0.0189316, 0.018971, 0.0190064", \
            "0.0186734, 0.0190154, 0.0191339, 0.0192066, 0.0192627, 0.0193082, 0.0193476, 0.0193831", \
            "0.01966, 0.0200013, 0.0201194, 0.0201915, 0.0202472, 0.0202925, 0.0203316, 0.020367", \
            "0.0219273, 0.0222716, 0.0223887, 0.02246, 0.0225147, 0.0225593, 0.0225977, 0.0226325", \
            "0.0268116, 0.0271513, 0.0272672, 0.0273369, 0.0273899, 0.0274328, 0.0274698, 0.0275036", \
            "0.0368805, 0.0372258, 0.03734, 0.0374074, 0.0374577, 0.0374978, 0.0375323, 0.0375642" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00983704, 0.0177021, 0.0178217, 0.017921, 0.0179539, 0.0179655, 0.0179754, 0.017998, 0.0180127, 0.0180396, 0.0180591, 0.0180738", \
            "0.0097226, 0.0174715, 0.0175918, 0.0177063, 0.0177473, 0.0177621, 0.017775, 0.0178042, 0.0178237, 0.0178585, 0.0178832, 0.0179013", \
            "0.00977483, 0.0173639, 0.0174745, 0.0175958, 0.0176427, 0.0176603, 0.0176753, 0.0177119, 0.0177355, 0.01778, 0.0178111, 0.0178332", \
            "0.00991474, 0.0173489, 0.0174466, 0.0175648, 0.0176139, 0.0176329, 0.017649, 0.0176893, 0.0177164, 0.0177668, 0.0178026, 0.0178282", \
            "0.0101128, 0.0173949, 0.0174788, 0.0175903, 0.0176396, 0.017659, 0.0176757, 0.017718, 0.0177471, 0.0178019, 0.0178417, 0.0178697", \
            "0.0103247, 0.0174882, 0.017558, 0.017661, 0.0177093, 0.0177286, 0.0177456, 0.0177887, 0.017819, 0.0178774, 0.0179201, 0.0179503", \
            "0.0105538, 0.0176204, 0.0176769, 0.0177714, 0.0178179, 0.0178369, 0.0178537, 0.0178972, 0.0179282, 0.0179888, 0.0180339, 0.0180661", \
            "0.0107975, 0.0177801, 0.0178256, 0.0179103, 0.0179546, 0.017973, 0.0179894, 0.0180327, 0.0180642, 0.0181263, 0.0181735, 0.0182073", \
            "0.0110549, 0.01796, 0.0179937, 0.0180692, 0.0181109, 0.0181286, 0.0181446, 0.0181871, 0.0182186, 0.0182818, 0.0183305, 0.0183659", \
            "0.0184824, 0.0183614, 0.0183726, 0.0184293, 0.0184656, 0.0184815, 0.0184961, 0.0185364, 0.018567, 0.0186312, 0.0186821, 0.0187198", \
            "0.0189745, 0.0187987, 0.0187888, 0.0188267, 0.0188568, 0.0188708, 0.0188839, 0.0189211, 0.0189504, 0.0190125, 0.0190661, 0.0191055", \
            "0.0194857, 0.0192576, 0.0192273, 0.0192468, 0.0192708, 0.0192826, 0.019294, 0.0193275, 0.0193551, 0.0194168, 0.0194695, 0.0195101", \
            "0.0200082, 0.0197295, 0.0196799, 0.0196812, 0.0196989, 0.0197085, 0.0197181, 0.0197478, 0.019773, 0.0198322, 0.0198849, 0.0199262", \
            "0.0210656, 0.0206945, 0.0206079, 0.0205742, 0.0205791, 0.0205841, 0.0205898, 0.0206109, 0.0206312, 0.0206839, 0.0207347, 0.0207768", \
            "0.0221297, 0.021673, 0.0215513, 0.0214839, 0.021476, 0.0214764, 0.0214783, 0.0214905, 0.0215052, 0.0215497, 0.0215977, 0.0216399", \
            "0.0231928, 0.0226555, 0.0225005, 0.0224008, 0.0223807, 0.0223764, 0.0223746, 0.0223776, 0.0223866, 0.0224229, 0.022468, 0.0225116", \
            "0.0242496, 0.0236378, 0.0234512, 0.0233206, 0.0232888, 0.0232802, 0.0232745, 0.0232688, 0.0232725, 0.0233008, 0.0233443, 0.0175568", \
            "0.0263396, 0.0255902, 0.0253433, 0.0251537, 0.0250983, 0.0250809, 0.0250678, 0.0250437, 0.0250353, 0.0196807, 0.0197234, 0.0197692", \
            "0.0283918, 0.0275191, 0.0272158, 0.0269696, 0.0268913, 0.0268651, 0.0268444, 0.021943, 0.0219332, 0.0219396, 0.0219718, 0.0220128", \
            "0.0304076, 0.0294231, 0.0290672, 0.0287679, 0.0286678, 0.0286329, 0.0286049, 0.0242555, 0.0242352, 0.0242228, 0.024243, 0.0242781", \
            "0.0323882, 0.0313012, 0.0308966, 0.0305472, 0.0304261, 0.0266696, 0.0266436, 0.0265869, 0.0265562, 0.0265242, 0.0265318, 0.0265598" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "GATE&D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00712108, 0.00728898, 0.00740615, 0.00752214, 0.00758935, 0.00763561, 0.0076691, 0.00769008, 0.00768623", \
            "0.0069941, 0.00715835, 0.00727133, 0.00738686, 0.00745625, 0.00750494, 0.00753894, 0.00756123, 0.00755887", \
            "0.00693192, 0.00708736, 0.0071958, 0.00731146, 0.00738424, 0.00743679, 0.00747479, 0.00749839, 0.00749754", \
            "0.00688958, 0.00701137, 0.00710962, 0.00722422, 0.00730254, 0.00736244, 0.0074066, 0.0074352, 0.00743852", \
            "0.0069152, 0.0070061, 0.00709319, 0.00720358, 0.00728442, 0.00734959, 0.00739856, 0.00743211, 0.00743838", \
            "0.00700624, 0.00705709, 0.00713421, 0.00723908, 0.00732075, 0.00738952, 0.00744331, 0.00747941, 0.00748984", \
            "0.00725757, 0.00726279, 0.00731397, 0.00740408, 0.00748384, 0.00755657, 0.00761674, 0.00765916, 0.00767431", \
            "0.0076053, 0.00755964, 0.00759461, 0.00766791, 0.00774179, 0.00781501, 0.00787894, 0.00792647, 0.00794644", \
            "0.00801931, 0.00792988, 0.00794624, 0.00800382, 0.00807003, 0.00814122, 0.0082059, 0.00825852, 0.00828205", \
            "0.00848065, 0.00835084, 0.00835039, 0.00839202, 0.00845008, 0.00851768, 0.00858323, 0.00863733, 0.00866558", \
            "0.00897669, 0.00880862, 0.0087928, 0.00881931, 0.00886874, 0.00893156, 0.00899654, 0.00905209, 0.00908382", \
            "0.00949731, 0.00929374, 0.00926364, 0.00927563, 0.00931631, 0.00937411, 0.00943744, 0.00949321, 0.00952837", \
            "0.0105893, 0.0103192, 0.0102628, 0.0102482, 0.0102715, 0.0103181, 0.0103756, 0.0104329, 0.0104712", \
            "0.0117252, 0.0113932, 0.0113128, 0.0112736, 0.0112806, 0.0113153, 0.0113665, 0.0114218, 0.0114617", \
            "0.0128878, 0.0124982, 0.0123952, 0.012333, 0.0123243, 0.0123469, 0.012391, 0.0124429, 0.0124844", \
            "0.0140687, 0.0136247, 0.0135003, 0.013416, 0.013392, 0.0134027, 0.0134383, 0.0134868, 0.0135284", \
            "0.0164674, 0.0159221, 0.0157572, 0.0156313, 0.0155777, 0.0155647, 0.0155845, 0.0156225, 0.0156637", \
            "0.0188985, 0.0182612, 0.0180579, 0.0178928, 0.017811, 0.0177745, 0.0177763, 0.0178037, 0.0178416", \
            "0.021351, 0.0206292, 0.0203889, 0.0201866, 0.0200777, 0.0200177, 0.0200017, 0.0200184, 0.0200491", \
            "0.0238187, 0.0230188, 0.0227428, 0.0225045, 0.0223691, 0.0222863, 0.0222524, 0.0222559, 0.0222814" );
        }
      }
    }
  }
}
