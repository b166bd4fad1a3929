library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_dfrbp_2 --corner typ_1p20V_125C at commit 3fa7edc, with BTI coefficients from config/bti_coefficients.toml.";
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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 24357.9;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 22027.8;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 29572.3;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 28168.4;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 27117.6;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 21621.8;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 27334.3;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 25663.3;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 27473;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 21003.7;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 21421.4;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 20236.4;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 20654.2;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00371637;
      rise_capacitance : 0.00370997;
      fall_capacitance : 0.00372278;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00768893, 0.00752447, 0.00788531, 0.00892389, 0.0114281, 0.0169504, 0.0285959" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0127275, 0.0126401, 0.0130207, 0.0140583, 0.0165367, 0.0220093, 0.0335823" );
        }
      }
      internal_power () {
        when : "RESET_B&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0079093, 0.00774882, 0.00811308, 0.00915486, 0.0116641, 0.017193, 0.0288449" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0126582, 0.0125769, 0.0129592, 0.0139943, 0.0164676, 0.0219322, 0.0334924" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.140563, 0.280775, 0.418269, 0.562063" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.146688, 0.234888, 0.312581, 0.381669" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00170792;
      rise_capacitance : 0.00170549;
      fall_capacitance : 0.00171034;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00823925, 0.00821671, 0.00834149, 0.00877184, 0.00984398, 0.0122656, 0.0174292" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0107189, 0.0106515, 0.0107503, 0.0111934, 0.0123011, 0.014753, 0.0199195" );
        }
      }
      internal_power () {
        when : "RESET_B&CLK&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00030751, 0.000285226, 0.000434511, 0.00083616, 0.00177198, 0.00379739, 0.00802077" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00281319, 0.00279874, 0.00294905, 0.00334972, 0.00427899, 0.00629335, 0.0105028" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.1249, 0.0617063, 0.0279125, -0.0057875", \
            "0.267394, 0.1913, 0.1508, 0.1139", \
            "0.384594, 0.2958, 0.248, 0.2073", \
            "0.507194, 0.4074, 0.353094, 0.309" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.113813, 0.007825, -0.0575625, -0.123856", \
            "0.2719, 0.166619, 0.098525, 0.0290313", \
            "0.405306, 0.299013, 0.232919, 0.163725", \
            "0.556413, 0.443012, 0.380713, 0.314219" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0488813, -0.0153, 0.00839375, 0.0361937", \
            "-0.149044, -0.128087, -0.104994, -0.0777938", \
            "-0.200419, -0.206388, -0.187488, -0.1622", \
            "-0.238606, -0.276275, -0.269787, -0.2501" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0257125, 0.0582688, 0.112462, 0.170856", \
            "-0.152781, -0.0809125, -0.028525, 0.0301688", \
            "-0.228369, -0.186506, -0.143413, -0.089325", \
            "-0.29905, -0.2961, -0.268013, -0.222725" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00429932;
      rise_capacitance : 0.00389666;
      fall_capacitance : 0.00470197;
      max_transition : 2.5074;
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00252708, -0.00255032, -0.00255329, -0.00255539, -0.00255637, -0.00255687, -0.00255694" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00265538, 0.00259026, 0.00258003, 0.00257234, 0.00256588, 0.0025598, 0.00255301" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.134694, 0.0716, 0.0380938, 0.0044", \
            "0.268594, 0.197, 0.1596, 0.1246", \
            "0.4055, 0.3258, 0.284206, 0.247006", \
            "0.5822, 0.495606, 0.450594, 0.4115" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.109681, -0.0591875, -0.0315, -0.0016", \
            "-0.238787, -0.181, -0.1514, -0.1213", \
            "-0.364294, -0.3028, -0.272106, -0.242306", \
            "-0.521788, -0.4612, -0.431406, -0.4039" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.1175, 0.394594, 0.576194, 0.775381" );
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.218435, 0.259682, 0.282453, 0.319522, 0.381239, 0.48386, 0.65477", \
            "0.248714, 0.289968, 0.312735, 0.349808, 0.411523, 0.514145, 0.685054", \
            "0.272222, 0.313475, 0.336255, 0.373315, 0.435035, 0.537654, 0.708565", \
            "0.3065, 0.347774, 0.370556, 0.407611, 0.469332, 0.57195, 0.742862", \
            "0.355071, 0.396368, 0.419135, 0.456198, 0.517908, 0.620534, 0.791443", \
            "0.423784, 0.465145, 0.487926, 0.52496, 0.586679, 0.689302, 0.860215", \
            "0.519799, 0.561446, 0.584192, 0.621211, 0.682898, 0.785525, 0.956439" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0230723, 0.0619769, 0.0925585, 0.145259, 0.235085, 0.385503, 0.636557", \
            "0.0230801, 0.061988, 0.0925595, 0.145253, 0.235084, 0.385502, 0.636557", \
            "0.0230314, 0.0619717, 0.092556, 0.145274, 0.235087, 0.385503, 0.636559", \
            "0.0230375, 0.0619982, 0.0925601, 0.14528, 0.235088, 0.385503, 0.636559", \
            "0.0230852, 0.0620262, 0.0925765, 0.14528, 0.235089, 0.3855, 0.636558", \
            "0.023188, 0.0621364, 0.0926035, 0.145314, 0.235098, 0.385507, 0.636561", \
            "0.023992, 0.0624527, 0.0928078, 0.145386, 0.235116, 0.385518, 0.63656" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.191287, 0.228662, 0.248717, 0.280554, 0.333017, 0.420029, 0.564819", \
            "0.221723, 0.259095, 0.27915, 0.310985, 0.36345, 0.45046, 0.59525", \
            "0.244833, 0.282201, 0.302256, 0.334096, 0.386563, 0.47357, 0.61836", \
            "0.277583, 0.314938, 0.334994, 0.36682, 0.419295, 0.5063, 0.651091", \
            "0.322329, 0.359705, 0.379761, 0.411596, 0.464062, 0.551069, 0.69586", \
            "0.381014, 0.418368, 0.438424, 0.470252, 0.522728, 0.609732, 0.754523", \
            "0.456263, 0.493609, 0.51366, 0.545497, 0.597962, 0.684975, 0.829766" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0195717, 0.0525763, 0.0767272, 0.118136, 0.18895, 0.308079, 0.507146", \
            "0.0195309, 0.0525779, 0.0767364, 0.118135, 0.188945, 0.30808, 0.507148", \
            "0.0195625, 0.052582, 0.0767213, 0.118127, 0.188957, 0.308074, 0.507143", \
            "0.0192787, 0.0525548, 0.0767327, 0.118119, 0.188951, 0.308075, 0.507144", \
            "0.0195304, 0.0525851, 0.0767444, 0.118139, 0.188956, 0.308074, 0.507144", \
            "0.0193028, 0.0525787, 0.0767245, 0.118116, 0.188958, 0.308072, 0.507142", \
            "0.0195306, 0.0525531, 0.0767131, 0.118131, 0.18895, 0.308079, 0.507146" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.29583, 0.309022, 0.318736, 0.327153, 0.334946, 0.355194, 0.387124, 0.439648, 0.526652, 0.671403", \
            "0.326036, 0.339225, 0.348941, 0.35736, 0.365152, 0.3854, 0.417329, 0.469854, 0.556858, 0.701609", \
            "0.350914, 0.364097, 0.373815, 0.382236, 0.390027, 0.410276, 0.442203, 0.49473, 0.581733, 0.726484", \
            "0.387091, 0.40023, 0.409949, 0.418377, 0.426165, 0.446411, 0.478348, 0.530869, 0.617873, 0.762624", \
            "0.401868, 0.414812, 0.424532, 0.43296, 0.440748, 0.460995, 0.49293, 0.545452, 0.632456, 0.777206", \
            "0.422166, 0.434337, 0.443553, 0.451687, 0.459311, 0.47933, 0.511141, 0.563614, 0.650628, 0.795427", \
            "0.457889, 0.470084, 0.479298, 0.487433, 0.495054, 0.515073, 0.546883, 0.599358, 0.686371, 0.831171", \
            "0.564992, 0.577177, 0.586401, 0.594538, 0.602163, 0.622183, 0.653996, 0.706469, 0.793488, 0.938289", \
            "0.709699, 0.72194, 0.731169, 0.739319, 0.746936, 0.766959, 0.798776, 0.851252, 0.93827, 1.08307" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0231993, 0.0315054, 0.0390829, 0.0469427, 0.0548721, 0.0784025, 0.119194, 0.189554, 0.308381, 0.507254", \
            "0.0232046, 0.0315035, 0.0390791, 0.0469489, 0.0548845, 0.0784021, 0.119189, 0.189557, 0.30838, 0.507253", \
            "0.023209, 0.031488, 0.0391111, 0.0469553, 0.0549202, 0.0783991, 0.119182, 0.189562, 0.308378, 0.507252", \
            "0.0233228, 0.0315869, 0.0392224, 0.0469108, 0.0550024, 0.0784224, 0.1192, 0.189568, 0.308376, 0.507249", \
            "0.0190209, 0.0315863, 0.03922, 0.04693, 0.0549987, 0.0784138, 0.119194, 0.189568, 0.308373, 0.507247", \
            "0.0190323, 0.0277196, 0.0356964, 0.0439989, 0.0523299, 0.0765736, 0.118016, 0.18889, 0.308057, 0.507141", \
            "0.0192045, 0.0276565, 0.0358049, 0.0440123, 0.0523796, 0.0765449, 0.117997, 0.1889, 0.308049, 0.507137", \
            "0.0191837, 0.0278275, 0.0358447, 0.0440925, 0.0524199, 0.0766226, 0.118041, 0.188893, 0.308061, 0.507142", \
            "0.01953, 0.0279615, 0.035931, 0.0441063, 0.0525249, 0.0766269, 0.118047, 0.188921, 0.308053, 0.507136" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0332468, 0.0332132, 0.0333432, 0.0334917, 0.0336349, 0.0337514, 0.0338389", \
            "0.0330178, 0.0329822, 0.0331107, 0.0332604, 0.0334026, 0.0335193, 0.0336058", \
            "0.0333394, 0.0333042, 0.0334326, 0.0335825, 0.0337237, 0.0338405, 0.0339283", \
            "0.0343912, 0.0343532, 0.0344809, 0.0346298, 0.0347726, 0.0348885, 0.0349766", \
            "0.0370397, 0.0369952, 0.0371206, 0.0372674, 0.0374082, 0.0375259, 0.0376156", \
            "0.0431437, 0.043074, 0.043192, 0.0433345, 0.0434759, 0.0435955, 0.0436872", \
            "0.0562598, 0.0561107, 0.0562128, 0.0563447, 0.0564842, 0.056607, 0.0567032" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0338537, 0.0341175, 0.0342883, 0.0344417, 0.0345671, 0.0346569, 0.0347177", \
            "0.0337478, 0.0340024, 0.0341717, 0.0343265, 0.03445, 0.0345399, 0.0346005", \
            "0.0341708, 0.0344349, 0.034604, 0.0347584, 0.0348823, 0.0349721, 0.0350328", \
            "0.0353261, 0.035581, 0.0357503, 0.0359044, 0.0360281, 0.036118, 0.0361784", \
            "0.0379975, 0.0382484, 0.0384174, 0.0385714, 0.0386949, 0.0387845, 0.0388451", \
            "0.0437513, 0.0440106, 0.0441781, 0.0443309, 0.0444533, 0.0445421, 0.044602", \
            "0.0557749, 0.0560331, 0.056199, 0.0563501, 0.0564709, 0.0565584, 0.0566171" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0441377, 0.0439193, 0.0439373, 0.0439933, 0.044055, 0.0442064, 0.0443759, 0.0445369, 0.0446718, 0.0447781", \
            "0.0438655, 0.0436436, 0.0436607, 0.0437166, 0.0437782, 0.0439295, 0.0440996, 0.0442609, 0.0443958, 0.0445022", \
            "0.0440115, 0.0437947, 0.0438121, 0.0438681, 0.0439299, 0.044081, 0.0442509, 0.0444122, 0.0445472, 0.0446537", \
            "0.0445997, 0.0443792, 0.0443969, 0.0444522, 0.0445136, 0.044664, 0.0448336, 0.0449942, 0.0451288, 0.045235", \
            "0.0404192, 0.0448004, 0.0448163, 0.0448712, 0.0449324, 0.0450818, 0.0452505, 0.0454105, 0.0455445, 0.0456501", \
            "0.0408377, 0.0408106, 0.0409118, 0.0410104, 0.0410951, 0.0412642, 0.0414214, 0.0415505, 0.0416478, 0.0417179", \
            "0.046144, 0.0461164, 0.0462191, 0.0463196, 0.0464053, 0.0465782, 0.0467414, 0.046878, 0.046983, 0.0470602", \
            "0.0519142, 0.05189, 0.0519864, 0.0520826, 0.052166, 0.0523363, 0.0524995, 0.0526382, 0.0527456, 0.0528252", \
            "0.0635556, 0.0635126, 0.0636042, 0.0636977, 0.0637794, 0.0639485, 0.0641142, 0.0642592, 0.0643762, 0.0644678" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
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
          values ( "0.126604, 0.158195, 0.180922, 0.208064, 0.248772, 0.312138, 0.415315, 0.586499", \
            "0.142274, 0.173854, 0.196582, 0.223727, 0.264426, 0.327793, 0.430965, 0.602153", \
            "0.157047, 0.18863, 0.211353, 0.238491, 0.279191, 0.342552, 0.445731, 0.616917", \
            "0.169508, 0.201091, 0.223813, 0.25095, 0.291647, 0.355006, 0.458188, 0.629376", \
            "0.180143, 0.211734, 0.23446, 0.261595, 0.302286, 0.365654, 0.46883, 0.640022", \
            "0.198, 0.229557, 0.252274, 0.279414, 0.320105, 0.383465, 0.486643, 0.657837", \
            "0.212883, 0.24446, 0.267183, 0.294316, 0.335003, 0.398362, 0.50154, 0.672736", \
            "0.237455, 0.269034, 0.291756, 0.318892, 0.359592, 0.422951, 0.526126, 0.697325", \
            "0.257644, 0.289191, 0.311908, 0.339041, 0.379744, 0.443105, 0.546287, 0.717485", \
            "0.290243, 0.321681, 0.344375, 0.371504, 0.412203, 0.475566, 0.578745, 0.74995", \
            "0.316505, 0.347842, 0.370504, 0.397615, 0.438309, 0.501668, 0.604841, 0.776046", \
            "0.358402, 0.389594, 0.41218, 0.439239, 0.479911, 0.54326, 0.64642, 0.817613", \
            "0.392036, 0.423179, 0.445702, 0.472691, 0.513328, 0.576664, 0.679817, 0.850995" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0257847, 0.0522206, 0.0749434, 0.105428, 0.155449, 0.241643, 0.389038, 0.639053", \
            "0.0258151, 0.052185, 0.074848, 0.105395, 0.155446, 0.241651, 0.389044, 0.639051", \
            "0.0258369, 0.0521946, 0.0749367, 0.105429, 0.155454, 0.241646, 0.389041, 0.639053", \
            "0.0258622, 0.0521928, 0.0749397, 0.105435, 0.15546, 0.241649, 0.389043, 0.639054", \
            "0.0256743, 0.0521944, 0.074903, 0.105393, 0.155432, 0.241647, 0.38904, 0.639049", \
            "0.0257188, 0.052201, 0.0749045, 0.10544, 0.155475, 0.241662, 0.38905, 0.639054", \
            "0.0259077, 0.0522397, 0.0749322, 0.105446, 0.155472, 0.241662, 0.38905, 0.639054", \
            "0.0258439, 0.0522303, 0.0749935, 0.10549, 0.1555, 0.241673, 0.389046, 0.63905", \
            "0.0258098, 0.0522304, 0.0750013, 0.105504, 0.155518, 0.241688, 0.389052, 0.639047", \
            "0.0257849, 0.0522098, 0.0749455, 0.105499, 0.155533, 0.241701, 0.389053, 0.639048", \
            "0.0256946, 0.0521375, 0.0748787, 0.105466, 0.15552, 0.241696, 0.389046, 0.639039", \
            "0.0256486, 0.0520201, 0.0747427, 0.105367, 0.155463, 0.241669, 0.389017, 0.639008", \
            "0.0257785, 0.0519932, 0.0747059, 0.105254, 0.155355, 0.241604, 0.388975, 0.638972" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.142261, 0.162885, 0.178569, 0.203855, 0.232634, 0.272888, 0.330827, 0.420389, 0.566034", \
            "0.150023, 0.170635, 0.186323, 0.211614, 0.240397, 0.280652, 0.338592, 0.428155, 0.573799", \
            "0.157822, 0.178444, 0.194139, 0.219433, 0.248216, 0.288475, 0.346417, 0.435979, 0.581625", \
            "0.165389, 0.186017, 0.201714, 0.227004, 0.255787, 0.296049, 0.353993, 0.443557, 0.589203", \
            "0.172518, 0.193142, 0.208825, 0.234116, 0.262906, 0.303171, 0.361117, 0.450683, 0.596329", \
            "0.17907, 0.19968, 0.215362, 0.240653, 0.269445, 0.309714, 0.367663, 0.457231, 0.602878", \
            "0.18511, 0.205718, 0.221395, 0.246683, 0.275476, 0.315747, 0.373699, 0.463269, 0.608918", \
            "0.19076, 0.211373, 0.227042, 0.252324, 0.281116, 0.32139, 0.379344, 0.468916, 0.614566", \
            "0.19606, 0.216661, 0.232337, 0.257614, 0.2864, 0.326677, 0.384634, 0.474208, 0.61986", \
            "0.205854, 0.22643, 0.242088, 0.267358, 0.296149, 0.336428, 0.394389, 0.483966, 0.629619", \
            "0.214636, 0.235248, 0.250917, 0.276188, 0.304978, 0.345262, 0.403228, 0.492807, 0.638464", \
            "0.222743, 0.243349, 0.259016, 0.2843, 0.313094, 0.353384, 0.411355, 0.500938, 0.646596", \
            "0.230301, 0.250884, 0.266544, 0.291831, 0.320639, 0.360939, 0.418916, 0.508503, 0.654163", \
            "0.244167, 0.264722, 0.280364, 0.305627, 0.334435, 0.374757, 0.432754, 0.522348, 0.668014", \
            "0.25669, 0.277241, 0.292878, 0.318131, 0.34693, 0.387248, 0.445259, 0.534869, 0.680537", \
            "0.268228, 0.288759, 0.304378, 0.329623, 0.35843, 0.398752, 0.456758, 0.54638, 0.692057", \
            "0.278931, 0.29946, 0.315079, 0.340324, 0.369133, 0.409462, 0.467475, 0.557095, 0.702783", \
            "0.29841, 0.318976, 0.3346, 0.359852, 0.388672, 0.429018, 0.487046, 0.576673, 0.722365", \
            "0.315909, 0.336529, 0.352187, 0.377468, 0.406311, 0.44668, 0.504727, 0.594365, 0.740055", \
            "0.331895, 0.352605, 0.368306, 0.393629, 0.422499, 0.462896, 0.520966, 0.610619, 0.756314", \
            "0.346669, 0.367486, 0.383242, 0.408619, 0.437529, 0.477959, 0.536051, 0.62572, 0.771422", \
            "0.373343, 0.394451, 0.41036, 0.435883, 0.464886, 0.505393, 0.563534, 0.653236, 0.798955", \
            "0.397108, 0.418533, 0.43462, 0.460338, 0.489471, 0.530071, 0.588268, 0.678002, 0.82374", \
            "0.418619, 0.440423, 0.456731, 0.482669, 0.51195, 0.552658, 0.610914, 0.70068, 0.846432", \
            "0.438405, 0.460572, 0.477107, 0.5033, 0.532749, 0.573581, 0.631906, 0.721703, 0.867469" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0336338, 0.0484125, 0.060365, 0.081033, 0.106382, 0.144681, 0.208892, 0.320451, 0.514735", \
            "0.0337655, 0.04839, 0.0603615, 0.0810614, 0.106407, 0.144677, 0.208894, 0.320466, 0.51474", \
            "0.0337051, 0.0484463, 0.0604348, 0.0811025, 0.106389, 0.144649, 0.208883, 0.320468, 0.514739", \
            "0.0336708, 0.0484758, 0.0604319, 0.0810928, 0.106402, 0.144691, 0.208895, 0.320458, 0.514732", \
            "0.0337116, 0.0484474, 0.0604013, 0.0810795, 0.106426, 0.144706, 0.208907, 0.320459, 0.514738", \
            "0.0337628, 0.0484249, 0.0603844, 0.0810978, 0.106443, 0.144713, 0.208911, 0.320465, 0.51474", \
            "0.0337497, 0.0484328, 0.0603959, 0.0811041, 0.106448, 0.144717, 0.208913, 0.320465, 0.51474", \
            "0.0336851, 0.0484655, 0.0604312, 0.0811026, 0.106444, 0.14472, 0.208913, 0.32046, 0.514738", \
            "0.0336642, 0.0484991, 0.0604737, 0.0811433, 0.106443, 0.144714, 0.208907, 0.320464, 0.514734", \
            "0.0338558, 0.0484748, 0.0604683, 0.0811638, 0.106486, 0.144726, 0.208919, 0.320478, 0.514744", \
            "0.0338817, 0.0485491, 0.0606024, 0.0812415, 0.106493, 0.144713, 0.208914, 0.32048, 0.514742", \
            "0.0338585, 0.0486728, 0.0606488, 0.0812672, 0.106549, 0.144766, 0.208929, 0.32048, 0.514741", \
            "0.033887, 0.0486252, 0.0606688, 0.0813349, 0.106608, 0.144813, 0.208952, 0.320486, 0.514743", \
            "0.0340226, 0.0486722, 0.0606814, 0.0813508, 0.106651, 0.144849, 0.209001, 0.320519, 0.514755", \
            "0.0339687, 0.0488337, 0.060802, 0.081444, 0.106693, 0.144911, 0.209043, 0.320541, 0.514769", \
            "0.0341967, 0.0488957, 0.0608429, 0.0814994, 0.106762, 0.144918, 0.209063, 0.320556, 0.514788", \
            "0.0344065, 0.0489929, 0.060963, 0.0816026, 0.106843, 0.144994, 0.209076, 0.320571, 0.514793", \
            "0.0347458, 0.0494221, 0.0612927, 0.0818406, 0.107014, 0.145124, 0.209161, 0.320603, 0.514809", \
            "0.0353667, 0.0498157, 0.0616874, 0.0821625, 0.107254, 0.145259, 0.209247, 0.320656, 0.514833", \
            "0.0359504, 0.0503839, 0.0621542, 0.0825255, 0.107517, 0.145444, 0.209363, 0.32072, 0.514862", \
            "0.0366278, 0.0509232, 0.0626446, 0.0829197, 0.107827, 0.145665, 0.209506, 0.320801, 0.514888", \
            "0.0380341, 0.0522733, 0.063796, 0.0838334, 0.108573, 0.146196, 0.209849, 0.320976, 0.514989", \
            "0.0396056, 0.0537633, 0.0651603, 0.0849224, 0.109373, 0.146762, 0.210197, 0.321189, 0.5151", \
            "0.0411073, 0.0552662, 0.0665005, 0.0860578, 0.110306, 0.147409, 0.21062, 0.321415, 0.515233", \
            "0.0426572, 0.0567797, 0.0679423, 0.0873136, 0.111278, 0.148097, 0.211057, 0.321657, 0.515365" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.213094, 0.235484, 0.252489, 0.266943, 0.279792, 0.28806, 0.295914, 0.303495, 0.310894, 0.322743, 0.334125, 0.345097, 0.35573, 0.372958, 0.389677, 0.406039, 0.422152, 0.526781, 0.698477", \
            "0.220577, 0.242979, 0.259981, 0.27444, 0.287284, 0.295551, 0.303405, 0.31099, 0.318386, 0.330236, 0.341618, 0.352589, 0.363222, 0.380453, 0.39717, 0.41353, 0.429643, 0.534271, 0.705972", \
            "0.228256, 0.250674, 0.267661, 0.28212, 0.294971, 0.303233, 0.311091, 0.318674, 0.32607, 0.337921, 0.349302, 0.360272, 0.370905, 0.388139, 0.404852, 0.421214, 0.437331, 0.54196, 0.713657", \
            "0.235895, 0.258298, 0.275295, 0.289752, 0.302604, 0.310867, 0.318724, 0.326304, 0.333704, 0.345552, 0.356934, 0.367905, 0.37854, 0.39577, 0.412485, 0.42885, 0.444964, 0.549594, 0.72129", \
            "0.243298, 0.265688, 0.282694, 0.297147, 0.309995, 0.318262, 0.326116, 0.333698, 0.341096, 0.352944, 0.364328, 0.375299, 0.385933, 0.403162, 0.419881, 0.436243, 0.452356, 0.556987, 0.728685", \
            "0.250169, 0.272567, 0.289572, 0.304028, 0.316871, 0.325138, 0.332992, 0.340576, 0.347972, 0.359821, 0.371204, 0.382175, 0.392808, 0.41004, 0.426758, 0.443118, 0.459231, 0.563864, 0.735564", \
            "0.256593, 0.278995, 0.295996, 0.310454, 0.323297, 0.331563, 0.339417, 0.347001, 0.354396, 0.366246, 0.377629, 0.388599, 0.399232, 0.416465, 0.433182, 0.449543, 0.465657, 0.570289, 0.741991", \
            "0.262576, 0.284976, 0.301978, 0.316436, 0.329278, 0.337544, 0.345398, 0.352982, 0.360377, 0.372226, 0.383609, 0.394579, 0.405213, 0.422445, 0.439162, 0.455523, 0.471637, 0.57627, 0.747973", \
            "0.26817, 0.290564, 0.307571, 0.322023, 0.334867, 0.343134, 0.350987, 0.358569, 0.365966, 0.377814, 0.389197, 0.400168, 0.410801, 0.428032, 0.44475, 0.461112, 0.477226, 0.581861, 0.753562", \
            "0.278448, 0.300856, 0.317848, 0.332304, 0.345156, 0.353416, 0.361272, 0.368852, 0.376249, 0.388097, 0.399478, 0.410449, 0.421083, 0.438315, 0.455029, 0.471396, 0.487512, 0.592147, 0.763848", \
            "0.290068, 0.310165, 0.327171, 0.341621, 0.354464, 0.36273, 0.370582, 0.378163, 0.38556, 0.397407, 0.408789, 0.41976, 0.430393, 0.447623, 0.464343, 0.480706, 0.496819, 0.601457, 0.77316", \
            "0.303177, 0.320816, 0.335733, 0.350188, 0.36303, 0.371293, 0.379147, 0.386729, 0.394122, 0.405972, 0.417353, 0.428322, 0.438955, 0.456189, 0.472905, 0.489266, 0.505384, 0.61002, 0.781726", \
            "0.315496, 0.333141, 0.346459, 0.358153, 0.370998, 0.37926, 0.387114, 0.394696, 0.402088, 0.413938, 0.425318, 0.436288, 0.44692, 0.464155, 0.48087, 0.497232, 0.513351, 0.617988, 0.789694", \
            "0.338035, 0.355668, 0.369007, 0.380548, 0.391058, 0.397961, 0.404612, 0.411083, 0.41745, 0.428508, 0.439889, 0.450859, 0.461491, 0.478725, 0.495442, 0.511802, 0.527922, 0.632561, 0.80427", \
            "0.358291, 0.375953, 0.389296, 0.400835, 0.411337, 0.418241, 0.424892, 0.431361, 0.437734, 0.448088, 0.458215, 0.468138, 0.477895, 0.493961, 0.509795, 0.525485, 0.541083, 0.645724, 0.817432", \
            "0.393858, 0.411583, 0.424954, 0.436508, 0.447023, 0.453923, 0.460576, 0.467048, 0.473407, 0.483757, 0.49388, 0.503798, 0.513549, 0.529609, 0.545436, 0.56112, 0.576718, 0.679873, 0.851067", \
            "0.452224, 0.470102, 0.483518, 0.495104, 0.505635, 0.512542, 0.519193, 0.525674, 0.532043, 0.542392, 0.552515, 0.562434, 0.572187, 0.588241, 0.604063, 0.619747, 0.635343, 0.738456, 0.909631", \
            "0.500332, 0.51828, 0.531757, 0.543368, 0.553915, 0.56083, 0.56749, 0.573966, 0.580333, 0.590687, 0.600811, 0.610729, 0.620479, 0.636537, 0.652361, 0.668042, 0.683633, 0.786748, 0.957906", \
            "0.57905, 0.597223, 0.61078, 0.622441, 0.633013, 0.639937, 0.6466, 0.653088, 0.65946, 0.669811, 0.679934, 0.68985, 0.699598, 0.715643, 0.731457, 0.747136, 0.762724, 0.865823, 1.03699", \
            "0.644132, 0.662446, 0.676079, 0.687784, 0.698381, 0.705317, 0.711988, 0.718474, 0.724854, 0.73521, 0.745334, 0.75525, 0.764998, 0.781044, 0.796858, 0.812529, 0.828114, 0.931221, 1.1024" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.0394416, 0.0556712, 0.0690085, 0.0808047, 0.0922156, 0.0999709, 0.107645, 0.115112, 0.122493, 0.134551, 0.146611, 0.158652, 0.170796, 0.191278, 0.211992, 0.232872, 0.253887, 0.397532, 0.64487", \
            "0.0393669, 0.0555919, 0.0689489, 0.0807648, 0.0922298, 0.100029, 0.107647, 0.115091, 0.122497, 0.134561, 0.146611, 0.158672, 0.17078, 0.19128, 0.211995, 0.232885, 0.253881, 0.397531, 0.644874", \
            "0.0395213, 0.0556714, 0.0689598, 0.0807478, 0.0921969, 0.100047, 0.107625, 0.115136, 0.122499, 0.134589, 0.146588, 0.158662, 0.170765, 0.191256, 0.211994, 0.232882, 0.253897, 0.397535, 0.644874", \
            "0.0395197, 0.0557, 0.069015, 0.0808032, 0.0922227, 0.100015, 0.107652, 0.115136, 0.122483, 0.134579, 0.146594, 0.158648, 0.170793, 0.191265, 0.211985, 0.232878, 0.253896, 0.397535, 0.644869", \
            "0.0394168, 0.0556604, 0.0690032, 0.0808021, 0.0922215, 0.0999841, 0.107641, 0.115106, 0.122497, 0.134544, 0.146614, 0.158658, 0.170796, 0.19128, 0.211992, 0.232875, 0.253886, 0.397531, 0.644871", \
            "0.0393685, 0.0556048, 0.0689683, 0.080779, 0.0922312, 0.100021, 0.107647, 0.115077, 0.122501, 0.134552, 0.146615, 0.158671, 0.170787, 0.191282, 0.211994, 0.232883, 0.253881, 0.397529, 0.644873", \
            "0.0393696, 0.0555926, 0.0689485, 0.0807652, 0.0922314, 0.100032, 0.107649, 0.115094, 0.122499, 0.134564, 0.146614, 0.158674, 0.170782, 0.191281, 0.211997, 0.232886, 0.253882, 0.397531, 0.644874", \
            "0.0393675, 0.0555902, 0.0689587, 0.0807728, 0.0922326, 0.100028, 0.10765, 0.115088, 0.122502, 0.13456, 0.146616, 0.158675, 0.170787, 0.191283, 0.211997, 0.232886, 0.253881, 0.397531, 0.644874", \
            "0.0393663, 0.0556357, 0.0689893, 0.0807945, 0.0922305, 0.100007, 0.107646, 0.115094, 0.122504, 0.134545, 0.14662, 0.15867, 0.170796, 0.191285, 0.211994, 0.232882, 0.253886, 0.397529, 0.644872", \
            "0.0395362, 0.0556993, 0.0690038, 0.0807918, 0.0922239, 0.100041, 0.107653, 0.115149, 0.122502, 0.134596, 0.146604, 0.158657, 0.170792, 0.191268, 0.211989, 0.232886, 0.253903, 0.397536, 0.644872", \
            "0.0262858, 0.0556486, 0.0689997, 0.0808038, 0.0922341, 0.100005, 0.10765, 0.115108, 0.122511, 0.134554, 0.146626, 0.158674, 0.170805, 0.19129, 0.212, 0.232885, 0.253891, 0.397532, 0.644872", \
            "0.0263382, 0.0398004, 0.0689593, 0.0807578, 0.0922422, 0.100056, 0.107663, 0.115125, 0.122511, 0.13459, 0.146624, 0.15869, 0.170787, 0.19129, 0.212009, 0.232896, 0.253896, 0.397537, 0.644875", \
            "0.0264163, 0.0398519, 0.0515276, 0.0807656, 0.0922412, 0.100075, 0.107666, 0.115154, 0.122523, 0.134611, 0.146619, 0.158694, 0.170786, 0.191287, 0.212013, 0.2329, 0.253907, 0.39754, 0.644876", \
            "0.0265839, 0.0400877, 0.0516982, 0.0626418, 0.0735444, 0.0811383, 0.0886612, 0.096207, 0.103767, 0.134625, 0.146644, 0.158712, 0.1708, 0.191304, 0.212024, 0.23291, 0.253912, 0.397543, 0.644877", \
            "0.0268312, 0.0402486, 0.0517801, 0.0627428, 0.0736317, 0.0811912, 0.0887027, 0.0962938, 0.103825, 0.116259, 0.128795, 0.14137, 0.154078, 0.175505, 0.197186, 0.219, 0.24089, 0.397541, 0.644874", \
            "0.0271473, 0.0405488, 0.0520821, 0.0629314, 0.0738224, 0.0813886, 0.0888835, 0.0963909, 0.103923, 0.116343, 0.128868, 0.141417, 0.154123, 0.175544, 0.19718, 0.219, 0.240894, 0.388772, 0.638962", \
            "0.027759, 0.0409718, 0.0525516, 0.0633983, 0.0741307, 0.081702, 0.0892494, 0.0967271, 0.104188, 0.116583, 0.129052, 0.141605, 0.154273, 0.175662, 0.197264, 0.219045, 0.240927, 0.388724, 0.638899", \
            "0.0282035, 0.0415654, 0.0529771, 0.0637609, 0.0745351, 0.0820251, 0.0894561, 0.0969525, 0.104434, 0.116797, 0.129237, 0.141773, 0.154392, 0.175764, 0.197366, 0.219129, 0.240976, 0.388721, 0.638857", \
            "0.0292077, 0.0423493, 0.05372, 0.0644172, 0.0749776, 0.0825158, 0.0899768, 0.0973801, 0.104792, 0.117111, 0.129503, 0.142003, 0.154615, 0.175938, 0.197491, 0.21923, 0.241084, 0.388765, 0.638851", \
            "0.0297291, 0.0429831, 0.0542537, 0.0649671, 0.0755182, 0.0829143, 0.0903394, 0.0977347, 0.105148, 0.117393, 0.12978, 0.142216, 0.154826, 0.176096, 0.197642, 0.219372, 0.241196, 0.388838, 0.638916" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0324137, 0.0321773, 0.0322131, 0.0323033, 0.032418, 0.0325372, 0.0326368, 0.0327096", \
            "0.0322191, 0.031974, 0.0320087, 0.0320985, 0.0322143, 0.0323336, 0.0324333, 0.0325074", \
            "0.0323078, 0.0320507, 0.0320875, 0.0321788, 0.0322962, 0.0324144, 0.0325154, 0.0325908", \
            "0.0324968, 0.0322499, 0.0322962, 0.0323881, 0.0325042, 0.03262, 0.03272, 0.0327954", \
            "0.0327308, 0.0324949, 0.0325282, 0.0326122, 0.032723, 0.0328389, 0.0329389, 0.0330156", \
            "0.0332753, 0.0330302, 0.0330622, 0.0331455, 0.0332566, 0.0333703, 0.0334717, 0.0335497", \
            "0.0338861, 0.033627, 0.0336605, 0.0337452, 0.0338539, 0.0339677, 0.0340692, 0.0341485", \
            "0.0351876, 0.0349277, 0.0349594, 0.0350401, 0.0351457, 0.0352586, 0.0353615, 0.0354423", \
            "0.0365575, 0.0362902, 0.0363183, 0.0363962, 0.0365013, 0.0366132, 0.0367151, 0.0367972", \
            "0.0393858, 0.0391366, 0.0391625, 0.0392329, 0.0393304, 0.0394377, 0.03954, 0.0396224", \
            "0.0423113, 0.0420516, 0.0420746, 0.0421426, 0.0422378, 0.0423429, 0.0424442, 0.0425293", \
            "0.0482798, 0.0480047, 0.0480196, 0.0480809, 0.0481707, 0.0482725, 0.0483717, 0.0484584", \
            "0.0543349, 0.0540429, 0.0540433, 0.0540972, 0.0541811, 0.0542793, 0.0543787, 0.0544657" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0346868, 0.0341499, 0.0339201, 0.0338193, 0.0338398, 0.0338942, 0.0339547, 0.0340052, 0.0340458", \
            "0.0345263, 0.0339899, 0.0337642, 0.0336599, 0.033675, 0.0337292, 0.0337894, 0.0338407, 0.0338817", \
            "0.0344467, 0.0339063, 0.0336762, 0.0335767, 0.0335948, 0.0336497, 0.0337088, 0.0337589, 0.0337992", \
            "0.0344258, 0.0338882, 0.0336571, 0.0335483, 0.0335661, 0.0336226, 0.0336841, 0.033736, 0.0337774", \
            "0.0344578, 0.0339137, 0.0336836, 0.0335787, 0.0335937, 0.0336474, 0.0337077, 0.0337588, 0.0337998", \
            "0.034512, 0.0339704, 0.0337328, 0.0336249, 0.0336434, 0.0337007, 0.0337634, 0.0338161, 0.0338581", \
            "0.0345864, 0.0340429, 0.0338093, 0.0336936, 0.0337079, 0.0337655, 0.0338302, 0.033885, 0.0339284", \
            "0.0346803, 0.0341302, 0.0338959, 0.0337831, 0.0337968, 0.0338528, 0.0339166, 0.0339713, 0.0340149", \
            "0.0347794, 0.0342306, 0.033988, 0.0338748, 0.0338904, 0.0339488, 0.0340142, 0.03407, 0.0341144", \
            "0.035006, 0.0344526, 0.0342111, 0.0340862, 0.0340959, 0.0341544, 0.0342218, 0.0342804, 0.034327", \
            "0.0352672, 0.0347048, 0.0344545, 0.0343303, 0.0343411, 0.0343988, 0.0344671, 0.0345266, 0.0345737", \
            "0.035537, 0.0349776, 0.0347232, 0.0345882, 0.0345961, 0.0346555, 0.0347269, 0.0347893, 0.0348387", \
            "0.0358312, 0.0352563, 0.0350019, 0.0348626, 0.0348643, 0.0349199, 0.0349906, 0.0350535, 0.0351031", \
            "0.0364466, 0.0358652, 0.0356013, 0.0354525, 0.0354508, 0.0355077, 0.0355813, 0.0356479, 0.0357012", \
            "0.0370958, 0.0365058, 0.0362306, 0.0360779, 0.0360735, 0.0361287, 0.0362026, 0.0362707, 0.0363256", \
            "0.037776, 0.0371768, 0.0368929, 0.0367287, 0.0367194, 0.0367731, 0.0368482, 0.0369185, 0.0369752", \
            "0.0384797, 0.0378698, 0.0375777, 0.0374028, 0.0373872, 0.0374384, 0.0375134, 0.0375852, 0.037644", \
            "0.0399416, 0.0393059, 0.0389971, 0.0388028, 0.0387744, 0.0388179, 0.0388913, 0.0389646, 0.0390256", \
            "0.0414565, 0.0407921, 0.0404683, 0.0402551, 0.0402112, 0.0402447, 0.0403141, 0.0403873, 0.0404499", \
            "0.0430057, 0.042316, 0.0419783, 0.0417408, 0.0416799, 0.0417035, 0.0417694, 0.0418429, 0.0419071", \
            "0.0445837, 0.0438721, 0.0435126, 0.0432519, 0.0431809, 0.0431978, 0.0432605, 0.0433333, 0.0433982", \
            "0.0478033, 0.0470373, 0.0466409, 0.0463444, 0.0462449, 0.0462402, 0.0462899, 0.0463575, 0.0464214", \
            "0.0510728, 0.0502563, 0.049826, 0.0494908, 0.0493622, 0.0493352, 0.0493715, 0.0494332, 0.0494954", \
            "0.0543773, 0.0535104, 0.0530499, 0.0526742, 0.0525154, 0.0524656, 0.0524881, 0.0525433, 0.0526032", \
            "0.0576998, 0.0567921, 0.0562995, 0.0558809, 0.0556962, 0.0556277, 0.0556379, 0.0556865, 0.0557437" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.0426977, 0.0418992, 0.0415252, 0.0413558, 0.0412791, 0.0412527, 0.041239, 0.0412335, 0.0412344, 0.0412405, 0.0412528, 0.0412674, 0.0412828, 0.0413096, 0.0413339, 0.0413569, 0.0413786, 0.0414784, 0.0415633", \
            "0.0425613, 0.0417474, 0.0413851, 0.0412175, 0.0411372, 0.0411072, 0.0410918, 0.0410843, 0.0410829, 0.0410885, 0.0411008, 0.0411137, 0.041128, 0.0411548, 0.0411815, 0.0412021, 0.0412238, 0.0413237, 0.0414087", \
            "0.0424756, 0.0416749, 0.0413015, 0.0411354, 0.0410598, 0.0410332, 0.0410191, 0.0410131, 0.0410133, 0.0410192, 0.0410308, 0.0410452, 0.0410607, 0.0410863, 0.0411107, 0.0411337, 0.0411543, 0.0412543, 0.0413382", \
            "0.0424376, 0.0416291, 0.0412648, 0.041093, 0.0410127, 0.0409839, 0.0409683, 0.0409615, 0.0409607, 0.040967, 0.0409788, 0.0409935, 0.041009, 0.0410359, 0.0410615, 0.0410845, 0.0411063, 0.0412076, 0.0412928", \
            "0.0424255, 0.041618, 0.0412488, 0.0410865, 0.0410095, 0.0409812, 0.0409657, 0.0409585, 0.0409571, 0.0409624, 0.0409728, 0.0409874, 0.0410029, 0.0410274, 0.0410519, 0.0410749, 0.0410956, 0.0411946, 0.0412799", \
            "0.0424353, 0.0416365, 0.0412645, 0.0410945, 0.0410167, 0.0409882, 0.0409743, 0.0409683, 0.040968, 0.040975, 0.0409871, 0.0410017, 0.0410184, 0.0410454, 0.0410699, 0.0410942, 0.041116, 0.0412176, 0.0413029", \
            "0.0424786, 0.0416645, 0.0413023, 0.0411343, 0.0410541, 0.0410233, 0.0410076, 0.0410001, 0.0409985, 0.0410038, 0.0410148, 0.0410292, 0.0410448, 0.0410706, 0.0410951, 0.0411194, 0.0411401, 0.0412417, 0.0413284", \
            "0.0425234, 0.0417178, 0.0413463, 0.0411821, 0.041106, 0.0410786, 0.0410637, 0.0410569, 0.0410556, 0.0410612, 0.0410721, 0.0410855, 0.0411011, 0.041127, 0.0411515, 0.0411747, 0.0411953, 0.0412959, 0.0413826", \
            "0.0425715, 0.041773, 0.0414002, 0.0412304, 0.0411523, 0.0411239, 0.0411096, 0.0411035, 0.0411029, 0.0411096, 0.0411213, 0.0411359, 0.0411527, 0.0411786, 0.0412043, 0.0412275, 0.0412494, 0.0413525, 0.0414393", \
            "0.042704, 0.0418909, 0.0415258, 0.041361, 0.0412815, 0.0412521, 0.0412356, 0.0412275, 0.0412248, 0.0412296, 0.0412398, 0.0412534, 0.0412679, 0.0412938, 0.0413184, 0.0413417, 0.0413624, 0.0414656, 0.0415526", \
            "0.0382967, 0.0420258, 0.0416519, 0.0414804, 0.0414016, 0.0413739, 0.0413593, 0.0413529, 0.041352, 0.0413581, 0.0413705, 0.0413843, 0.0413988, 0.041426, 0.041453, 0.0414763, 0.0414971, 0.0416017, 0.04169", \
            "0.038446, 0.0381739, 0.0418094, 0.0416409, 0.0415583, 0.0415276, 0.0415101, 0.0415013, 0.0414986, 0.0415025, 0.0415126, 0.0415261, 0.0415406, 0.0415654, 0.0415901, 0.0416146, 0.0416367, 0.0417402, 0.0418286", \
            "0.0386002, 0.0383302, 0.0382603, 0.041813, 0.0417349, 0.0417066, 0.0416908, 0.0416832, 0.0416811, 0.0416858, 0.0416961, 0.0417089, 0.0417235, 0.0417483, 0.041773, 0.0417963, 0.0418183, 0.041922, 0.0420093", \
            "0.0389792, 0.0386891, 0.0386039, 0.0385888, 0.0385996, 0.0386156, 0.0386324, 0.0386512, 0.0386705, 0.0420899, 0.0420993, 0.042111, 0.0421243, 0.0421504, 0.0421751, 0.0421972, 0.0422193, 0.042323, 0.0424127", \
            "0.0393977, 0.0390988, 0.0389969, 0.0389765, 0.0389837, 0.0389968, 0.0390121, 0.0390289, 0.0390468, 0.0390765, 0.0391055, 0.0391328, 0.0391587, 0.0391994, 0.0392341, 0.0392651, 0.0392925, 0.0427903, 0.0428813", \
            "0.044704, 0.0443923, 0.0442819, 0.044247, 0.0442454, 0.0442533, 0.0442653, 0.0442794, 0.0442948, 0.0443215, 0.0443486, 0.0443752, 0.0444004, 0.0444406, 0.044476, 0.0445088, 0.0445368, 0.0446689, 0.0447754", \
            "0.0475511, 0.0472145, 0.0470873, 0.0470356, 0.0470197, 0.0470195, 0.0470247, 0.0470328, 0.0470434, 0.0470637, 0.0470858, 0.0471076, 0.0471306, 0.0471651, 0.0471983, 0.0472277, 0.0472546, 0.0473852, 0.0474972", \
            "0.0504742, 0.0501054, 0.0499611, 0.0498984, 0.0498738, 0.0498684, 0.0498688, 0.0498729, 0.0498797, 0.0498947, 0.0499128, 0.0499312, 0.0499495, 0.0499806, 0.0500104, 0.0500388, 0.0500646, 0.0501922, 0.0503059", \
            "0.0563303, 0.0559164, 0.0557426, 0.0556571, 0.0556149, 0.0555999, 0.055592, 0.0555891, 0.0555899, 0.0555968, 0.055607, 0.0556195, 0.0556343, 0.0556596, 0.0556847, 0.0557095, 0.0557331, 0.055856, 0.0559764", \
            "0.0621156, 0.0616618, 0.0614628, 0.0613599, 0.0613056, 0.0612836, 0.06127, 0.0612621, 0.0612584, 0.0612582, 0.0612639, 0.0612729, 0.0612843, 0.0613039, 0.0613268, 0.0613484, 0.0613698, 0.0614893, 0.0616138" );
        }
      }
    }
  }
}
