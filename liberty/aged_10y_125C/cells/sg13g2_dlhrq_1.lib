library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner aged_10y_125C at commit 4fb62f5, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
          values ( "0.105345, 0.0905016, 0.12683, 0.19724", \
            "0.200365, 0.168822, 0.178783, 0.208861", \
            "0.258373, 0.215892, 0.212474, 0.2239", \
            "0.31433, 0.262279, 0.247533, 0.244213" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0594602, -0.0638797, -0.144837, -0.236341", \
            "0.162292, 0.0357297, -0.0493289, -0.146009", \
            "0.232507, 0.101257, 0.0125852, -0.0880008", \
            "0.3078, 0.171765, 0.0792844, -0.0252078" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0986617, -0.0591109, -0.0277633, 0.0181352", \
            "-0.195244, -0.150908, -0.120537, -0.0750289", \
            "-0.25374, -0.202861, -0.171513, -0.126494", \
            "-0.309892, -0.252275, -0.218193, -0.172978" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0493813, 0.0706383, 0.153353, 0.250228", \
            "-0.155338, -0.0308266, 0.0547203, 0.153646", \
            "-0.226334, -0.0969398, -0.00807266, 0.0935875", \
            "-0.302116, -0.167838, -0.0754555, 0.029525" );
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
          values ( "0.0834969, 0.216407, 0.284083, 0.316309" );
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
          values ( "-0.0106789, -0.114195, -0.184898, -0.265855", \
            "0.0517234, -0.0653664, -0.153941, -0.259605", \
            "0.0926414, -0.0250344, -0.115855, -0.225523", \
            "0.140786, 0.0239891, -0.0678078, -0.179136" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0243461, 0.143291, 0.234893, 0.348077", \
            "-0.0343453, 0.0884086, 0.183428, 0.298858", \
            "-0.0757516, 0.0460258, 0.141338, 0.257549", \
            "-0.121357, -0.00123984, 0.0938773, 0.209991" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0808273, 0.252116, 0.350652, 0.458464" );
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171454, 0.21538, 0.251356, 0.299934, 0.379543, 0.512392, 0.733594, 1.10213", \
            "0.186351, 0.230281, 0.266264, 0.31484, 0.394444, 0.527295, 0.748495, 1.11703", \
            "0.199241, 0.243174, 0.279159, 0.327737, 0.407343, 0.540193, 0.761393, 1.12993", \
            "0.218981, 0.262915, 0.298901, 0.347484, 0.427097, 0.559947, 0.781147, 1.14968", \
            "0.246998, 0.290937, 0.326921, 0.375516, 0.45515, 0.588004, 0.809204, 1.17774", \
            "0.266206, 0.310161, 0.346142, 0.394734, 0.474364, 0.607227, 0.828431, 1.19696", \
            "0.281384, 0.325356, 0.361335, 0.409929, 0.48956, 0.622422, 0.843632, 1.21217", \
            "0.304356, 0.348392, 0.384375, 0.432972, 0.512606, 0.645479, 0.866695, 1.23524", \
            "0.321162, 0.36529, 0.401292, 0.449892, 0.529529, 0.662406, 0.88363, 1.25219", \
            "0.344174, 0.388465, 0.424489, 0.473102, 0.552731, 0.685628, 0.906864, 1.27543", \
            "0.358673, 0.403131, 0.439183, 0.487809, 0.567449, 0.70035, 0.921596, 1.29018" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0249237, 0.0702724, 0.117966, 0.186336, 0.300945, 0.493908, 0.815853, 1.35252", \
            "0.0247173, 0.0701925, 0.117911, 0.18633, 0.300951, 0.493895, 0.815849, 1.35252", \
            "0.0246692, 0.0701334, 0.117868, 0.186309, 0.300947, 0.493894, 0.815845, 1.35251", \
            "0.0245857, 0.070056, 0.117802, 0.186266, 0.30094, 0.493889, 0.81584, 1.35251", \
            "0.0245665, 0.0699568, 0.117708, 0.18616, 0.300928, 0.49388, 0.815833, 1.35251", \
            "0.0246837, 0.0700198, 0.11774, 0.186185, 0.300931, 0.493877, 0.815834, 1.35251", \
            "0.0248004, 0.0700873, 0.117779, 0.186203, 0.300932, 0.493881, 0.815828, 1.35251", \
            "0.0250796, 0.0702319, 0.117867, 0.186244, 0.300944, 0.493887, 0.815835, 1.35251", \
            "0.0252993, 0.0703706, 0.117956, 0.186299, 0.300947, 0.493893, 0.815839, 1.35252", \
            "0.025888, 0.0706961, 0.118165, 0.186425, 0.301, 0.4939, 0.815846, 1.35252", \
            "0.0262975, 0.070972, 0.11836, 0.186542, 0.301035, 0.493923, 0.815849, 1.35252" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.171876, 0.20752, 0.236376, 0.275356, 0.339298, 0.445764, 0.623058, 0.918454", \
            "0.187653, 0.223299, 0.252163, 0.291132, 0.35508, 0.461543, 0.638834, 0.93423", \
            "0.201286, 0.23691, 0.265773, 0.304745, 0.368685, 0.47515, 0.652442, 0.947837", \
            "0.221062, 0.256684, 0.285544, 0.324512, 0.388446, 0.494911, 0.672203, 0.9676", \
            "0.248162, 0.28379, 0.312642, 0.351608, 0.415529, 0.521993, 0.699287, 0.994685", \
            "0.278748, 0.314386, 0.343242, 0.382196, 0.446123, 0.552584, 0.729878, 1.02528", \
            "0.311689, 0.347336, 0.376177, 0.415144, 0.479062, 0.585526, 0.762819, 1.05822", \
            "0.339402, 0.375067, 0.403916, 0.442874, 0.506798, 0.613258, 0.790547, 1.08594" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0195167, 0.0538541, 0.0898691, 0.141542, 0.228179, 0.374282, 0.618, 1.02424", \
            "0.0195403, 0.0538155, 0.0898028, 0.14153, 0.228181, 0.374276, 0.617999, 1.02423", \
            "0.0194212, 0.0537747, 0.0898015, 0.141515, 0.22819, 0.374286, 0.618005, 1.02424", \
            "0.0193241, 0.0536957, 0.0897416, 0.141482, 0.228199, 0.374294, 0.61801, 1.02424", \
            "0.0191487, 0.0534906, 0.0896279, 0.141393, 0.22821, 0.374316, 0.618022, 1.02425", \
            "0.0192048, 0.05354, 0.0895937, 0.141412, 0.228216, 0.374313, 0.618022, 1.02425", \
            "0.019231, 0.0535341, 0.0896327, 0.141405, 0.228212, 0.374312, 0.618021, 1.02425", \
            "0.0193623, 0.0535295, 0.0896296, 0.141397, 0.228194, 0.374305, 0.618014, 1.02425" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0652353, 0.0853593, 0.101785, 0.132226, 0.152706, 0.162764, 0.17272, 0.205128, 0.237101, 0.34338, 0.520501, 0.81578", \
            "0.0809482, 0.101, 0.117433, 0.14793, 0.168429, 0.178494, 0.188458, 0.220877, 0.252872, 0.359174, 0.536317, 0.831611", \
            "0.0964671, 0.116453, 0.132894, 0.163417, 0.183918, 0.193982, 0.203946, 0.236378, 0.268385, 0.374716, 0.55188, 0.847189", \
            "0.109738, 0.13038, 0.146902, 0.177432, 0.197907, 0.207961, 0.217916, 0.25033, 0.28234, 0.388688, 0.565867, 0.861188", \
            "0.120872, 0.14241, 0.159286, 0.189891, 0.210322, 0.220357, 0.230295, 0.262683, 0.29469, 0.401034, 0.578218, 0.873545", \
            "0.130685, 0.152987, 0.170186, 0.201114, 0.221515, 0.231528, 0.241448, 0.273795, 0.305794, 0.41212, 0.5893, 0.884629", \
            "0.13942, 0.162523, 0.18002, 0.211218, 0.231696, 0.241693, 0.251593, 0.283898, 0.315876, 0.42218, 0.59935, 0.894676", \
            "0.147389, 0.171254, 0.189043, 0.22045, 0.240969, 0.250997, 0.260918, 0.293189, 0.32515, 0.431424, 0.608583, 0.903903", \
            "0.154731, 0.179333, 0.197415, 0.229029, 0.249556, 0.259581, 0.269501, 0.30182, 0.33377, 0.440009, 0.617154, 0.912468", \
            "0.167446, 0.193398, 0.212064, 0.244089, 0.264625, 0.274634, 0.284535, 0.316839, 0.348856, 0.455048, 0.632136, 0.927395", \
            "0.178841, 0.205923, 0.225143, 0.257572, 0.278107, 0.288098, 0.297982, 0.330236, 0.362232, 0.468476, 0.645501, 0.940706", \
            "0.189163, 0.217272, 0.237032, 0.269842, 0.290375, 0.300346, 0.310208, 0.342422, 0.374393, 0.48064, 0.657633, 0.952781", \
            "0.198652, 0.227675, 0.247967, 0.281142, 0.301667, 0.31162, 0.321464, 0.353634, 0.385583, 0.491745, 0.66878, 0.96387", \
            "0.215611, 0.246317, 0.267597, 0.301455, 0.321947, 0.331862, 0.341674, 0.37376, 0.405676, 0.511679, 0.688752, 0.983733", \
            "0.230617, 0.262788, 0.284976, 0.319431, 0.339891, 0.349773, 0.359549, 0.391568, 0.423451, 0.529308, 0.706248, 1.00126", \
            "0.244157, 0.277623, 0.300651, 0.335638, 0.356055, 0.365903, 0.375651, 0.407603, 0.439461, 0.545179, 0.722, 1.01701", \
            "0.256542, 0.291181, 0.31499, 0.350432, 0.370807, 0.380626, 0.390347, 0.422242, 0.454075, 0.559664, 0.736365, 1.03145", \
            "0.278715, 0.315361, 0.340545, 0.376757, 0.397044, 0.406807, 0.416479, 0.448275, 0.480075, 0.586971, 0.764977, 1.06047", \
            "0.298214, 0.336624, 0.36299, 0.399779, 0.419976, 0.429689, 0.439321, 0.471187, 0.504668, 0.613062, 0.791602, 1.0872", \
            "0.315756, 0.355678, 0.38306, 0.420304, 0.440418, 0.450092, 0.459688, 0.494047, 0.527935, 0.637035, 0.81629, 1.11222", \
            "0.331733, 0.373014, 0.401296, 0.438876, 0.458909, 0.468736, 0.479821, 0.515164, 0.549471, 0.65931, 0.839389, 1.13587" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181201, 0.0372252, 0.0557679, 0.0932043, 0.11889, 0.131662, 0.144494, 0.186993, 0.229677, 0.373766, 0.616653, 1.02274", \
            "0.0182923, 0.0372738, 0.0559108, 0.0932324, 0.118851, 0.131655, 0.144442, 0.18694, 0.229627, 0.373748, 0.616655, 1.02274", \
            "0.0186584, 0.0376297, 0.0559702, 0.0932003, 0.118818, 0.131566, 0.144389, 0.186865, 0.229544, 0.373704, 0.616643, 1.02273", \
            "0.0203671, 0.0387097, 0.0566302, 0.0933491, 0.118809, 0.131563, 0.144342, 0.18678, 0.229454, 0.373659, 0.616641, 1.02273", \
            "0.0222913, 0.0403409, 0.0578619, 0.0938223, 0.119002, 0.131652, 0.144377, 0.186713, 0.22936, 0.373612, 0.616633, 1.02273", \
            "0.0238808, 0.0420785, 0.0592417, 0.0945854, 0.119508, 0.132058, 0.144653, 0.186736, 0.22929, 0.373584, 0.616629, 1.02274", \
            "0.0253557, 0.0435442, 0.0605691, 0.0953982, 0.120053, 0.132509, 0.145065, 0.186981, 0.229379, 0.37354, 0.616621, 1.02273", \
            "0.0266615, 0.0449708, 0.061826, 0.0962307, 0.120615, 0.133003, 0.145457, 0.187207, 0.22952, 0.373526, 0.616619, 1.02273", \
            "0.0278777, 0.046368, 0.0630195, 0.096971, 0.121183, 0.13347, 0.145841, 0.187424, 0.229651, 0.373588, 0.616615, 1.02273", \
            "0.0320338, 0.0491584, 0.0654107, 0.0983085, 0.122116, 0.134281, 0.146565, 0.187799, 0.229835, 0.373671, 0.616566, 1.02267", \
            "0.0345428, 0.0518345, 0.0676074, 0.0996408, 0.123018, 0.13498, 0.147091, 0.188104, 0.229968, 0.373724, 0.616634, 1.02262", \
            "0.0367811, 0.0542379, 0.0698477, 0.100905, 0.123841, 0.135619, 0.147631, 0.188291, 0.230075, 0.373755, 0.616683, 1.02258", \
            "0.0388615, 0.0565819, 0.0719355, 0.102125, 0.124624, 0.136256, 0.148119, 0.188456, 0.230072, 0.373778, 0.616716, 1.02262", \
            "0.0427422, 0.0610008, 0.0758313, 0.104383, 0.126109, 0.137415, 0.148986, 0.18871, 0.23005, 0.373772, 0.616739, 1.02268", \
            "0.0462714, 0.0649374, 0.0793776, 0.106507, 0.127449, 0.138453, 0.149799, 0.188946, 0.229999, 0.373654, 0.616741, 1.02271", \
            "0.0495648, 0.0686831, 0.0827208, 0.10841, 0.128702, 0.139433, 0.150529, 0.189139, 0.229958, 0.373512, 0.616718, 1.02272", \
            "0.0526007, 0.0721518, 0.085784, 0.110208, 0.129831, 0.140312, 0.151171, 0.189335, 0.229903, 0.373366, 0.616659, 1.02648", \
            "0.0581606, 0.0784206, 0.0912346, 0.113435, 0.131845, 0.141848, 0.15234, 0.189578, 0.22976, 0.382165, 0.623323, 1.02755", \
            "0.0632802, 0.08408, 0.096112, 0.116266, 0.133639, 0.143198, 0.153278, 0.203655, 0.243752, 0.384945, 0.625352, 1.02898", \
            "0.0679525, 0.0892161, 0.100483, 0.118759, 0.13517, 0.14437, 0.154156, 0.20779, 0.247449, 0.388029, 0.627845, 1.03061", \
            "0.0723408, 0.0939503, 0.104403, 0.120971, 0.136541, 0.163834, 0.174634, 0.211972, 0.251193, 0.39128, 0.630698, 1.03267" );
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
          values ( "0.0853925, 0.109367, 0.128758, 0.16467, 0.213192, 0.292753, 0.425565, 0.646744, 1.01526", \
            "0.0916389, 0.115583, 0.134959, 0.170865, 0.21939, 0.298951, 0.431772, 0.652954, 1.02148", \
            "0.0973247, 0.121209, 0.140582, 0.176477, 0.225008, 0.304572, 0.437409, 0.658599, 1.02713", \
            "0.108524, 0.132282, 0.151609, 0.187484, 0.236027, 0.31561, 0.448469, 0.669679, 1.03822", \
            "0.118685, 0.142769, 0.16211, 0.198003, 0.246541, 0.326115, 0.458989, 0.680214, 1.04877", \
            "0.127543, 0.152275, 0.171867, 0.207798, 0.256335, 0.335906, 0.468794, 0.69003, 1.0586", \
            "0.142932, 0.168744, 0.188782, 0.225185, 0.273822, 0.353339, 0.486226, 0.707469, 1.07605", \
            "0.15616, 0.183034, 0.203474, 0.24011, 0.288991, 0.368582, 0.501447, 0.722682, 1.09127", \
            "0.167225, 0.195165, 0.216049, 0.252988, 0.301914, 0.381737, 0.514572, 0.735756, 1.10428", \
            "0.177241, 0.206215, 0.227554, 0.264824, 0.313835, 0.393665, 0.526661, 0.747784, 1.11624", \
            "0.186464, 0.216413, 0.238229, 0.275874, 0.32501, 0.404828, 0.537974, 0.759041, 1.12742", \
            "0.195042, 0.225918, 0.248221, 0.286272, 0.335564, 0.415409, 0.54857, 0.769694, 1.138", \
            "0.210668, 0.243266, 0.266531, 0.305452, 0.355146, 0.435143, 0.568251, 0.78957, 1.15772", \
            "0.224687, 0.258853, 0.283064, 0.322908, 0.373088, 0.453359, 0.586514, 0.807873, 1.176", \
            "0.237497, 0.273057, 0.298167, 0.33896, 0.389675, 0.470309, 0.603634, 0.824939, 1.19314", \
            "0.249266, 0.286102, 0.312095, 0.35385, 0.40514, 0.48619, 0.619792, 0.841126, 1.2094", \
            "0.270455, 0.309568, 0.337167, 0.380842, 0.433353, 0.515342, 0.649713, 0.8714, 1.23959", \
            "0.289249, 0.330299, 0.359366, 0.404933, 0.458719, 0.541713, 0.677024, 0.899426, 1.26765", \
            "0.306194, 0.348974, 0.379395, 0.426789, 0.481891, 0.565926, 0.702248, 0.925618, 1.29419", \
            "0.321733, 0.366067, 0.397719, 0.446866, 0.503305, 0.588403, 0.725759, 0.950248, 1.31946" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0232017, 0.046077, 0.0692836, 0.117402, 0.186083, 0.300899, 0.493883, 0.815841, 1.35252", \
            "0.0231892, 0.0460653, 0.0692633, 0.117392, 0.18607, 0.300892, 0.493875, 0.815838, 1.35252", \
            "0.0231997, 0.0460769, 0.0693048, 0.117405, 0.186055, 0.300886, 0.493864, 0.815836, 1.35251", \
            "0.0232742, 0.0461861, 0.0693685, 0.117413, 0.186016, 0.300862, 0.49386, 0.815828, 1.35252", \
            "0.0242815, 0.0466146, 0.0695595, 0.117447, 0.18605, 0.300856, 0.493842, 0.815812, 1.35251", \
            "0.0255816, 0.0478583, 0.0704307, 0.117812, 0.186107, 0.300857, 0.493832, 0.815807, 1.35251", \
            "0.0275958, 0.0499088, 0.0722121, 0.119024, 0.186795, 0.301034, 0.493813, 0.815786, 1.3525", \
            "0.0295931, 0.0520063, 0.0738954, 0.120227, 0.187563, 0.301522, 0.493935, 0.81577, 1.3525", \
            "0.0318332, 0.0540647, 0.0756162, 0.121332, 0.188306, 0.301887, 0.494185, 0.815701, 1.35243", \
            "0.0338565, 0.0562449, 0.0774386, 0.122506, 0.189011, 0.302262, 0.494383, 0.815824, 1.35235", \
            "0.035815, 0.0583308, 0.0792786, 0.123741, 0.189712, 0.302649, 0.494579, 0.815971, 1.35228", \
            "0.0375401, 0.0603841, 0.0811301, 0.125048, 0.190498, 0.303083, 0.494781, 0.816095, 1.35229", \
            "0.0409865, 0.064285, 0.0848594, 0.127862, 0.192293, 0.303925, 0.495279, 0.816329, 1.35251", \
            "0.0440239, 0.0680441, 0.0884616, 0.130806, 0.194325, 0.305043, 0.49595, 0.816622, 1.35267", \
            "0.0469112, 0.0715752, 0.0920338, 0.133776, 0.196561, 0.306421, 0.496671, 0.817043, 1.35283", \
            "0.0495947, 0.0748855, 0.095444, 0.136773, 0.198891, 0.307994, 0.497626, 0.817617, 1.35305", \
            "0.054761, 0.0811045, 0.102033, 0.14277, 0.203742, 0.311548, 0.500122, 0.81921, 1.35378", \
            "0.0594191, 0.0868044, 0.108255, 0.148677, 0.208713, 0.315402, 0.503208, 0.821338, 1.35502", \
            "0.0637373, 0.0921116, 0.114105, 0.154455, 0.213713, 0.319429, 0.50667, 0.824059, 1.35679", \
            "0.0678747, 0.097091, 0.119644, 0.160125, 0.218719, 0.323535, 0.510357, 0.82725, 1.359" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0155566, 0.0157797, 0.0159111, 0.0160119, 0.0161057, 0.0161577, 0.0161937, 0.0161979", \
            "0.0153377, 0.0155619, 0.0156933, 0.0157938, 0.0158884, 0.0159404, 0.0159757, 0.0159807", \
            "0.0153442, 0.015569, 0.0157004, 0.0158012, 0.0158958, 0.0159475, 0.0159845, 0.0159891", \
            "0.0154798, 0.0157039, 0.0158355, 0.0159366, 0.0160317, 0.0160839, 0.0161205, 0.0161283", \
            "0.0159882, 0.0162033, 0.016335, 0.0164366, 0.016533, 0.0165863, 0.0166247, 0.0166353", \
            "0.0171654, 0.0173845, 0.0175152, 0.0176169, 0.0177135, 0.0177669, 0.0178079, 0.0178267", \
            "0.0199156, 0.0201251, 0.0202535, 0.0203552, 0.020453, 0.0205077, 0.020551, 0.0205803", \
            "0.0259318, 0.0261191, 0.0262438, 0.0263457, 0.0264453, 0.0265026, 0.02655, 0.026591" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.019468, 0.0198216, 0.0199424, 0.0200173, 0.0200773, 0.020121, 0.020158, 0.0201897", \
            "0.0193055, 0.0196571, 0.0197782, 0.0198527, 0.0199138, 0.0199577, 0.0199947, 0.0200265", \
            "0.019309, 0.0196555, 0.0197764, 0.0198519, 0.0199129, 0.0199567, 0.0199938, 0.0200257", \
            "0.019432, 0.0197833, 0.0199055, 0.0199811, 0.0200427, 0.020087, 0.0201243, 0.0201565", \
            "0.0199122, 0.0202619, 0.0203845, 0.0204616, 0.0205251, 0.0205695, 0.0206069, 0.0206395", \
            "0.0210792, 0.0214182, 0.0215407, 0.0216182, 0.0216821, 0.0217265, 0.0217637, 0.0217961", \
            "0.0238062, 0.0241356, 0.0242584, 0.0243373, 0.0244021, 0.0244466, 0.0244836, 0.0245156", \
            "0.029807, 0.0301096, 0.0302325, 0.0303137, 0.0303805, 0.0304255, 0.0304622, 0.0304934" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0175432, 0.0177713, 0.0179046, 0.0180039, 0.018099, 0.0181474, 0.018182, 0.0181849", \
            "0.0172324, 0.0174598, 0.017593, 0.017694, 0.0177875, 0.0178378, 0.0178717, 0.0178755", \
            "0.0171769, 0.0174015, 0.0175352, 0.0176358, 0.0177291, 0.0177803, 0.0178146, 0.0178193", \
            "0.017314, 0.0175361, 0.0176684, 0.0177694, 0.0178637, 0.0179149, 0.0179514, 0.0179581", \
            "0.0179411, 0.018156, 0.0182872, 0.0183884, 0.0184837, 0.0185358, 0.0185753, 0.0185863", \
            "0.0186984, 0.0189094, 0.019039, 0.0191406, 0.0192376, 0.0192921, 0.0193318, 0.0193475", \
            "0.0195486, 0.0197513, 0.0198801, 0.0199829, 0.0200814, 0.0201372, 0.0201794, 0.0201984", \
            "0.0213878, 0.0215769, 0.0217035, 0.0218074, 0.0219092, 0.0219674, 0.0220116, 0.0220389", \
            "0.0233275, 0.0235062, 0.023631, 0.0237357, 0.0238398, 0.0238998, 0.023948, 0.0239802", \
            "0.0273552, 0.0275123, 0.0276338, 0.02774, 0.0278492, 0.0279117, 0.0279636, 0.028004", \
            "0.0314752, 0.0316126, 0.0317311, 0.031838, 0.03195, 0.0320159, 0.0320696, 0.032116" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181544, 0.0185031, 0.0186232, 0.018697, 0.0187567, 0.0188009, 0.0188389, 0.0188721", \
            "0.0179352, 0.0182862, 0.0184063, 0.0184813, 0.0185402, 0.0185849, 0.0186228, 0.0186562", \
            "0.0179746, 0.018321, 0.0184419, 0.0185161, 0.0185751, 0.0186206, 0.0186587, 0.0186919", \
            "0.0182216, 0.0185652, 0.0186853, 0.0187603, 0.0188201, 0.0188648, 0.0189029, 0.0189362", \
            "0.0189404, 0.0192836, 0.0194037, 0.0194784, 0.0195385, 0.019583, 0.0196209, 0.0196541", \
            "0.0205787, 0.0209253, 0.0210446, 0.0211189, 0.0211786, 0.0212224, 0.0212596, 0.0212922", \
            "0.0242063, 0.0245487, 0.0246675, 0.0247409, 0.0248002, 0.0248423, 0.024878, 0.0249097", \
            "0.0317618, 0.0321109, 0.0322289, 0.0323017, 0.0323608, 0.0324, 0.0324333, 0.0324629" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00977909, 0.0176435, 0.0177625, 0.0178607, 0.0178928, 0.017904, 0.0179135, 0.0179348, 0.0179482, 0.0179749, 0.0179944, 0.0180088", \
            "0.00961393, 0.0173638, 0.017485, 0.0176014, 0.0176437, 0.0176592, 0.0176727, 0.0177042, 0.0177258, 0.0177606, 0.0177854, 0.0178036", \
            "0.00961544, 0.017207, 0.01732, 0.0174463, 0.0174966, 0.017516, 0.0175326, 0.0175749, 0.0176043, 0.0176489, 0.0176802, 0.0177027", \
            "0.00970501, 0.0171431, 0.0172448, 0.017371, 0.0174256, 0.0174474, 0.0174663, 0.0175159, 0.0175521, 0.0176027, 0.0176389, 0.0176652", \
            "0.00985274, 0.0171404, 0.0172298, 0.0173523, 0.0174092, 0.0174324, 0.017453, 0.0175079, 0.0175497, 0.0176049, 0.0176452, 0.0176741", \
            "0.0100141, 0.0171847, 0.0172615, 0.0173785, 0.0174366, 0.0174608, 0.0174827, 0.017542, 0.0175885, 0.0176472, 0.0176906, 0.0177221", \
            "0.0101927, 0.0172678, 0.0173328, 0.0174444, 0.0175028, 0.0175278, 0.0175505, 0.0176137, 0.0176644, 0.0177255, 0.0177715, 0.0178053", \
            "0.0103859, 0.0173786, 0.0174341, 0.0175389, 0.0175972, 0.0176227, 0.0176461, 0.0177125, 0.0177672, 0.0178299, 0.0178782, 0.0179138", \
            "0.0105928, 0.0175095, 0.0175547, 0.0176534, 0.0177112, 0.017737, 0.017761, 0.0178303, 0.0178884, 0.0179524, 0.0180022, 0.0180398", \
            "0.0179291, 0.0178193, 0.0178416, 0.0179208, 0.0179726, 0.0179963, 0.0180188, 0.0180849, 0.0181413, 0.0182069, 0.0182602, 0.0183018", \
            "0.01833, 0.018165, 0.0181658, 0.0182254, 0.0182706, 0.0182922, 0.0183128, 0.0183749, 0.0184292, 0.0184933, 0.0185504, 0.0185956", \
            "0.0187499, 0.0185323, 0.0185124, 0.0185528, 0.0185914, 0.0186105, 0.0186292, 0.0186867, 0.0187383, 0.0188028, 0.0188601, 0.0189083", \
            "0.0191813, 0.0189127, 0.0188731, 0.0188946, 0.0189263, 0.0189428, 0.0189594, 0.0190123, 0.0190608, 0.0191234, 0.0191817, 0.0192325", \
            "0.0200565, 0.0196947, 0.0196174, 0.0196023, 0.0196201, 0.0196316, 0.0196439, 0.0196863, 0.0197281, 0.0197855, 0.0198442, 0.0198995", \
            "0.0209384, 0.0204902, 0.020377, 0.0203268, 0.0203308, 0.0203372, 0.020345, 0.0203768, 0.0204113, 0.0204619, 0.02052, 0.020579", \
            "0.0218192, 0.0212898, 0.0211425, 0.0210584, 0.0210492, 0.0210503, 0.021054, 0.0210748, 0.0211018, 0.0211455, 0.0212029, 0.0212671", \
            "0.0226938, 0.0220891, 0.0219095, 0.021793, 0.0217709, 0.0217673, 0.0217665, 0.0217769, 0.0217969, 0.0218339, 0.0218919, 0.0161286", \
            "0.0244195, 0.0236756, 0.0234342, 0.0232556, 0.0232079, 0.0231943, 0.023185, 0.0231736, 0.023178, 0.0178348, 0.0178965, 0.0179739", \
            "0.0261072, 0.0252385, 0.0249392, 0.024701, 0.0246283, 0.0246049, 0.0245869, 0.0196948, 0.0196942, 0.0197146, 0.0197702, 0.0198502", \
            "0.0277586, 0.0267765, 0.0264232, 0.0261288, 0.0260322, 0.025999, 0.0259727, 0.0216291, 0.0216145, 0.0216188, 0.0216669, 0.0217483", \
            "0.0293747, 0.0282888, 0.0278851, 0.0275376, 0.0274179, 0.0236621, 0.0236368, 0.0235823, 0.0235538, 0.0235412, 0.0235811, 0.0236628" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "GATE&D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00702141, 0.00719405, 0.00731596, 0.00744142, 0.00752183, 0.00758992, 0.00762083, 0.00763753, 0.00762653", \
            "0.00687537, 0.00704485, 0.00716307, 0.00728905, 0.00737303, 0.00744582, 0.00747736, 0.00749555, 0.00748635", \
            "0.00679412, 0.00695529, 0.00706946, 0.00719657, 0.00728531, 0.00736425, 0.0073999, 0.00741958, 0.00741219", \
            "0.00671365, 0.00684216, 0.00694713, 0.00707517, 0.0071722, 0.00726305, 0.00730508, 0.00733012, 0.00732752", \
            "0.00670144, 0.00680003, 0.00689482, 0.00702062, 0.0071229, 0.00722355, 0.00727061, 0.00730097, 0.00730193", \
            "0.00675463, 0.00681417, 0.00689997, 0.0070222, 0.00712807, 0.00723684, 0.00728893, 0.00732221, 0.00732793", \
            "0.00692999, 0.00694587, 0.00700771, 0.00711913, 0.00722856, 0.00735039, 0.00740931, 0.00744964, 0.00746129", \
            "0.00720175, 0.00716872, 0.00721632, 0.00731488, 0.00742394, 0.00755534, 0.00761844, 0.00766462, 0.00768232", \
            "0.00750323, 0.00742778, 0.00745812, 0.00754366, 0.00764882, 0.00778442, 0.00784917, 0.00790192, 0.00792565", \
            "0.00785204, 0.00773756, 0.00775245, 0.00782474, 0.00792551, 0.00806376, 0.00813027, 0.00818597, 0.0082169", \
            "0.00823555, 0.00808416, 0.00808503, 0.00814491, 0.00824082, 0.00838052, 0.00844736, 0.00850598, 0.00854286", \
            "0.00864363, 0.00845811, 0.00844604, 0.00849411, 0.00858504, 0.00872594, 0.00879202, 0.00885235, 0.00889513", \
            "0.00951074, 0.00926138, 0.00922572, 0.00925268, 0.00933376, 0.00947587, 0.0095379, 0.00960278, 0.00965359", \
            "0.0104218, 0.0101132, 0.0100563, 0.010064, 0.0101363, 0.0102791, 0.0103365, 0.0104023, 0.0104597", \
            "0.0113596, 0.0109961, 0.0109193, 0.0109093, 0.0109735, 0.0111165, 0.0111688, 0.0112341, 0.011298", \
            "0.0123156, 0.0119005, 0.0118049, 0.0117783, 0.0118347, 0.0119783, 0.0120238, 0.0120887, 0.0121576", \
            "0.0142647, 0.0137536, 0.013623, 0.0135655, 0.0136074, 0.0137522, 0.0137854, 0.0138458, 0.0139242", \
            "0.016246, 0.0156484, 0.0154847, 0.015399, 0.0154277, 0.0155739, 0.0155927, 0.0156483, 0.0157333", \
            "0.0182489, 0.0175721, 0.0173769, 0.0172647, 0.0172813, 0.017429, 0.0174335, 0.0174844, 0.017572", \
            "0.0202668, 0.0195174, 0.0192919, 0.0191545, 0.0191598, 0.0193095, 0.0192996, 0.0193433, 0.0194356" );
        }
      }
    }
  }
}
