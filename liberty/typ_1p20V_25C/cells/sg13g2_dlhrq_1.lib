library (sg13g2_haste_typ_1p20V_25C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner typ_1p20V_25C at commit f75da34, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 342.827;
    leakage_power () {
      when : "RESET_B&GATE&D&Q";
      value : 346.613;
    }
    leakage_power () {
      when : "RESET_B&GATE&!D&!Q";
      value : 324.559;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&Q";
      value : 355.336;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&Q";
      value : 354.503;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&!Q";
      value : 375.269;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&!Q";
      value : 325.832;
    }
    leakage_power () {
      when : "!RESET_B&GATE&D&!Q";
      value : 308.359;
    }
    leakage_power () {
      when : "!RESET_B&GATE&!D&!Q";
      value : 328.604;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&D&!Q";
      value : 379.314;
    }
    leakage_power () {
      when : "!RESET_B&!GATE&!D&!Q";
      value : 329.876;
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
      capacitance : 0.00277821;
      rise_capacitance : 0.00277408;
      fall_capacitance : 0.00278233;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00129428, 0.00110958, 0.00118035, 0.00145714, 0.00218098, 0.00386237, 0.00753577" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00491199, 0.00478425, 0.00486686, 0.0051544, 0.00588835, 0.00757775, 0.0112567" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "0.0962688, 0.0822875, 0.0792813, 0.0812875, 0.0936062, 0.144331, 0.236681", \
            "0.121469, 0.107575, 0.104175, 0.104987, 0.114706, 0.157831, 0.238175", \
            "0.140663, 0.126575, 0.122675, 0.122581, 0.130394, 0.168012, 0.240044", \
            "0.168656, 0.154275, 0.149675, 0.147981, 0.153188, 0.183606, 0.244644", \
            "0.208163, 0.193569, 0.187775, 0.183981, 0.185781, 0.207306, 0.255431", \
            "0.251463, 0.236369, 0.229569, 0.223575, 0.221881, 0.235394, 0.271919", \
            "0.285756, 0.270069, 0.262575, 0.255081, 0.250881, 0.258994, 0.287819", \
            "0.33225, 0.315769, 0.307369, 0.298375, 0.291075, 0.292594, 0.313106", \
            "0.37055, 0.353463, 0.344469, 0.334375, 0.324881, 0.321694, 0.336306" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0531812, 0.0047875, -0.0272125, -0.0500062, -0.0680063, -0.1081, -0.138094, -0.176987, -0.207981", \
            "0.0774688, 0.029175, -0.00271875, -0.0254188, -0.0434125, -0.0837125, -0.1139, -0.1533, -0.184894", \
            "0.0961688, 0.0475813, 0.0156813, -0.00721875, -0.0253188, -0.0660125, -0.0965063, -0.1364, -0.1685", \
            "0.122375, 0.0733813, 0.0412812, 0.0180875, -0.0003125, -0.0416125, -0.0725063, -0.1131, -0.1458", \
            "0.158069, 0.108275, 0.0755813, 0.0519812, 0.0331813, -0.0092125, -0.0408125, -0.0823, -0.1159", \
            "0.194969, 0.144075, 0.110781, 0.086675, 0.0672813, 0.0237813, -0.0088125, -0.0513062, -0.0858", \
            "0.222563, 0.170675, 0.136881, 0.112281, 0.0925813, 0.0480875, 0.0147875, -0.0286063, -0.0637063", \
            "0.257563, 0.204469, 0.169875, 0.144775, 0.124475, 0.0787813, 0.0445813, -0.00010625, -0.0361062", \
            "0.284363, 0.230469, 0.195169, 0.169569, 0.148875, 0.102181, 0.0672813, 0.0216813, -0.0151125" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( "-0.0898688, -0.0762813, -0.0715875, -0.0663875, -0.0578938, -0.0377, -0.0146125", \
            "-0.115663, -0.101975, -0.097275, -0.0919875, -0.0836875, -0.0635938, -0.0402", \
            "-0.135156, -0.121275, -0.116275, -0.110875, -0.102681, -0.0829875, -0.0594937", \
            "-0.163556, -0.149375, -0.143775, -0.137881, -0.129781, -0.110787, -0.0874938", \
            "-0.203656, -0.189069, -0.182475, -0.175581, -0.167181, -0.148888, -0.125994", \
            "-0.24745, -0.232169, -0.224669, -0.216475, -0.207181, -0.189188, -0.166894", \
            "-0.281956, -0.266169, -0.257975, -0.248775, -0.238581, -0.220388, -0.198494", \
            "-0.328556, -0.312063, -0.303169, -0.292675, -0.281075, -0.262181, -0.240694", \
            "-0.36705, -0.349869, -0.340463, -0.329169, -0.316375, -0.296481, -0.275187" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.0434812, 0.0033125, 0.0343125, 0.0746063, 0.1156, 0.146894, 0.188587, 0.222887", \
            "-0.068775, -0.0217813, 0.00911875, 0.0494125, 0.0905062, 0.1218, 0.1635, 0.197894", \
            "-0.088075, -0.0406813, -0.00958125, 0.0309188, 0.0722125, 0.103706, 0.145506, 0.18", \
            "-0.115075, -0.067075, -0.0355813, 0.0055125, 0.0471125, 0.0788063, 0.120906, 0.1555", \
            "-0.151369, -0.102475, -0.0703813, -0.0283875, 0.0141125, 0.0463063, 0.0889, 0.1237", \
            "-0.188669, -0.138675, -0.105881, -0.0628812, -0.0192875, 0.0136125, 0.0569125, 0.0923", \
            "-0.216469, -0.165475, -0.132275, -0.0882813, -0.0438875, -0.0103875, 0.0337063, 0.0695063", \
            "-0.251663, -0.199469, -0.165375, -0.120381, -0.0747813, -0.0404812, 0.0046125, 0.0411125", \
            "-0.278556, -0.225469, -0.190769, -0.144875, -0.0983813, -0.0633813, -0.0174813, 0.0197125" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00320198;
      rise_capacitance : 0.00319779;
      fall_capacitance : 0.00320616;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0057652, 0.00544974, 0.00549969, 0.00580519, 0.00667947, 0.00876373, 0.0133758" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00951829, 0.00930694, 0.00939622, 0.00973305, 0.0106351, 0.0127355, 0.0173593" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.0761813, 0.103188, 0.134488, 0.182581, 0.247581, 0.311381, 0.356875, 0.451969" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00340366;
      rise_capacitance : 0.00343226;
      fall_capacitance : 0.00337506;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00203298, -0.00204888, -0.00205125, -0.00205299, -0.00205381, -0.00205428, -0.00205452" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00206539, 0.00205531, 0.00205505, 0.00205498, 0.00205472, 0.00205438, 0.00205386" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "-0.0094125, -0.0331, -0.0515, -0.0771938, -0.110688, -0.144675, -0.170169, -0.203163, -0.22945", \
            "0.0104875, -0.0138062, -0.0330063, -0.0600063, -0.0957, -0.132094, -0.159594, -0.195688, -0.224781", \
            "0.0253813, 0.00069375, -0.0192063, -0.0473062, -0.0850062, -0.1236, -0.1529, -0.191594, -0.222988", \
            "0.0449813, 0.0201875, -0.00040625, -0.0297063, -0.0695063, -0.111106, -0.142906, -0.185, -0.219294", \
            "0.0685813, 0.0440813, 0.0233875, -0.0066125, -0.0477125, -0.0914062, -0.1254, -0.171006, -0.2087", \
            "0.113975, 0.0897875, 0.0693875, 0.0391813, -0.0028125, -0.0476125, -0.0827063, -0.130406, -0.1705", \
            "0.171169, 0.147475, 0.127481, 0.0974813, 0.0553813, 0.0100875, -0.0255063, -0.0739063, -0.114506" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( "0.0222063, 0.0682, 0.0983, 0.14, 0.184694, 0.219894, 0.268194, 0.308994", \
            "0.003325, 0.0495125, 0.0799125, 0.121706, 0.166306, 0.201506, 0.2497, 0.290406", \
            "-0.00958125, 0.0368125, 0.0675125, 0.109612, 0.154406, 0.189606, 0.2377, 0.2783", \
            "-0.028175, 0.0185125, 0.0498125, 0.0927125, 0.138206, 0.173706, 0.222106, 0.2628", \
            "-0.052575, -0.00618125, 0.0255125, 0.0693188, 0.116006, 0.152406, 0.202, 0.2435", \
            "-0.099675, -0.0540875, -0.0226875, 0.0212125, 0.0683125, 0.105312, 0.155806, 0.1984", \
            "-0.156269, -0.111588, -0.0806875, -0.0371875, 0.0098125, 0.0468125, 0.0973063, 0.139806" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( "0.0775, 0.1188, 0.1543, 0.203594, 0.267594, 0.330981, 0.376581, 0.485269" );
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.179781, 0.250271, 0.293728, 0.365037, 0.484104, 0.68236, 1.01267", \
            "0.211054, 0.281555, 0.325018, 0.396322, 0.515391, 0.713646, 1.04396", \
            "0.233089, 0.303566, 0.347025, 0.418333, 0.537401, 0.735661, 1.06597", \
            "0.264832, 0.335321, 0.378784, 0.45009, 0.56916, 0.767415, 1.09773", \
            "0.309515, 0.38, 0.423455, 0.494769, 0.613842, 0.812099, 1.14241", \
            "0.371773, 0.442288, 0.485749, 0.557065, 0.676139, 0.8744, 1.20472", \
            "0.457777, 0.52839, 0.571872, 0.643193, 0.762281, 0.960551, 1.29087" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.021071, 0.104587, 0.166018, 0.268691, 0.441182, 0.728868, 1.20841", \
            "0.0210607, 0.104599, 0.166037, 0.268701, 0.441177, 0.72887, 1.20841", \
            "0.0209104, 0.10455, 0.166032, 0.268696, 0.441183, 0.728866, 1.20841", \
            "0.0208331, 0.104606, 0.166037, 0.268701, 0.441178, 0.72887, 1.20841", \
            "0.0210145, 0.104573, 0.166029, 0.268703, 0.441178, 0.728871, 1.20841", \
            "0.0211685, 0.104612, 0.166031, 0.268696, 0.441184, 0.728868, 1.20841", \
            "0.0212461, 0.10466, 0.166087, 0.268721, 0.441188, 0.72887, 1.20841" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.157952, 0.215168, 0.249749, 0.306478, 0.401237, 0.559037, 0.821959", \
            "0.188584, 0.245801, 0.280383, 0.337111, 0.431871, 0.589671, 0.852592", \
            "0.209921, 0.26716, 0.301747, 0.358479, 0.453239, 0.61104, 0.873962", \
            "0.239402, 0.296633, 0.331222, 0.387955, 0.482715, 0.640517, 0.903439", \
            "0.278736, 0.33597, 0.370558, 0.42729, 0.522053, 0.679854, 0.942777", \
            "0.329385, 0.386685, 0.42128, 0.47802, 0.572786, 0.730588, 0.993513", \
            "0.391243, 0.448698, 0.48331, 0.540066, 0.634838, 0.792644, 1.05557" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0164378, 0.0786808, 0.124182, 0.200372, 0.328466, 0.542132, 0.898281", \
            "0.0164121, 0.0786684, 0.124171, 0.20037, 0.328466, 0.542133, 0.898279", \
            "0.0162542, 0.0787192, 0.124198, 0.200357, 0.328455, 0.542128, 0.898283", \
            "0.0163482, 0.0787237, 0.124197, 0.200358, 0.328455, 0.542128, 0.898283", \
            "0.0164795, 0.0786868, 0.124183, 0.200359, 0.328457, 0.542129, 0.898284", \
            "0.0165637, 0.0787268, 0.124208, 0.200379, 0.328467, 0.542132, 0.898282", \
            "0.0167326, 0.0788202, 0.124252, 0.200387, 0.328467, 0.542129, 0.898284" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.158374, 0.197239, 0.229298, 0.272755, 0.34406, 0.463121, 0.661375, 0.991684", \
            "0.174804, 0.213692, 0.245734, 0.289205, 0.360501, 0.479568, 0.67782, 1.00813", \
            "0.189406, 0.22827, 0.260335, 0.303793, 0.375096, 0.494158, 0.692409, 1.02272", \
            "0.212505, 0.251375, 0.283426, 0.326888, 0.398191, 0.517256, 0.715512, 1.04582", \
            "0.246478, 0.285369, 0.317413, 0.360884, 0.432187, 0.551259, 0.749516, 1.07983", \
            "0.293874, 0.332762, 0.364813, 0.408276, 0.479596, 0.598674, 0.796935, 1.12725", \
            "0.355221, 0.39422, 0.42628, 0.469754, 0.541087, 0.660178, 0.858455, 1.18878", \
            "0.396745, 0.435898, 0.467982, 0.511465, 0.582812, 0.701914, 0.900201, 1.23053", \
            "0.428104, 0.467391, 0.499496, 0.542995, 0.614353, 0.733465, 0.93176, 1.2621" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0212966, 0.0617392, 0.104615, 0.166044, 0.268696, 0.441183, 0.728865, 1.20841", \
            "0.0212507, 0.0617225, 0.104629, 0.166054, 0.268704, 0.441181, 0.728869, 1.20841", \
            "0.0214063, 0.0617226, 0.104646, 0.166035, 0.268694, 0.441182, 0.728868, 1.20841", \
            "0.0213027, 0.0617449, 0.104612, 0.16605, 0.2687, 0.441183, 0.728867, 1.20841", \
            "0.021422, 0.0617506, 0.104642, 0.166061, 0.268706, 0.441182, 0.728869, 1.20841", \
            "0.0214777, 0.0618102, 0.104651, 0.166058, 0.268707, 0.441179, 0.72887, 1.20841", \
            "0.0218706, 0.0619611, 0.104727, 0.166094, 0.268712, 0.441188, 0.728867, 1.20841", \
            "0.0223029, 0.0621451, 0.10484, 0.166146, 0.268732, 0.441195, 0.728871, 1.20841", \
            "0.0226911, 0.0623107, 0.104945, 0.166207, 0.268762, 0.441205, 0.728876, 1.20842" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.158062, 0.215683, 0.250266, 0.306994, 0.401754, 0.559553, 0.822474", \
            "0.190581, 0.248226, 0.282812, 0.339547, 0.434306, 0.592105, 0.855027", \
            "0.213762, 0.271396, 0.305982, 0.362709, 0.457468, 0.61527, 0.878191", \
            "0.246648, 0.3043, 0.338883, 0.395612, 0.490371, 0.648171, 0.911092", \
            "0.290016, 0.34765, 0.382236, 0.438964, 0.533723, 0.691523, 0.954446", \
            "0.343093, 0.400749, 0.435332, 0.492066, 0.586824, 0.744622, 1.00754", \
            "0.403591, 0.461233, 0.495819, 0.552545, 0.647304, 0.805105, 1.06803" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0169176, 0.0787304, 0.124193, 0.200374, 0.328466, 0.542133, 0.898279", \
            "0.0168659, 0.0787813, 0.12422, 0.200367, 0.328458, 0.542125, 0.898284", \
            "0.0168336, 0.0787709, 0.124207, 0.200364, 0.328461, 0.54213, 0.898282", \
            "0.0168641, 0.0787333, 0.124201, 0.200375, 0.328466, 0.542132, 0.898281", \
            "0.0168029, 0.0787767, 0.124212, 0.200375, 0.328464, 0.542129, 0.898283", \
            "0.0168912, 0.078779, 0.124223, 0.200373, 0.328462, 0.542127, 0.898284", \
            "0.0169122, 0.0787641, 0.124203, 0.200376, 0.328467, 0.542132, 0.898281" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0627102, 0.0809963, 0.0957625, 0.123115, 0.159496, 0.216693, 0.311231, 0.468854, 0.731667", \
            "0.0792202, 0.0974328, 0.112213, 0.139623, 0.176017, 0.233231, 0.327791, 0.485428, 0.748253", \
            "0.0956545, 0.113847, 0.128642, 0.156102, 0.192494, 0.249715, 0.344304, 0.501965, 0.764802", \
            "0.110383, 0.128974, 0.143839, 0.17132, 0.207679, 0.26488, 0.359491, 0.51717, 0.780018", \
            "0.122887, 0.14234, 0.15747, 0.18501, 0.221294, 0.278458, 0.373073, 0.530761, 0.793615", \
            "0.143729, 0.16476, 0.18054, 0.208684, 0.244902, 0.301932, 0.396519, 0.554198, 0.81705", \
            "0.160844, 0.183456, 0.19983, 0.228468, 0.264826, 0.321787, 0.416316, 0.573967, 0.836804", \
            "0.175543, 0.19964, 0.216636, 0.24578, 0.282135, 0.33912, 0.433609, 0.591224, 0.854045", \
            "0.188505, 0.214, 0.231604, 0.261257, 0.297598, 0.354477, 0.44903, 0.606607, 0.869407", \
            "0.200064, 0.226932, 0.245158, 0.275322, 0.31164, 0.368409, 0.462979, 0.620551, 0.883328", \
            "0.210712, 0.23877, 0.257584, 0.28826, 0.324541, 0.381213, 0.475712, 0.633346, 0.896099", \
            "0.229635, 0.25979, 0.279779, 0.31144, 0.347647, 0.404123, 0.498499, 0.656205, 0.918936", \
            "0.246139, 0.278192, 0.299291, 0.331888, 0.368001, 0.424297, 0.518562, 0.676187, 0.93902", \
            "0.260893, 0.29464, 0.316744, 0.35024, 0.386239, 0.442373, 0.536533, 0.694085, 0.956999", \
            "0.274266, 0.309519, 0.332596, 0.366885, 0.402783, 0.458764, 0.55283, 0.710319, 0.973211", \
            "0.29784, 0.335767, 0.360598, 0.396267, 0.431922, 0.487633, 0.581526, 0.738906, 1.00171", \
            "0.318294, 0.35846, 0.384841, 0.421636, 0.457052, 0.512523, 0.606266, 0.76355, 1.02629", \
            "0.336426, 0.378559, 0.406317, 0.443962, 0.479174, 0.534433, 0.628038, 0.785233, 1.04791", \
            "0.352747, 0.396622, 0.425614, 0.463969, 0.49895, 0.554013, 0.647491, 0.805192, 1.06855" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0161748, 0.0330937, 0.0497289, 0.0829388, 0.127701, 0.201973, 0.327823, 0.540704, 0.896812", \
            "0.0161293, 0.0331862, 0.0497915, 0.0829224, 0.127661, 0.201917, 0.327797, 0.540698, 0.896813", \
            "0.0163179, 0.0333956, 0.0498749, 0.082902, 0.127585, 0.201824, 0.327757, 0.5407, 0.896812", \
            "0.0177565, 0.034086, 0.0501688, 0.0829158, 0.127488, 0.201745, 0.327725, 0.5407, 0.89681", \
            "0.0191911, 0.0356232, 0.0511764, 0.0832529, 0.127499, 0.201639, 0.327681, 0.540697, 0.89681", \
            "0.0222134, 0.038455, 0.0536888, 0.0846833, 0.128084, 0.201621, 0.327614, 0.540693, 0.896809", \
            "0.0247472, 0.0411725, 0.0561039, 0.0863119, 0.12893, 0.201922, 0.327636, 0.54069, 0.896809", \
            "0.0271798, 0.0439734, 0.0585443, 0.087807, 0.129794, 0.202202, 0.327772, 0.540692, 0.896812", \
            "0.029431, 0.0465424, 0.0609065, 0.0892732, 0.130476, 0.202454, 0.327897, 0.540816, 0.896812", \
            "0.0338643, 0.0490641, 0.0632041, 0.0906885, 0.131117, 0.202653, 0.327992, 0.540928, 0.896816", \
            "0.0359763, 0.0514834, 0.0653806, 0.0920695, 0.131782, 0.202766, 0.328094, 0.541023, 0.896914", \
            "0.0398595, 0.0559765, 0.0697779, 0.0947888, 0.133015, 0.202941, 0.328232, 0.541171, 0.897081", \
            "0.0433934, 0.0602072, 0.0737881, 0.0972937, 0.134163, 0.203096, 0.32823, 0.5413, 0.89721", \
            "0.0465696, 0.0641355, 0.077602, 0.0996473, 0.135202, 0.203241, 0.328222, 0.541406, 0.897319", \
            "0.049621, 0.0677967, 0.0811544, 0.101838, 0.136157, 0.20335, 0.328227, 0.541447, 0.897414", \
            "0.055096, 0.0744904, 0.0875152, 0.105737, 0.137855, 0.203537, 0.328225, 0.54144, 0.89757", \
            "0.0600567, 0.0804616, 0.0930974, 0.109132, 0.139261, 0.203662, 0.328239, 0.541443, 0.897652", \
            "0.064592, 0.0858856, 0.0980894, 0.112093, 0.140411, 0.203793, 0.328246, 0.541447, 0.897641", \
            "0.0687586, 0.0908967, 0.102552, 0.114731, 0.141433, 0.20386, 0.328262, 0.549736, 0.903844" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "GATE&D";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0792656, 0.100462, 0.117613, 0.149619, 0.193021, 0.264281, 0.383307, 0.581538, 0.911833", \
            "0.0864271, 0.107607, 0.124748, 0.156751, 0.200166, 0.271431, 0.390463, 0.588694, 0.918991", \
            "0.0929306, 0.114073, 0.131202, 0.163199, 0.206625, 0.277902, 0.396946, 0.595184, 0.925484", \
            "0.105682, 0.126734, 0.143842, 0.175841, 0.21929, 0.290596, 0.409665, 0.60792, 0.938233", \
            "0.117628, 0.13885, 0.155964, 0.187968, 0.23143, 0.302757, 0.421847, 0.620118, 0.950441", \
            "0.128279, 0.150093, 0.167338, 0.199377, 0.24284, 0.314181, 0.433285, 0.63157, 0.961901", \
            "0.146816, 0.169679, 0.18733, 0.219735, 0.263245, 0.334578, 0.453687, 0.651981, 0.982322", \
            "0.162616, 0.186531, 0.20454, 0.237117, 0.280892, 0.352251, 0.471346, 0.669637, 0.999978", \
            "0.176384, 0.201425, 0.219806, 0.252586, 0.296383, 0.367968, 0.487034, 0.685309, 1.01564", \
            "0.188673, 0.214804, 0.233575, 0.266598, 0.310418, 0.382035, 0.501226, 0.699474, 1.02979", \
            "0.209912, 0.238252, 0.257874, 0.291437, 0.335355, 0.406918, 0.526325, 0.724582, 1.05486", \
            "0.228162, 0.258558, 0.279092, 0.313284, 0.357361, 0.428892, 0.548224, 0.74671, 1.07693", \
            "0.244402, 0.27668, 0.29816, 0.333076, 0.377369, 0.448905, 0.568174, 0.766745, 1.097", \
            "0.259166, 0.293203, 0.315621, 0.351322, 0.39589, 0.467478, 0.586701, 0.785203, 1.11562", \
            "0.272803, 0.308463, 0.331802, 0.36834, 0.413241, 0.484914, 0.604124, 0.802575, 1.13312", \
            "0.297563, 0.336072, 0.361172, 0.399466, 0.445161, 0.517145, 0.63642, 0.834811, 1.16534", \
            "0.319686, 0.360644, 0.387391, 0.427508, 0.474141, 0.546557, 0.666042, 0.864472, 1.19493", \
            "0.339766, 0.38289, 0.411156, 0.453099, 0.500774, 0.573733, 0.693538, 0.892124, 1.22256", \
            "0.358221, 0.403268, 0.432954, 0.476683, 0.525487, 0.599062, 0.719274, 0.918145, 1.24863" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0204121, 0.0404649, 0.0612894, 0.104441, 0.165966, 0.268668, 0.441174, 0.72886, 1.2084", \
            "0.0204666, 0.0403706, 0.0612633, 0.104462, 0.165963, 0.268669, 0.441173, 0.728864, 1.2084", \
            "0.0204449, 0.0403655, 0.0612554, 0.104465, 0.165965, 0.26867, 0.441172, 0.728864, 1.2084", \
            "0.0204649, 0.0404041, 0.0612653, 0.104469, 0.165967, 0.268671, 0.441171, 0.728865, 1.2084", \
            "0.0212711, 0.0407299, 0.0614286, 0.104517, 0.165978, 0.268672, 0.441171, 0.728864, 1.2084", \
            "0.0222357, 0.041686, 0.0620092, 0.104691, 0.16602, 0.268671, 0.441173, 0.728861, 1.2084", \
            "0.0242474, 0.0434847, 0.0635004, 0.105649, 0.1665, 0.268774, 0.441177, 0.728863, 1.2084", \
            "0.0263823, 0.0453607, 0.0649133, 0.106649, 0.167142, 0.269185, 0.441243, 0.728863, 1.2084", \
            "0.0284991, 0.047208, 0.066355, 0.10752, 0.167761, 0.269562, 0.441544, 0.728867, 1.2084", \
            "0.0303886, 0.0491555, 0.0678859, 0.108421, 0.168329, 0.269936, 0.441805, 0.729023, 1.2084", \
            "0.0343823, 0.0530446, 0.0710415, 0.110419, 0.169399, 0.270649, 0.442273, 0.72943, 1.20845", \
            "0.0378661, 0.0569179, 0.0744317, 0.112554, 0.170605, 0.271194, 0.442702, 0.729773, 1.20877", \
            "0.041082, 0.0606395, 0.0777717, 0.114857, 0.171977, 0.27183, 0.443127, 0.730079, 1.20904", \
            "0.0439727, 0.0642918, 0.0810964, 0.117366, 0.1735, 0.272581, 0.443441, 0.730374, 1.20928", \
            "0.0468122, 0.0677016, 0.0844878, 0.119886, 0.17513, 0.27344, 0.443827, 0.730673, 1.20951", \
            "0.0518089, 0.074073, 0.0909353, 0.125182, 0.178765, 0.275506, 0.444836, 0.731283, 1.20994", \
            "0.0563961, 0.0799024, 0.0970604, 0.130502, 0.182684, 0.277952, 0.446191, 0.731966, 1.21043", \
            "0.0605159, 0.0853606, 0.102929, 0.135899, 0.186832, 0.280718, 0.447851, 0.732927, 1.21104", \
            "0.0644221, 0.0903778, 0.108477, 0.141227, 0.191129, 0.283706, 0.449793, 0.734149, 1.2117" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0154168, 0.0158487, 0.0159338, 0.0159977, 0.016045, 0.0160782, 0.0160962", \
            "0.0151513, 0.0155816, 0.015667, 0.0157308, 0.0157768, 0.0158102, 0.0158276", \
            "0.0151834, 0.0156154, 0.0157006, 0.0157644, 0.015811, 0.0158436, 0.0158628", \
            "0.015419, 0.0158464, 0.0159315, 0.0159955, 0.0160416, 0.016076, 0.0160954", \
            "0.0160956, 0.0165202, 0.0166053, 0.0166693, 0.0167167, 0.0167506, 0.0167727", \
            "0.0177218, 0.0181394, 0.0182245, 0.0182896, 0.0183372, 0.0183734, 0.018399", \
            "0.0213611, 0.0217655, 0.0218515, 0.0219187, 0.0219686, 0.0220055, 0.0220341" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0193925, 0.0199255, 0.0199887, 0.0200356, 0.0200707, 0.0201018, 0.0201311", \
            "0.0191807, 0.0197159, 0.0197791, 0.0198247, 0.019861, 0.0198919, 0.0199212", \
            "0.0192253, 0.0197607, 0.0198251, 0.0198714, 0.0199074, 0.0199386, 0.0199678", \
            "0.0194576, 0.0199894, 0.020054, 0.0201005, 0.0201367, 0.0201679, 0.0201972", \
            "0.0201262, 0.0206532, 0.0207187, 0.0207659, 0.0208024, 0.0208336, 0.020863", \
            "0.0217511, 0.0222701, 0.0223371, 0.0223852, 0.0224221, 0.0224534, 0.0224826", \
            "0.0254011, 0.0259068, 0.0259772, 0.0260281, 0.0260663, 0.0260978, 0.0261266" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0174241, 0.0177282, 0.0178594, 0.0179445, 0.0180076, 0.0180514, 0.0180835, 0.0181005", \
            "0.0170872, 0.0173911, 0.0175222, 0.0176081, 0.0176704, 0.0177151, 0.0177461, 0.0177634", \
            "0.0169685, 0.0172722, 0.0174037, 0.0174889, 0.0175512, 0.0175972, 0.0176283, 0.017646", \
            "0.0169459, 0.0172481, 0.0173783, 0.0174639, 0.0175271, 0.0175727, 0.0176053, 0.0176223", \
            "0.0171817, 0.0174776, 0.0176069, 0.0176928, 0.0177572, 0.0178032, 0.0178375, 0.0178571", \
            "0.0180218, 0.0183097, 0.0184369, 0.0185239, 0.0185907, 0.01864, 0.0186763, 0.0186997", \
            "0.0201797, 0.0204479, 0.0205718, 0.0206607, 0.0207322, 0.020786, 0.0208271, 0.0208566", \
            "0.0225872, 0.0228396, 0.0229611, 0.0230516, 0.0231267, 0.0231849, 0.0232291, 0.0232646", \
            "0.0251104, 0.0253508, 0.0254704, 0.0255619, 0.0256399, 0.0257011, 0.0257495, 0.0257863" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0180292, 0.0185618, 0.018628, 0.0186737, 0.0187115, 0.0187426, 0.0187719", \
            "0.0177784, 0.018306, 0.0183704, 0.0184169, 0.018454, 0.0184851, 0.0185143", \
            "0.0178764, 0.0184098, 0.0184742, 0.0185206, 0.0185575, 0.0185886, 0.0186179", \
            "0.018237, 0.0187757, 0.0188404, 0.0188872, 0.0189236, 0.0189548, 0.0189841", \
            "0.0191875, 0.019719, 0.019783, 0.019829, 0.019865, 0.0198957, 0.0199247", \
            "0.021353, 0.0218812, 0.0219443, 0.0219895, 0.0220243, 0.0220543, 0.0220827", \
            "0.0260464, 0.0265767, 0.0266384, 0.0266819, 0.0267151, 0.0267435, 0.0267705" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00964016, 0.0176163, 0.0177404, 0.0178366, 0.0178873, 0.0179201, 0.0179439, 0.0179611, 0.0179748", \
            "0.00947735, 0.0173323, 0.0174593, 0.0175736, 0.0176394, 0.0176841, 0.0177156, 0.0177379, 0.0177546", \
            "0.00941069, 0.0171178, 0.0172442, 0.0173721, 0.0174524, 0.0175115, 0.017553, 0.0175823, 0.0176036", \
            "0.00941472, 0.0169776, 0.017099, 0.0172318, 0.0173209, 0.0173894, 0.0174391, 0.0174741, 0.0174992", \
            "0.00947115, 0.0168951, 0.0170102, 0.0171435, 0.0172378, 0.0173131, 0.0173692, 0.0174088, 0.017437", \
            "0.00960796, 0.0168374, 0.016938, 0.0170679, 0.0171671, 0.0172512, 0.0173165, 0.0173636, 0.0173973", \
            "0.00979358, 0.016878, 0.0169681, 0.0170905, 0.0171909, 0.01728, 0.0173516, 0.0174046, 0.0174426", \
            "0.00999905, 0.0169775, 0.017056, 0.0171712, 0.0172703, 0.017362, 0.0174382, 0.0174959, 0.0175374", \
            "0.010224, 0.0171137, 0.0171819, 0.0172891, 0.0173861, 0.0174791, 0.0175585, 0.0176198, 0.0176646", \
            "0.0172603, 0.0172758, 0.0173341, 0.0174333, 0.0175274, 0.0176204, 0.0177022, 0.0177666, 0.0178141", \
            "0.0174655, 0.0174562, 0.0175049, 0.0175961, 0.0176869, 0.0177795, 0.0178629, 0.0179297, 0.0179794", \
            "0.0179108, 0.0178526, 0.0178836, 0.0179591, 0.0180423, 0.0181326, 0.0182176, 0.0182879, 0.0183416", \
            "0.0183848, 0.0182794, 0.0182936, 0.0183541, 0.0184293, 0.0185158, 0.0186009, 0.0186737, 0.0187304", \
            "0.0188752, 0.0187237, 0.0187221, 0.0187678, 0.0188346, 0.0189167, 0.0190008, 0.019075, 0.019134", \
            "0.0193742, 0.0191788, 0.0191617, 0.019193, 0.0192515, 0.0193286, 0.019411, 0.0194859, 0.0195467", \
            "0.020386, 0.0201055, 0.0200591, 0.0200626, 0.0201042, 0.0201704, 0.0202479, 0.0203226, 0.0203857", \
            "0.0214038, 0.0210419, 0.0209671, 0.020944, 0.0209688, 0.0210233, 0.0210944, 0.0211675, 0.0212318", \
            "0.0224199, 0.0219803, 0.0218779, 0.021829, 0.0218372, 0.0218796, 0.0219438, 0.0220141, 0.0220788", \
            "0.0234307, 0.0229169, 0.0227877, 0.0227137, 0.0227056, 0.0227359, 0.0227924, 0.017269, 0.0173451" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "GATE&D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00699327, 0.00721881, 0.00734851, 0.00747058, 0.0075371, 0.00757876, 0.0076049, 0.00762009, 0.00762261", \
            "0.00687493, 0.00709548, 0.00722074, 0.00734173, 0.00741065, 0.00745508, 0.00748243, 0.00749767, 0.00750149", \
            "0.00680877, 0.00702411, 0.00714445, 0.0072652, 0.00733701, 0.00738517, 0.00741517, 0.00743404, 0.00743799", \
            "0.00672813, 0.00691952, 0.00703363, 0.00715596, 0.0072345, 0.00729095, 0.0073289, 0.00735144, 0.0073592", \
            "0.00668232, 0.00684945, 0.00695685, 0.00707884, 0.00716197, 0.00722481, 0.00726806, 0.00729546, 0.00730703", \
            "0.00668083, 0.00682024, 0.00692225, 0.00704294, 0.00712908, 0.00719686, 0.00724554, 0.00727662, 0.00729081", \
            "0.00669108, 0.00681104, 0.00689518, 0.00701121, 0.00710099, 0.00717626, 0.0072328, 0.00727242, 0.00729067", \
            "0.00675443, 0.00684086, 0.00691949, 0.00702679, 0.00711684, 0.00719682, 0.00725953, 0.0073041, 0.00732887", \
            "0.00684854, 0.00691022, 0.00697806, 0.00707901, 0.00716716, 0.0072497, 0.00731737, 0.00736688, 0.00739576", \
            "0.00696986, 0.00700917, 0.00706753, 0.00716058, 0.00724659, 0.00733023, 0.00740155, 0.00745599, 0.00748775", \
            "0.00727874, 0.00727635, 0.00731816, 0.00739574, 0.00747518, 0.00755839, 0.00763456, 0.00769402, 0.00773272", \
            "0.00765199, 0.0076139, 0.00764119, 0.00770487, 0.00777652, 0.00785688, 0.00793467, 0.0079991, 0.00804342", \
            "0.00807369, 0.00800277, 0.00801734, 0.00806842, 0.00813242, 0.00820872, 0.0082863, 0.00835326, 0.0084031", \
            "0.00853087, 0.00842941, 0.00843246, 0.00847203, 0.00852872, 0.00860036, 0.00867629, 0.00874576, 0.00879863", \
            "0.00901466, 0.00888413, 0.00887649, 0.00890538, 0.00895524, 0.00902197, 0.00909625, 0.009167, 0.00922281", \
            "0.0100363, 0.00985064, 0.0098238, 0.00983326, 0.00987028, 0.00992792, 0.00999731, 0.0100682, 0.0101272", \
            "0.0111044, 0.0108668, 0.0108222, 0.010814, 0.0108392, 0.010888, 0.0109523, 0.0110209, 0.0110817", \
            "0.0122018, 0.0119143, 0.0118532, 0.0118285, 0.0118424, 0.0118826, 0.0119409, 0.0120071, 0.0120696", \
            "0.0133193, 0.0129839, 0.0129071, 0.0128667, 0.0128698, 0.0129016, 0.0129547, 0.0130185, 0.0130801" );
        }
      }
    }
  }
}
