library (sg13g2_haste_typ_1p20V_25C) {
  comment : "Written by haste liberty sg13g2_sdfrbpq_1 --corner typ_1p20V_25C at commit 4314aa9, with BTI coefficients from config/bti_coefficients.toml.";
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
  nom_temperature : 25;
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
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 603.262;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 580.355;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 630.893;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 681.488;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 596.534;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 559.264;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 588.713;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 625.099;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 589.758;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 570.384;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 620.922;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 670.808;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 585.854;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 585.896;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 559.698;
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
      capacitance : 0.00372026;
      rise_capacitance : 0.00371226;
      fall_capacitance : 0.00372827;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!SCE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00757136, 0.00720142, 0.00725867, 0.00760245, 0.00860421, 0.0110017, 0.0163412" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0126097, 0.0123339, 0.0124174, 0.0127811, 0.0138008, 0.0162107, 0.0215583" );
        }
      }
      internal_power () {
        when : "RESET_B&!SCE&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00777371, 0.00740813, 0.00746912, 0.00781971, 0.00882891, 0.0112317, 0.0165731" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0125165, 0.0122486, 0.0123394, 0.0127077, 0.0137302, 0.0161397, 0.0214864" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0704813, 0.261775, 0.395069, 0.536263" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.144094, 0.258288, 0.353375, 0.440969" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0035055;
      rise_capacitance : 0.00350094;
      fall_capacitance : 0.00351007;
      nextstate_type : data;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0155532, 0.015249, 0.0151965, 0.0153907, 0.0161359, 0.0180542, 0.0224598" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0213982, 0.0211066, 0.0211631, 0.0215049, 0.0224484, 0.0246224, 0.0293219" );
        }
      }
      internal_power () {
        when : "RESET_B&CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00788574, 0.00758322, 0.00752454, 0.00771193, 0.00845046, 0.0103675, 0.0147695" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0138785, 0.0135883, 0.0136489, 0.0139962, 0.0149514, 0.0171416, 0.0218607" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.197975, 0.125281, 0.0899875, 0.0519937", \
            "0.331563, 0.258775, 0.223475, 0.185475", \
            "0.422162, 0.349169, 0.313675, 0.275675", \
            "0.51095, 0.437562, 0.402063, 0.363869" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.2179, 0.0928125, 0.0141125, -0.066275", \
            "0.355181, 0.2301, 0.151306, 0.0709188", \
            "0.455781, 0.3307, 0.251906, 0.171513", \
            "0.561875, 0.436794, 0.358, 0.277606" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.132556, -0.0856813, -0.0536875, -0.018", \
            "-0.25955, -0.212569, -0.180575, -0.144781", \
            "-0.344744, -0.297469, -0.265469, -0.229575", \
            "-0.430237, -0.382656, -0.350656, -0.314663" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.132188, -0.0327, 0.0407875, 0.119575", \
            "-0.265875, -0.166294, -0.0929, -0.0140125", \
            "-0.365069, -0.265388, -0.192094, -0.113106", \
            "-0.472369, -0.372587, -0.299294, -0.2203" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00427307;
      rise_capacitance : 0.00388757;
      fall_capacitance : 0.00465858;
      max_transition : 2.5074;
      internal_power () {
        when : "!CLK&!D&!SCD&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.0025198, -0.00254149, -0.00254449, -0.00254668, -0.00254769, -0.00254828, -0.00254859" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00255705, 0.0025485, 0.00254859, 0.0025488, 0.00254869, 0.00254844, 0.00254799" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.129681, 0.0570937, 0.0219938, -0.0159", \
            "0.283788, 0.199394, 0.1621, 0.124", \
            "0.595981, 0.368944, 0.304713, 0.260106", \
            "1.29115, 0.882169, 0.636031, 0.485363" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0986812, -0.0396875, -0.00399375, 0.0341938", \
            "-0.244775, -0.177894, -0.141, -0.1026", \
            "-0.374381, -0.3016, -0.2622, -0.222606", \
            "-0.527981, -0.454494, -0.4146, -0.375006" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.110406, 0.385475, 0.584275, 0.803763" );
        }
      }
    }
    pin (SCD) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00350568;
      rise_capacitance : 0.00350145;
      fall_capacitance : 0.0035099;
      nextstate_type : scan_in;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0151414, 0.014835, 0.0147819, 0.0149753, 0.0157192, 0.0176352, 0.0220365" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0219249, 0.0216348, 0.0216904, 0.0220326, 0.0229763, 0.0251506, 0.0298501" );
        }
      }
      internal_power () {
        when : "RESET_B&!CLK&!SCE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00188398, -0.00192847, -0.00194767, -0.00196623, -0.00198436, -0.00200616, -0.0020373" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00264806, 0.0026565, 0.00265765, 0.00265842, 0.00265879, 0.002659, 0.00265908" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.197775, 0.124988, 0.0896875, 0.0517937", \
            "0.331463, 0.258675, 0.223375, 0.185375", \
            "0.422156, 0.349069, 0.313669, 0.275575", \
            "0.51085, 0.437463, 0.401963, 0.363775" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.218, 0.0930062, 0.0142188, -0.066175", \
            "0.355188, 0.2301, 0.151406, 0.0710125", \
            "0.455881, 0.330794, 0.252006, 0.171613", \
            "0.561975, 0.436894, 0.358, 0.277606" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.132663, -0.0858813, -0.0538875, -0.0181938", \
            "-0.25955, -0.212569, -0.180575, -0.144781", \
            "-0.344738, -0.297463, -0.265469, -0.229575", \
            "-0.430237, -0.382656, -0.350563, -0.314663" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.132087, -0.0326063, 0.0407875, 0.119581", \
            "-0.265875, -0.166294, -0.0929063, -0.0140125", \
            "-0.365075, -0.265394, -0.1921, -0.1132", \
            "-0.472369, -0.372594, -0.299394, -0.220306" );
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00539875;
      rise_capacitance : 0.00543604;
      fall_capacitance : 0.00536147;
      nextstate_type : scan_enable;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!D&!SCD&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.000727318, -0.000952517, -0.00089571, -0.000631964, 7.59928e-05, 0.00173828, 0.00539112" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00718144, 0.00707805, 0.00716697, 0.00745926, 0.0081915, 0.00987225, 0.0135363" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.250075, 0.129169, 0.0938688, 0.0558812", \
            "0.366363, 0.259369, 0.223975, 0.185981", \
            "0.447056, 0.351475, 0.316081, 0.278081", \
            "0.535956, 0.447275, 0.411875, 0.373775" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.234263, 0.161475, 0.126175, 0.0882813", \
            "0.347681, 0.272063, 0.236769, 0.198775", \
            "0.438481, 0.338756, 0.303363, 0.265463", \
            "0.536475, 0.411394, 0.366663, 0.328756" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.139944, -0.0687813, 0.0046125, 0.0834", \
            "-0.270244, -0.185069, -0.111675, -0.0328813", \
            "-0.362444, -0.265669, -0.192275, -0.113481", \
            "-0.45415, -0.354663, -0.281269, -0.202475" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.142388, -0.0429, 0.0305813, 0.109281", \
            "-0.265781, -0.166294, -0.0929, -0.0141063", \
            "-0.349631, -0.256994, -0.1836, -0.1048", \
            "-0.412925, -0.354888, -0.281594, -0.202694" );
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
          values ( "0.161284, 0.204176, 0.237089, 0.280889, 0.352352, 0.471519, 0.669836, 1.00019", \
            "0.178175, 0.221063, 0.253983, 0.297781, 0.369245, 0.48841, 0.686727, 1.01708", \
            "0.194268, 0.237148, 0.270068, 0.31386, 0.38533, 0.504494, 0.70281, 1.03316", \
            "0.208392, 0.251283, 0.284197, 0.327997, 0.399461, 0.518628, 0.716945, 1.0473", \
            "0.220722, 0.263613, 0.296526, 0.340327, 0.411792, 0.53096, 0.729278, 1.05963", \
            "0.241838, 0.284728, 0.317633, 0.361436, 0.432906, 0.552073, 0.750395, 1.08075", \
            "0.259685, 0.302567, 0.335488, 0.37929, 0.45076, 0.56993, 0.76825, 1.0986", \
            "0.289344, 0.332248, 0.365167, 0.408965, 0.480441, 0.599615, 0.797936, 1.12829", \
            "0.313769, 0.356702, 0.389617, 0.433415, 0.504899, 0.624074, 0.822398, 1.15275", \
            "0.353327, 0.396367, 0.42928, 0.473095, 0.544574, 0.663754, 0.862082, 1.19244", \
            "0.385454, 0.428578, 0.461516, 0.505322, 0.57681, 0.69599, 0.89432, 1.22468", \
            "0.437327, 0.480553, 0.513515, 0.557334, 0.628828, 0.748014, 0.94635, 1.27672", \
            "0.479625, 0.522875, 0.555845, 0.59968, 0.671181, 0.790375, 0.988717, 1.31909" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0265038, 0.0665483, 0.108433, 0.169074, 0.27124, 0.443549, 0.731192, 1.21071", \
            "0.0265029, 0.066539, 0.108441, 0.169081, 0.271243, 0.443546, 0.731194, 1.21072", \
            "0.0265404, 0.0665319, 0.108463, 0.16908, 0.271244, 0.443543, 0.731196, 1.21072", \
            "0.0265223, 0.0665487, 0.108439, 0.169078, 0.271241, 0.443548, 0.731193, 1.21072", \
            "0.0265319, 0.066558, 0.108441, 0.169078, 0.271241, 0.443549, 0.731193, 1.21071", \
            "0.0266387, 0.0666026, 0.108458, 0.169062, 0.271232, 0.443551, 0.731194, 1.21071", \
            "0.026569, 0.0665977, 0.108465, 0.169092, 0.271247, 0.443547, 0.731195, 1.21072", \
            "0.0267078, 0.0666114, 0.108488, 0.169097, 0.271248, 0.443547, 0.731195, 1.21072", \
            "0.0268506, 0.0666866, 0.108519, 0.169092, 0.271252, 0.443547, 0.731196, 1.21072", \
            "0.0270509, 0.0668008, 0.108553, 0.169114, 0.271248, 0.443552, 0.731197, 1.21072", \
            "0.0272567, 0.0668966, 0.108647, 0.16916, 0.271272, 0.443556, 0.731203, 1.21073", \
            "0.0274175, 0.0670286, 0.108756, 0.169234, 0.271309, 0.443567, 0.731215, 1.21074", \
            "0.0274687, 0.0671103, 0.108799, 0.169282, 0.271343, 0.443586, 0.731224, 1.21075" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.167663, 0.205812, 0.233221, 0.268677, 0.325828, 0.420792, 0.578711, 0.841706", \
            "0.184852, 0.223008, 0.250416, 0.285871, 0.343024, 0.437988, 0.595906, 0.858902", \
            "0.201171, 0.239344, 0.266754, 0.302207, 0.359357, 0.454322, 0.612241, 0.875236", \
            "0.215244, 0.253385, 0.280795, 0.316251, 0.373401, 0.468365, 0.626285, 0.889279", \
            "0.227287, 0.265435, 0.292844, 0.3283, 0.385451, 0.480415, 0.638334, 0.901329", \
            "0.247883, 0.286038, 0.31345, 0.348905, 0.406053, 0.501019, 0.658939, 0.921933", \
            "0.265129, 0.303301, 0.330712, 0.366165, 0.423316, 0.518281, 0.676201, 0.939197", \
            "0.293613, 0.331764, 0.359175, 0.39463, 0.451776, 0.546742, 0.704665, 0.96766", \
            "0.316891, 0.355063, 0.382472, 0.417925, 0.475077, 0.570043, 0.727963, 0.990958", \
            "0.354493, 0.392636, 0.420047, 0.455502, 0.512652, 0.607617, 0.765538, 1.02853", \
            "0.384869, 0.423003, 0.450411, 0.485866, 0.543018, 0.637984, 0.795904, 1.0589", \
            "0.433524, 0.471665, 0.499073, 0.534527, 0.591673, 0.686641, 0.844565, 1.10756", \
            "0.472736, 0.51084, 0.53824, 0.573694, 0.630848, 0.725816, 0.883737, 1.14673" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0245983, 0.0548151, 0.0854267, 0.12969, 0.204832, 0.332364, 0.545871, 0.901984", \
            "0.0245701, 0.0547881, 0.0854417, 0.129686, 0.204834, 0.332366, 0.545871, 0.901984", \
            "0.0244195, 0.0548455, 0.0854794, 0.129712, 0.204839, 0.332369, 0.545872, 0.901983", \
            "0.0246167, 0.0548393, 0.0854296, 0.129699, 0.204828, 0.332362, 0.54587, 0.901985", \
            "0.0246065, 0.054825, 0.0854265, 0.129693, 0.20483, 0.332364, 0.545871, 0.901985", \
            "0.0246194, 0.0548726, 0.0854537, 0.129712, 0.204819, 0.332358, 0.545868, 0.901986", \
            "0.0244096, 0.0548222, 0.0854833, 0.129713, 0.20484, 0.332369, 0.545872, 0.901984", \
            "0.0246281, 0.0548645, 0.0854243, 0.129721, 0.204832, 0.332364, 0.545868, 0.901986", \
            "0.0244174, 0.0548337, 0.0854783, 0.12971, 0.204825, 0.33236, 0.545869, 0.901986", \
            "0.024617, 0.0548548, 0.0854399, 0.129707, 0.204826, 0.332361, 0.545872, 0.901982", \
            "0.0245908, 0.054824, 0.085428, 0.129697, 0.204831, 0.332364, 0.545871, 0.901985", \
            "0.0244842, 0.0548674, 0.0854762, 0.129719, 0.204833, 0.332365, 0.545869, 0.901986", \
            "0.0245486, 0.0547751, 0.0854009, 0.129678, 0.204826, 0.332363, 0.545871, 0.901985" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0934088, 0.116963, 0.134363, 0.164128, 0.200152, 0.256746, 0.351214, 0.50883, 0.771643", \
            "0.101809, 0.125364, 0.142756, 0.172524, 0.20855, 0.26515, 0.35962, 0.51724, 0.780054", \
            "0.110378, 0.133864, 0.15125, 0.181018, 0.217048, 0.273655, 0.368133, 0.525755, 0.788574", \
            "0.118978, 0.142452, 0.159821, 0.189586, 0.22562, 0.282236, 0.376723, 0.534357, 0.797179", \
            "0.127673, 0.151076, 0.16844, 0.198207, 0.234241, 0.290869, 0.385368, 0.543006, 0.805836", \
            "0.144891, 0.168208, 0.185561, 0.215321, 0.251349, 0.307998, 0.40252, 0.560176, 0.823018", \
            "0.161757, 0.185077, 0.202435, 0.232176, 0.268185, 0.324846, 0.419388, 0.57706, 0.839913", \
            "0.192427, 0.216873, 0.234427, 0.264133, 0.30002, 0.356649, 0.451203, 0.608892, 0.871756", \
            "0.218442, 0.244612, 0.262986, 0.293006, 0.328685, 0.385208, 0.479717, 0.637385, 0.900244", \
            "0.241285, 0.269105, 0.288287, 0.318867, 0.354488, 0.410864, 0.505292, 0.66292, 0.925756", \
            "0.261805, 0.291131, 0.311114, 0.342206, 0.377761, 0.434087, 0.528421, 0.685995, 0.948803", \
            "0.280504, 0.311258, 0.332026, 0.363601, 0.399065, 0.455308, 0.549598, 0.707113, 0.969889", \
            "0.297774, 0.329851, 0.351376, 0.383409, 0.418782, 0.474908, 0.569192, 0.726647, 0.989388", \
            "0.328933, 0.3634, 0.386386, 0.419242, 0.45444, 0.510339, 0.6045, 0.761944, 1.02461", \
            "0.356673, 0.393267, 0.417633, 0.451198, 0.486233, 0.54192, 0.635933, 0.793382, 1.05598", \
            "0.381911, 0.420374, 0.446012, 0.48021, 0.515062, 0.570551, 0.664423, 0.821784, 1.08442", \
            "0.405195, 0.445312, 0.472118, 0.506841, 0.541539, 0.596843, 0.690581, 0.847857, 1.11053", \
            "0.447227, 0.49022, 0.519106, 0.554653, 0.58903, 0.643995, 0.737492, 0.89461, 1.15721", \
            "0.484805, 0.530179, 0.560834, 0.596941, 0.631006, 0.685666, 0.778945, 0.93592, 1.19843", \
            "0.519072, 0.566479, 0.598605, 0.635063, 0.668864, 0.723246, 0.81632, 0.973166, 1.23559", \
            "0.55076, 0.599926, 0.633336, 0.669985, 0.703512, 0.757638, 0.850525, 1.00725, 1.2696" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0255858, 0.0430598, 0.0594833, 0.0891656, 0.130855, 0.20318, 0.32922, 0.542556, 0.898678", \
            "0.0254443, 0.0431205, 0.0594812, 0.0891378, 0.13088, 0.203172, 0.329208, 0.542553, 0.898679", \
            "0.0255655, 0.0430913, 0.0594708, 0.089101, 0.130848, 0.203174, 0.329217, 0.542554, 0.898679", \
            "0.0254717, 0.0431681, 0.0595186, 0.0891344, 0.130853, 0.203149, 0.329207, 0.542554, 0.898678", \
            "0.0255526, 0.043145, 0.0594788, 0.0891058, 0.130823, 0.203151, 0.329212, 0.542553, 0.89868", \
            "0.0256336, 0.0432444, 0.0595223, 0.0890923, 0.130785, 0.20312, 0.329206, 0.542553, 0.89868", \
            "0.0261426, 0.0435113, 0.0596597, 0.0891139, 0.130756, 0.203085, 0.329197, 0.542551, 0.89868", \
            "0.0298269, 0.0457355, 0.0610244, 0.0895097, 0.130721, 0.202982, 0.329177, 0.542554, 0.898675", \
            "0.0335155, 0.0494239, 0.0639644, 0.090916, 0.131142, 0.202931, 0.32916, 0.542552, 0.898679", \
            "0.0369956, 0.0531598, 0.0671443, 0.0928601, 0.131991, 0.203102, 0.329156, 0.542552, 0.898677", \
            "0.0402874, 0.0567147, 0.0702053, 0.0947106, 0.132882, 0.203365, 0.329248, 0.542547, 0.898679", \
            "0.0433761, 0.0600776, 0.0732569, 0.0964864, 0.13372, 0.203618, 0.329366, 0.542595, 0.898678", \
            "0.0462247, 0.0634088, 0.0761491, 0.0982155, 0.134486, 0.203863, 0.329477, 0.542682, 0.898679", \
            "0.0517217, 0.0696163, 0.0816061, 0.101483, 0.135886, 0.204241, 0.329694, 0.542845, 0.898768", \
            "0.0565653, 0.0753767, 0.0866219, 0.10453, 0.137136, 0.204547, 0.32989, 0.542994, 0.898897", \
            "0.0610297, 0.0806554, 0.091252, 0.107289, 0.138275, 0.204797, 0.329998, 0.543142, 0.899014", \
            "0.0651548, 0.0855943, 0.0955662, 0.109856, 0.139289, 0.205057, 0.330085, 0.543277, 0.899127", \
            "0.0726473, 0.0944503, 0.103133, 0.11433, 0.141095, 0.205486, 0.330251, 0.543437, 0.899336", \
            "0.0793597, 0.102229, 0.109691, 0.118193, 0.142552, 0.205831, 0.330388, 0.543535, 0.899528", \
            "0.0854563, 0.109161, 0.115331, 0.121453, 0.143768, 0.206105, 0.330499, 0.543623, 0.899649", \
            "0.091133, 0.115379, 0.120321, 0.124314, 0.144773, 0.20638, 0.330604, 0.543693, 0.899717" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.016962, 0.0172284, 0.0173601, 0.0174486, 0.0175131, 0.0175605, 0.0175907, 0.0176056", \
            "0.0166288, 0.0168949, 0.0170264, 0.017114, 0.0171796, 0.0172254, 0.017257, 0.0172721", \
            "0.0164848, 0.0167496, 0.0168823, 0.0169697, 0.0170343, 0.0170824, 0.0171141, 0.0171282", \
            "0.0164552, 0.0167194, 0.016851, 0.016939, 0.0170044, 0.017051, 0.0170827, 0.0170983", \
            "0.0164822, 0.0167445, 0.0168754, 0.0169638, 0.0170297, 0.0170759, 0.017109, 0.0171237", \
            "0.0166009, 0.016863, 0.0169938, 0.0170826, 0.0171492, 0.0171966, 0.0172288, 0.0172453", \
            "0.0167806, 0.0170369, 0.0171673, 0.0172565, 0.0173237, 0.0173714, 0.0174049, 0.0174221", \
            "0.0172448, 0.0175001, 0.0176288, 0.0177187, 0.0177873, 0.017836, 0.01787, 0.0178896", \
            "0.0177828, 0.0180323, 0.0181615, 0.0182518, 0.0183212, 0.0183714, 0.0184069, 0.0184277", \
            "0.0189831, 0.0192264, 0.0193542, 0.0194454, 0.0195167, 0.0195687, 0.019606, 0.0196301", \
            "0.0202851, 0.0205235, 0.0206502, 0.0207416, 0.0208145, 0.0208687, 0.0209078, 0.020935", \
            "0.0230574, 0.0232896, 0.0234146, 0.0235074, 0.0235831, 0.0236399, 0.0236824, 0.0237145", \
            "0.0259699, 0.0261965, 0.0263198, 0.0264132, 0.0264907, 0.02655, 0.0265955, 0.0266289" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0175408, 0.0179046, 0.0180342, 0.0181087, 0.0181637, 0.0182, 0.0182283, 0.0182515", \
            "0.0172767, 0.0176393, 0.0177689, 0.0178461, 0.0178986, 0.0179365, 0.0179648, 0.0179881", \
            "0.0172326, 0.017597, 0.0177261, 0.0178023, 0.017856, 0.0178937, 0.0179221, 0.0179456", \
            "0.0172891, 0.0176537, 0.0177843, 0.0178598, 0.0179128, 0.0179514, 0.0179798, 0.0180046", \
            "0.0173639, 0.0177307, 0.0178603, 0.0179364, 0.0179899, 0.0180284, 0.0180568, 0.0180803", \
            "0.0175778, 0.017945, 0.0180738, 0.0181498, 0.0182036, 0.0182417, 0.0182703, 0.0182938", \
            "0.0178125, 0.0181825, 0.0183115, 0.0183875, 0.0184412, 0.0184796, 0.0185081, 0.0185317", \
            "0.018363, 0.0187285, 0.0188572, 0.0189331, 0.018987, 0.0190252, 0.0190538, 0.0190774", \
            "0.0189462, 0.0193088, 0.0194373, 0.019513, 0.0195666, 0.0196049, 0.0196335, 0.019657", \
            "0.0201926, 0.0205575, 0.0206857, 0.0207612, 0.0208148, 0.0208529, 0.0208814, 0.020905", \
            "0.0215047, 0.0218674, 0.0219953, 0.0220704, 0.0221239, 0.0221618, 0.0221903, 0.0222137", \
            "0.0242405, 0.0246065, 0.0247343, 0.0248094, 0.0248625, 0.0249004, 0.0249287, 0.0249518", \
            "0.0270645, 0.0274281, 0.0275557, 0.0276307, 0.0276838, 0.0277214, 0.0277494, 0.0277723" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0239292, 0.0241619, 0.0243011, 0.0146467, 0.0147253, 0.0147829, 0.0148255, 0.0148586, 0.0148862", \
            "0.0237836, 0.0240135, 0.0241499, 0.0242909, 0.0146674, 0.0147252, 0.0147671, 0.0147983, 0.0148237", \
            "0.0236885, 0.0239071, 0.0240402, 0.0241805, 0.0146184, 0.0146786, 0.0147222, 0.0147542, 0.0147794", \
            "0.0235997, 0.0238074, 0.0239358, 0.0240767, 0.0145709, 0.0146352, 0.0146818, 0.0147156, 0.0147415", \
            "0.0235374, 0.0237279, 0.0238527, 0.0144366, 0.014526, 0.0145947, 0.0146448, 0.0146811, 0.0147086", \
            "0.0234404, 0.023602, 0.0237177, 0.0143494, 0.0144448, 0.0145216, 0.0145796, 0.0146213, 0.0146525", \
            "0.0234019, 0.0235345, 0.0236412, 0.0142817, 0.0143808, 0.0144639, 0.014528, 0.0145747, 0.0146089", \
            "0.0233966, 0.0234756, 0.0235641, 0.0236933, 0.0238047, 0.0239096, 0.0240015, 0.0240781, 0.0241424", \
            "0.0234411, 0.0234691, 0.0235407, 0.0236574, 0.0237664, 0.0238742, 0.0239716, 0.024054, 0.0241227", \
            "0.0235699, 0.0235543, 0.02361, 0.0237139, 0.0238181, 0.0239261, 0.0240265, 0.0241129, 0.0241853", \
            "0.0237505, 0.0236924, 0.0237334, 0.0238247, 0.0142553, 0.0143483, 0.0144327, 0.02422, 0.0242948", \
            "0.0239693, 0.014113, 0.0238961, 0.0239751, 0.0142897, 0.0143807, 0.0144662, 0.0145367, 0.0145904", \
            "0.0242117, 0.0141917, 0.0240855, 0.0241523, 0.0143371, 0.0144253, 0.0145111, 0.0145835, 0.0146393", \
            "0.0145964, 0.0143754, 0.0143594, 0.014396, 0.0144599, 0.0145416, 0.0146261, 0.0147006, 0.024999", \
            "0.014877, 0.0145829, 0.0145429, 0.0145576, 0.0146086, 0.0146827, 0.0147645, 0.0148397, 0.0254358", \
            "0.0151697, 0.0148062, 0.014743, 0.014737, 0.0147753, 0.014841, 0.014919, 0.0149939, 0.0150567", \
            "0.0154697, 0.0150403, 0.0149549, 0.0149285, 0.0149543, 0.0150113, 0.015085, 0.0151589, 0.0152224", \
            "0.016079, 0.0155278, 0.0153996, 0.0153348, 0.0153362, 0.0153758, 0.0154393, 0.0155093, 0.0155731", \
            "0.0166917, 0.0160298, 0.015861, 0.01576, 0.0157379, 0.0157597, 0.015812, 0.0158769, 0.0159396", \
            "0.0173012, 0.0165378, 0.0163305, 0.0161951, 0.0161502, 0.0161547, 0.0161952, 0.0162539, 0.0163145", \
            "0.0179043, 0.0170472, 0.0168035, 0.0166352, 0.0165688, 0.0165559, 0.0165844, 0.0166362, 0.016694" );
        }
      }
    }
  }
}
