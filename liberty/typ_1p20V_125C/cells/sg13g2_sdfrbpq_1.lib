library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_sdfrbpq_1 --corner typ_1p20V_125C at commit 4314aa9, with BTI coefficients from config/bti_coefficients.toml.";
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0752813, 0.234675, 0.347275, 0.464269" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.139988, 0.233888, 0.311075, 0.379969" );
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.208681, 0.146688, 0.119988, 0.0913938", \
            "0.324462, 0.262375, 0.235575, 0.206975", \
            "0.399463, 0.337169, 0.310269, 0.281575", \
            "0.469556, 0.406869, 0.379769, 0.351069" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.215094, 0.110506, 0.0458125, -0.020275", \
            "0.336081, 0.231494, 0.1668, 0.100612", \
            "0.428681, 0.324194, 0.2593, 0.193206", \
            "0.529875, 0.425388, 0.360294, 0.2941" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.139669, -0.102581, -0.0772875, -0.0489937", \
            "-0.250056, -0.212769, -0.187381, -0.159175", \
            "-0.322456, -0.284969, -0.259575, -0.231275", \
            "-0.392144, -0.354263, -0.328863, -0.300469" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.135588, -0.0482, 0.0146938, 0.0823813", \
            "-0.255275, -0.167694, -0.1048, -0.0371063", \
            "-0.349181, -0.261494, -0.198506, -0.130706", \
            "-0.453388, -0.3656, -0.302606, -0.234613" );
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.136288, 0.0744937, 0.0479, 0.0194", \
            "0.2715, 0.1989, 0.169906, 0.141306", \
            "0.558781, 0.364638, 0.313613, 0.279406", \
            "1.21586, 0.834162, 0.614706, 0.50435" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.105181, -0.0551937, -0.0274938, 0.0022", \
            "-0.231288, -0.1747, -0.1455, -0.115906", \
            "-0.353581, -0.2942, -0.2647, -0.236006", \
            "-0.506081, -0.4486, -0.4213, -0.396" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.109206, 0.347475, 0.524769, 0.726769" );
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.208481, 0.146581, 0.119788, 0.0911938", \
            "0.324369, 0.262275, 0.235475, 0.206875", \
            "0.399363, 0.337069, 0.310169, 0.281475", \
            "0.469456, 0.406769, 0.379669, 0.350969" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.215194, 0.110606, 0.0459125, -0.020175", \
            "0.336081, 0.231594, 0.166806, 0.100712", \
            "0.428775, 0.324294, 0.2594, 0.193206", \
            "0.529969, 0.425394, 0.360394, 0.294106" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.139769, -0.102781, -0.0773875, -0.0491875", \
            "-0.250056, -0.212769, -0.187375, -0.159081", \
            "-0.32245, -0.284963, -0.259569, -0.231275", \
            "-0.392144, -0.354263, -0.328769, -0.300469" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.135494, -0.0481, 0.0147938, 0.0824813", \
            "-0.255281, -0.167694, -0.1048, -0.0371063", \
            "-0.349181, -0.261494, -0.1986, -0.130806", \
            "-0.453481, -0.3656, -0.302606, -0.234706" );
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
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.248475, 0.150669, 0.123881, 0.0952813", \
            "0.347969, 0.256775, 0.229975, 0.201288", \
            "0.416069, 0.330975, 0.304075, 0.275381", \
            "0.491663, 0.407375, 0.380375, 0.351581" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.244769, 0.182869, 0.156075, 0.127481", \
            "0.336056, 0.274063, 0.247363, 0.218675", \
            "0.397375, 0.326363, 0.299563, 0.270969", \
            "0.481475, 0.376987, 0.346662, 0.318063" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.14865, -0.0863813, -0.0234875, 0.0441062", \
            "-0.254756, -0.185875, -0.122981, -0.0553875", \
            "-0.328956, -0.253975, -0.191081, -0.123488", \
            "-0.405356, -0.329469, -0.266575, -0.198981" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.146388, -0.059, 0.00389375, 0.0714813", \
            "-0.245181, -0.157694, -0.0948937, -0.0272062", \
            "-0.322575, -0.234988, -0.172094, -0.1044", \
            "-0.371531, -0.318881, -0.255894, -0.188094" );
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
