library (sg13g2_haste_typ_1p20V_25C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner typ_1p20V_25C at commit 0aeac8a, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 342.205;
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
      value : 355.726;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&Q";
      value : 358.129;
    }
    leakage_power () {
      when : "RESET_B&!GATE&D&!Q";
      value : 376.508;
    }
    leakage_power () {
      when : "RESET_B&!GATE&!D&!Q";
      value : 314.359;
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
      value : 379.313;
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
      capacitance : 0.00280037;
      rise_capacitance : 0.0027984;
      fall_capacitance : 0.00280233;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00157976, 0.00143017, 0.00149437, 0.00177388, 0.00249765, 0.00417173, 0.00782718" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0048243, 0.00468588, 0.00476524, 0.00505229, 0.00578712, 0.00748062, 0.0111674" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0962, 0.0936, 0.1443, 0.2367", \
            "0.2082, 0.1858, 0.2073, 0.2555", \
            "0.2858, 0.2509, 0.259, 0.2879", \
            "0.3706, 0.3249, 0.3217, 0.3363" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0532, -0.068, -0.1381, -0.208", \
            "0.1581, 0.0332, -0.0408, -0.1159", \
            "0.2226, 0.0926, 0.0148, -0.0637", \
            "0.2844, 0.1489, 0.0672, -0.0151" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0899, -0.0579, -0.0377, -0.0147", \
            "-0.2036, -0.1672, -0.1489, -0.126", \
            "-0.2819, -0.2386, -0.2204, -0.1985", \
            "-0.3671, -0.3163, -0.2964, -0.2752" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0435, 0.0746, 0.1469, 0.2229", \
            "-0.1514, -0.0284, 0.0463, 0.1237", \
            "-0.2165, -0.0883, -0.0104, 0.0695", \
            "-0.2786, -0.1449, -0.0634, 0.0197" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322749;
      rise_capacitance : 0.00322563;
      fall_capacitance : 0.00322934;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00521707, 0.00491846, 0.00497105, 0.00527822, 0.00615208, 0.00823155, 0.0128331" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00953692, 0.00931094, 0.00939818, 0.00973416, 0.0106363, 0.0127361, 0.0173596" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.079, 0.2496, 0.3605, 0.4577" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00304732;
      rise_capacitance : 0.00269391;
      fall_capacitance : 0.00340073;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00206078, -0.00205417, -0.00205418, -0.0020546, -0.00205465, -0.0020547, -0.00205473" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00208422, 0.00205848, 0.00205644, 0.00205524, 0.00205405, 0.00205243, 0.00204901" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0094, -0.1107, -0.1702, -0.2295", \
            "0.0686, -0.0477, -0.1254, -0.2087", \
            "0.114, -0.0028, -0.0827, -0.1705", \
            "0.1712, 0.0554, -0.0255, -0.1145" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0222, 0.14, 0.2199, 0.309", \
            "-0.0526, 0.0694, 0.1524, 0.2435", \
            "-0.0997, 0.0212, 0.1053, 0.1984", \
            "-0.1562, -0.0372, 0.0468, 0.1399" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.0766, 0.266, 0.3738, 0.4826" );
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.179781, 0.218227, 0.250271, 0.293728, 0.365037, 0.484104, 0.68236, 1.01267", \
            "0.196499, 0.234941, 0.26698, 0.310435, 0.381746, 0.500814, 0.699072, 1.02938", \
            "0.211054, 0.249525, 0.281555, 0.325018, 0.396322, 0.515391, 0.713646, 1.04396", \
            "0.222885, 0.261349, 0.293383, 0.336844, 0.408149, 0.527218, 0.725473, 1.05579", \
            "0.233089, 0.271533, 0.303566, 0.347025, 0.418333, 0.537401, 0.735661, 1.06597", \
            "0.264832, 0.303288, 0.335321, 0.378784, 0.45009, 0.56916, 0.767415, 1.09773", \
            "0.309515, 0.347962, 0.38, 0.423455, 0.494769, 0.613842, 0.812099, 1.14241", \
            "0.343409, 0.381891, 0.41391, 0.457383, 0.528689, 0.647765, 0.846024, 1.17634", \
            "0.371773, 0.410244, 0.442288, 0.485749, 0.557065, 0.676139, 0.8744, 1.20472", \
            "0.418764, 0.457287, 0.48933, 0.532798, 0.604117, 0.723198, 0.921461, 1.25178", \
            "0.457777, 0.496352, 0.52839, 0.571872, 0.643193, 0.762281, 0.960551, 1.29087" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.021071, 0.0615388, 0.104587, 0.166018, 0.268691, 0.441182, 0.728868, 1.20841", \
            "0.0209849, 0.0615564, 0.104565, 0.166026, 0.268691, 0.441183, 0.728865, 1.20841", \
            "0.0210607, 0.0615052, 0.104599, 0.166037, 0.268701, 0.441177, 0.72887, 1.20841", \
            "0.0210843, 0.0614968, 0.104598, 0.166032, 0.268699, 0.441179, 0.72887, 1.20841", \
            "0.0209104, 0.0615584, 0.10455, 0.166032, 0.268696, 0.441183, 0.728866, 1.20841", \
            "0.0208331, 0.061474, 0.104606, 0.166037, 0.268701, 0.441178, 0.72887, 1.20841", \
            "0.0210145, 0.061569, 0.104573, 0.166029, 0.268703, 0.441178, 0.728871, 1.20841", \
            "0.020979, 0.0615495, 0.104601, 0.166048, 0.268706, 0.441181, 0.728871, 1.20841", \
            "0.0211685, 0.0615843, 0.104612, 0.166031, 0.268696, 0.441184, 0.728868, 1.20841", \
            "0.0213013, 0.061615, 0.10465, 0.166056, 0.268708, 0.441184, 0.72887, 1.20841", \
            "0.0212461, 0.0617136, 0.10466, 0.166087, 0.268721, 0.441188, 0.72887, 1.20841" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.157952, 0.215168, 0.249749, 0.306478, 0.401237, 0.559037, 0.821959", \
            "0.188584, 0.245801, 0.280383, 0.337111, 0.431871, 0.589671, 0.852592", \
            "0.20992, 0.26716, 0.301747, 0.358479, 0.453238, 0.61104, 0.873962", \
            "0.239402, 0.296633, 0.331222, 0.387955, 0.482715, 0.640517, 0.903439", \
            "0.278736, 0.33597, 0.370558, 0.42729, 0.522052, 0.679854, 0.942777", \
            "0.329385, 0.386685, 0.42128, 0.47802, 0.572786, 0.730588, 0.993512", \
            "0.391243, 0.448698, 0.48331, 0.540066, 0.634837, 0.792644, 1.05557" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0164378, 0.0786808, 0.124182, 0.200372, 0.328466, 0.542132, 0.898281", \
            "0.0164121, 0.0786684, 0.124171, 0.20037, 0.328466, 0.542133, 0.898279", \
            "0.0162541, 0.0787192, 0.124198, 0.200357, 0.328455, 0.542128, 0.898283", \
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.161474, 0.20024, 0.232278, 0.275748, 0.347047, 0.466113, 0.664365, 0.994625", \
            "0.177927, 0.216683, 0.248731, 0.292194, 0.363496, 0.48256, 0.680811, 1.01107", \
            "0.192525, 0.231281, 0.263317, 0.306787, 0.378086, 0.497154, 0.695408, 1.02567", \
            "0.204877, 0.243631, 0.275668, 0.319137, 0.390437, 0.509505, 0.70776, 1.03802", \
            "0.215643, 0.254407, 0.286446, 0.329913, 0.401215, 0.520283, 0.718536, 1.0488", \
            "0.23408, 0.272828, 0.304879, 0.348339, 0.419646, 0.538713, 0.736967, 1.06723", \
            "0.24972, 0.28847, 0.320514, 0.363981, 0.435287, 0.554357, 0.752612, 1.08288", \
            "0.27582, 0.314589, 0.346629, 0.390095, 0.4614, 0.580477, 0.778737, 1.109", \
            "0.297354, 0.336139, 0.368167, 0.411643, 0.482953, 0.602031, 0.800295, 1.13056", \
            "0.331982, 0.370798, 0.402836, 0.446309, 0.517629, 0.636714, 0.83498, 1.16525", \
            "0.359452, 0.398318, 0.430355, 0.473837, 0.545161, 0.664255, 0.862476, 1.1928", \
            "0.401701, 0.440683, 0.47275, 0.516231, 0.587573, 0.706673, 0.904959, 1.23523", \
            "0.433658, 0.472758, 0.504852, 0.548345, 0.619698, 0.738807, 0.937038, 1.26738" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0213018, 0.0616486, 0.104632, 0.166051, 0.268704, 0.441174, 0.72887, 1.20841", \
            "0.0213692, 0.0616162, 0.104638, 0.166043, 0.268701, 0.441179, 0.72887, 1.20841", \
            "0.0211431, 0.0616682, 0.104608, 0.166049, 0.268703, 0.441181, 0.728869, 1.20841", \
            "0.0211637, 0.0616727, 0.104606, 0.166049, 0.268703, 0.441182, 0.728869, 1.20841", \
            "0.0213457, 0.0616499, 0.104639, 0.166051, 0.268704, 0.441174, 0.72887, 1.20841", \
            "0.0213823, 0.0616639, 0.104639, 0.166038, 0.268697, 0.441181, 0.728869, 1.20841", \
            "0.0213963, 0.0616537, 0.104638, 0.166053, 0.268705, 0.441178, 0.72887, 1.20841", \
            "0.0214453, 0.0616623, 0.104617, 0.166058, 0.268706, 0.441178, 0.728871, 1.20841", \
            "0.0213836, 0.0617099, 0.104654, 0.166063, 0.268694, 0.441184, 0.728866, 1.20841", \
            "0.0216156, 0.0617509, 0.104695, 0.166071, 0.26871, 0.441184, 0.728868, 1.20841", \
            "0.0216129, 0.0618519, 0.104701, 0.16609, 0.268716, 0.441186, 0.728871, 1.20841", \
            "0.0220729, 0.0620281, 0.104781, 0.166128, 0.268727, 0.441193, 0.72887, 1.20841", \
            "0.0224218, 0.0621751, 0.104896, 0.166173, 0.268747, 0.441201, 0.728876, 1.20841" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.160357, 0.217854, 0.252442, 0.309175, 0.403934, 0.561734, 0.824605", \
            "0.19281, 0.250291, 0.284873, 0.341603, 0.436362, 0.594161, 0.857039", \
            "0.215724, 0.273231, 0.307813, 0.364548, 0.459306, 0.617104, 0.879992", \
            "0.248235, 0.305706, 0.34029, 0.397016, 0.491777, 0.649579, 0.91248", \
            "0.290828, 0.348325, 0.382912, 0.439644, 0.534401, 0.692203, 0.955128", \
            "0.342731, 0.40024, 0.434825, 0.491559, 0.586318, 0.744148, 1.00707", \
            "0.401337, 0.458865, 0.493449, 0.550183, 0.644941, 0.802795, 1.06572" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0166729, 0.0787598, 0.124211, 0.200361, 0.328455, 0.542127, 0.898283", \
            "0.0167895, 0.0787185, 0.124193, 0.200374, 0.328466, 0.542133, 0.898281", \
            "0.0167219, 0.0787514, 0.124212, 0.20037, 0.328462, 0.542127, 0.898284", \
            "0.0167781, 0.0787374, 0.124198, 0.200365, 0.328462, 0.542131, 0.898282", \
            "0.0166664, 0.07876, 0.124212, 0.200376, 0.328465, 0.542131, 0.898282", \
            "0.0167274, 0.078763, 0.124216, 0.200367, 0.328458, 0.542125, 0.898284", \
            "0.0167471, 0.0787625, 0.124221, 0.200376, 0.328464, 0.542129, 0.898284" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.0627102, 0.0808661, 0.0956201, 0.122965, 0.159292, 0.216454, 0.2401, 0.263728, 0.287357, 0.310992, 0.468617, 0.73144", \
            "0.0792202, 0.0973034, 0.112071, 0.139474, 0.175813, 0.232992, 0.256643, 0.280277, 0.303915, 0.327552, 0.485193, 0.748025", \
            "0.0956545, 0.113716, 0.128498, 0.155951, 0.192287, 0.249473, 0.273132, 0.296779, 0.320421, 0.344063, 0.501728, 0.764574", \
            "0.110383, 0.128831, 0.143686, 0.171156, 0.207458, 0.264626, 0.288296, 0.311945, 0.33559, 0.359238, 0.51692, 0.779777", \
            "0.122887, 0.142172, 0.157296, 0.184825, 0.22105, 0.278181, 0.301849, 0.325502, 0.34915, 0.372797, 0.530489, 0.793353", \
            "0.143729, 0.164549, 0.180318, 0.208446, 0.244603, 0.301604, 0.32526, 0.348903, 0.372545, 0.396192, 0.553874, 0.816737", \
            "0.160844, 0.183202, 0.199563, 0.228178, 0.264462, 0.3214, 0.345034, 0.368662, 0.392292, 0.415931, 0.573585, 0.836436", \
            "0.175543, 0.199345, 0.216326, 0.245438, 0.281712, 0.338671, 0.362305, 0.385918, 0.409538, 0.433165, 0.590785, 0.85362", \
            "0.188505, 0.213665, 0.231253, 0.260864, 0.297115, 0.353969, 0.377621, 0.401279, 0.424912, 0.448529, 0.606111, 0.868928", \
            "0.20004, 0.226553, 0.244769, 0.274878, 0.311098, 0.367847, 0.391476, 0.415114, 0.438761, 0.462422, 0.619999, 0.882795", \
            "0.210551, 0.238356, 0.257153, 0.287762, 0.32394, 0.380592, 0.404195, 0.427815, 0.451451, 0.475098, 0.632738, 0.895514", \
            "0.22928, 0.259306, 0.279278, 0.310841, 0.346933, 0.403392, 0.426957, 0.450543, 0.47415, 0.497777, 0.655488, 0.918245", \
            "0.245716, 0.277625, 0.298709, 0.331184, 0.367172, 0.423457, 0.446983, 0.470539, 0.494122, 0.517731, 0.675362, 0.938225", \
            "0.260409, 0.293996, 0.316096, 0.349432, 0.385295, 0.441421, 0.464906, 0.488439, 0.512004, 0.535591, 0.693154, 0.956099", \
            "0.2737, 0.308807, 0.331875, 0.365972, 0.401728, 0.457705, 0.481159, 0.504663, 0.52821, 0.551783, 0.70931, 0.972208", \
            "0.297155, 0.334911, 0.359726, 0.395132, 0.43065, 0.48636, 0.509758, 0.53322, 0.556728, 0.580271, 0.737664, 1.00051", \
            "0.317476, 0.357487, 0.383836, 0.420281, 0.455577, 0.511052, 0.5344, 0.55782, 0.581296, 0.604817, 0.762111, 1.0249", \
            "0.335457, 0.377458, 0.40517, 0.442453, 0.477506, 0.532773, 0.556072, 0.579458, 0.602906, 0.626402, 0.783611, 1.04638", \
            "0.351637, 0.395377, 0.424342, 0.462257, 0.497103, 0.552179, 0.575435, 0.598888, 0.622793, 0.646656, 0.805192, 1.06855" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.0161748, 0.0330326, 0.0496933, 0.0828585, 0.127601, 0.201877, 0.233155, 0.26456, 0.296104, 0.327783, 0.540701, 0.896813", \
            "0.0161293, 0.0331181, 0.0497494, 0.0828379, 0.127558, 0.20182, 0.233112, 0.26453, 0.296078, 0.327756, 0.540696, 0.896813", \
            "0.0163179, 0.0333289, 0.0498269, 0.0828144, 0.127479, 0.201726, 0.233036, 0.264473, 0.296038, 0.327721, 0.540698, 0.896812", \
            "0.0177565, 0.034007, 0.0501388, 0.0828334, 0.127387, 0.201651, 0.232949, 0.264389, 0.295982, 0.327689, 0.540698, 0.89681", \
            "0.0191911, 0.035547, 0.0511266, 0.0831579, 0.127387, 0.201547, 0.232857, 0.26433, 0.295932, 0.327647, 0.540695, 0.89681", \
            "0.0222134, 0.0383465, 0.0536431, 0.0845686, 0.127977, 0.201527, 0.232753, 0.264205, 0.295835, 0.327582, 0.540691, 0.89681", \
            "0.0247472, 0.0410931, 0.0560553, 0.0862012, 0.128797, 0.201819, 0.232947, 0.264321, 0.295898, 0.327607, 0.540688, 0.89681", \
            "0.0271798, 0.0438593, 0.0584689, 0.0876636, 0.129645, 0.202083, 0.233152, 0.2645, 0.296049, 0.327743, 0.540693, 0.896811", \
            "0.029431, 0.0464063, 0.0608116, 0.0891084, 0.130302, 0.20233, 0.233321, 0.264635, 0.296169, 0.327864, 0.540818, 0.896812", \
            "0.031438, 0.0489079, 0.0630977, 0.090484, 0.130923, 0.202516, 0.233455, 0.264747, 0.296277, 0.327969, 0.54093, 0.896815", \
            "0.0334474, 0.051347, 0.0652811, 0.091873, 0.131579, 0.202627, 0.233562, 0.264834, 0.296368, 0.328066, 0.541022, 0.896917", \
            "0.0395635, 0.0557998, 0.0696263, 0.0945291, 0.132759, 0.202794, 0.233602, 0.264884, 0.296461, 0.328202, 0.541172, 0.897081", \
            "0.0430235, 0.0599858, 0.0736018, 0.0969755, 0.13386, 0.202935, 0.233649, 0.264886, 0.296455, 0.328205, 0.541297, 0.897212", \
            "0.0461803, 0.0639592, 0.0773595, 0.0992523, 0.134893, 0.20307, 0.233704, 0.264919, 0.29646, 0.328193, 0.541409, 0.897318", \
            "0.0491742, 0.0675857, 0.080863, 0.101413, 0.135804, 0.203185, 0.23374, 0.264927, 0.296457, 0.328196, 0.541444, 0.897415", \
            "0.0545853, 0.0742415, 0.0871009, 0.105208, 0.137411, 0.203345, 0.233789, 0.264946, 0.296473, 0.328207, 0.541442, 0.89757", \
            "0.0595306, 0.0801537, 0.0926168, 0.108536, 0.138766, 0.203471, 0.233834, 0.264952, 0.296481, 0.328221, 0.541441, 0.897656", \
            "0.0640051, 0.0855751, 0.0975079, 0.111429, 0.139886, 0.203584, 0.233878, 0.264986, 0.296499, 0.328231, 0.541448, 0.903011", \
            "0.0681268, 0.090541, 0.101909, 0.113972, 0.140823, 0.203682, 0.233914, 0.27826, 0.308834, 0.339751, 0.549736, 0.903844" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0153938, 0.015697, 0.0158257, 0.0159108, 0.0159747, 0.016021, 0.016053, 0.016071", \
            "0.0151743, 0.0154779, 0.0156066, 0.0156913, 0.0157561, 0.0158023, 0.0158344, 0.0158515", \
            "0.0151469, 0.0154487, 0.0155772, 0.0156624, 0.0157262, 0.015772, 0.0158054, 0.0158228", \
            "0.0151554, 0.015455, 0.0155836, 0.0156688, 0.0157327, 0.0157789, 0.0158125, 0.0158302", \
            "0.0151811, 0.0154844, 0.0156129, 0.0156981, 0.0157619, 0.0158086, 0.0158412, 0.0158604", \
            "0.0154175, 0.0157168, 0.0158451, 0.0159302, 0.0159942, 0.0160404, 0.0160748, 0.0160942", \
            "0.0160985, 0.0163918, 0.0165197, 0.0166048, 0.0166688, 0.0167155, 0.0167506, 0.0167727", \
            "0.0168802, 0.0171737, 0.0173006, 0.0173858, 0.0174505, 0.0174975, 0.017532, 0.0175573", \
            "0.0177204, 0.0180121, 0.0181382, 0.0182234, 0.0182886, 0.018336, 0.0183722, 0.0183978", \
            "0.0195038, 0.0197876, 0.0199127, 0.0199983, 0.0200645, 0.0201131, 0.0201497, 0.0201774", \
            "0.0213638, 0.0216408, 0.0217649, 0.021851, 0.0219182, 0.0219686, 0.0220055, 0.0220341" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0194105, 0.0199435, 0.0200068, 0.0200536, 0.0200895, 0.0201206, 0.0201498", \
            "0.0191826, 0.0197189, 0.0197822, 0.0198282, 0.0198642, 0.0198953, 0.0199244", \
            "0.0192285, 0.0197628, 0.0198271, 0.0198735, 0.0199095, 0.0199406, 0.0199699", \
            "0.0194587, 0.0199905, 0.0200551, 0.0201016, 0.0201378, 0.020169, 0.0201984", \
            "0.0201246, 0.0206562, 0.0207216, 0.0207686, 0.0208051, 0.0208363, 0.0208656", \
            "0.0217436, 0.0222728, 0.0223399, 0.0223883, 0.0224255, 0.0224569, 0.0224861", \
            "0.025395, 0.0259099, 0.0259804, 0.0260313, 0.0260696, 0.0261011, 0.0261299" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.017614, 0.0179184, 0.0180487, 0.0181341, 0.0181963, 0.0182403, 0.018269, 0.0182568", \
            "0.0172752, 0.0175788, 0.0177091, 0.0177942, 0.0178566, 0.0179003, 0.0179303, 0.017934", \
            "0.0171578, 0.0174591, 0.0175891, 0.0176747, 0.0177368, 0.0177811, 0.0178112, 0.0178188", \
            "0.0171433, 0.0174454, 0.0175749, 0.0176601, 0.0177227, 0.0177663, 0.0177966, 0.0178069", \
            "0.0171377, 0.0174401, 0.0175695, 0.0176548, 0.0177177, 0.0177624, 0.0177928, 0.0178034", \
            "0.0172291, 0.017533, 0.0176621, 0.0177476, 0.0178112, 0.0178563, 0.017887, 0.0179008", \
            "0.0173812, 0.0176739, 0.0178025, 0.0178881, 0.0179518, 0.0179972, 0.0180294, 0.0180415", \
            "0.0177597, 0.0180556, 0.0181824, 0.0182678, 0.0183327, 0.0183787, 0.0184125, 0.0184295", \
            "0.0182168, 0.0185071, 0.0186333, 0.0187194, 0.018785, 0.0188333, 0.0188663, 0.0188859", \
            "0.0192461, 0.0195275, 0.019652, 0.0197389, 0.019807, 0.0198566, 0.0198926, 0.0199143", \
            "0.0203687, 0.0206422, 0.0207653, 0.0208531, 0.0209228, 0.0209744, 0.0210116, 0.021038", \
            "0.0227732, 0.0230298, 0.0231507, 0.0232396, 0.0233128, 0.0233695, 0.0234103, 0.0234412", \
            "0.0252909, 0.025537, 0.0256561, 0.0257459, 0.0258217, 0.0258804, 0.0259255, 0.0259592" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0182297, 0.0187666, 0.018831, 0.0188768, 0.0189117, 0.0189404, 0.0189386", \
            "0.0179624, 0.0184934, 0.0185577, 0.0186035, 0.0186388, 0.0186676, 0.0186861", \
            "0.0180361, 0.018575, 0.0186393, 0.0186851, 0.0187202, 0.0187491, 0.0187709", \
            "0.0183757, 0.0189075, 0.0189716, 0.0190174, 0.0190522, 0.0190809, 0.0191022", \
            "0.0192588, 0.0197951, 0.0198587, 0.0199038, 0.0199381, 0.0199665, 0.0199895", \
            "0.0213543, 0.0218901, 0.0219527, 0.0219969, 0.0220303, 0.0220561, 0.0220812", \
            "0.0259823, 0.026516, 0.0265773, 0.02662, 0.0266517, 0.0266772, 0.026701" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.00965975, 0.0175316, 0.017657, 0.0177557, 0.0178084, 0.0178461, 0.0178556, 0.0178634, 0.0178699, 0.0178753, 0.0179006, 0.0179255", \
            "0.00948369, 0.0172369, 0.0173638, 0.0174814, 0.0175482, 0.0175964, 0.0176097, 0.0176205, 0.0176278, 0.0176347, 0.017665, 0.0176918", \
            "0.00941365, 0.0170202, 0.0171472, 0.0172776, 0.0173601, 0.0174227, 0.0174388, 0.0174516, 0.0174618, 0.0174705, 0.0175077, 0.0175389", \
            "0.00941772, 0.0168798, 0.017002, 0.0171364, 0.0172282, 0.0173005, 0.0173189, 0.0173335, 0.0173456, 0.0173559, 0.0173987, 0.0174336", \
            "0.00947319, 0.0167954, 0.0169115, 0.0170465, 0.0171433, 0.0172224, 0.0172429, 0.0172592, 0.0172727, 0.0172841, 0.0173317, 0.0173698", \
            "0.00960924, 0.0167376, 0.016839, 0.0169705, 0.0170723, 0.0171602, 0.0171835, 0.0172023, 0.0172179, 0.0172311, 0.017286, 0.0173298", \
            "0.00979476, 0.0167795, 0.0168706, 0.0169947, 0.0170975, 0.0171903, 0.0172156, 0.017236, 0.0172531, 0.0172676, 0.0173283, 0.0173758", \
            "0.00999995, 0.0168788, 0.0169583, 0.0170752, 0.0171767, 0.0172722, 0.0172986, 0.0173203, 0.0173385, 0.0173539, 0.017419, 0.0174702", \
            "0.0102248, 0.0170154, 0.0170845, 0.0171934, 0.0172929, 0.0173895, 0.0174167, 0.0174392, 0.0174581, 0.0174744, 0.0175431, 0.0175975", \
            "0.0104644, 0.0171777, 0.0172368, 0.0173378, 0.0174343, 0.0175312, 0.0175589, 0.017582, 0.0176016, 0.0176184, 0.0176899, 0.0177472", \
            "0.0107129, 0.0173583, 0.0174079, 0.0175009, 0.0175941, 0.0176904, 0.0177184, 0.0177419, 0.0177618, 0.017779, 0.0178531, 0.0179127", \
            "0.0178134, 0.0177551, 0.017787, 0.0178644, 0.0179501, 0.0180439, 0.0180721, 0.0180959, 0.0181164, 0.018134, 0.0182116, 0.018275", \
            "0.0182873, 0.0181818, 0.0181971, 0.0182595, 0.0183372, 0.0184272, 0.018455, 0.0184789, 0.0184995, 0.0185174, 0.0185971, 0.0186635", \
            "0.0187773, 0.0186261, 0.0186255, 0.0186733, 0.0187426, 0.0188282, 0.0188553, 0.0188789, 0.0188992, 0.0189173, 0.0189984, 0.019067", \
            "0.0192756, 0.0190807, 0.0190649, 0.0190983, 0.0191594, 0.01924, 0.0192664, 0.0192893, 0.0193095, 0.0193274, 0.01941, 0.0194793", \
            "0.0202865, 0.0200066, 0.0199616, 0.0199674, 0.0200117, 0.0200813, 0.0201055, 0.0201271, 0.0201464, 0.0201637, 0.0202448, 0.0203174", \
            "0.0213027, 0.0209419, 0.0208688, 0.0208483, 0.0208757, 0.0209337, 0.0209556, 0.0209754, 0.0209933, 0.0210097, 0.021089, 0.0211626", \
            "0.0223173, 0.0218791, 0.0217787, 0.0217327, 0.0217436, 0.0217896, 0.0218087, 0.0218266, 0.0218432, 0.0218585, 0.0219349, 0.0162679", \
            "0.0233268, 0.0228146, 0.0226875, 0.0226167, 0.0226115, 0.0226454, 0.0226616, 0.0171544, 0.017172, 0.0171882, 0.0172691, 0.0173453" );
        }
      }
    }
  }
}
