library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dfrbp_2 --corner aged_10y_125C at commit 887ca93, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
    cell_leakage_power : 14001.7;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 12727.6;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 16384.1;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 16815.5;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 15627.4;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 12647.9;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 15706.3;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 14894.2;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 15671.4;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 11907;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 12235.6;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 11537.7;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 11866.1;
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
      capacitance : 0.00368829;
      rise_capacitance : 0.00368215;
      fall_capacitance : 0.00369443;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00765746, 0.0074025, 0.00762272, 0.00835546, 0.0102086, 0.0143892, 0.023336" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.012635, 0.0124502, 0.0126891, 0.0134199, 0.0152517, 0.0193908, 0.0282866" );
        }
      }
      internal_power () {
        when : "RESET_B&D&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00784846, 0.00759596, 0.00781999, 0.00855488, 0.0104123, 0.0145988, 0.023553" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0125865, 0.0124078, 0.0126466, 0.0133769, 0.0152047, 0.019336, 0.0282196" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.149069, 0.281369, 0.406069, 0.521263" );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.156988, 0.270288, 0.383381, 0.505969" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00169673;
      rise_capacitance : 0.00169434;
      fall_capacitance : 0.00169911;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!CLK&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00809722, 0.00805164, 0.0081177, 0.00839927, 0.00915546, 0.0109288, 0.0148055" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.010543, 0.0104497, 0.0104903, 0.0107872, 0.0116013, 0.0134468, 0.0173972" );
        }
      }
      internal_power () {
        when : "RESET_B&CLK&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.000322564, 0.000265163, 0.000365807, 0.000659624, 0.00136627, 0.00292378, 0.00620602" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00279707, 0.00274002, 0.00284118, 0.003133, 0.00383123, 0.00537468, 0.00863956" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.131294, 0.0715063, 0.0490125, 0.0346125", \
            "0.274888, 0.2018, 0.172494, 0.1546", \
            "0.388688, 0.3018, 0.2643, 0.2415", \
            "0.499394, 0.400994, 0.3561, 0.328894" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.123019, 0.0171313, -0.0404625, -0.08985", \
            "0.297706, 0.192913, 0.132519, 0.0799313", \
            "0.4552, 0.350013, 0.291719, 0.239325", \
            "0.640013, 0.528413, 0.474313, 0.425125" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0517875, -0.0224062, -0.00960625, -0.0013125", \
            "-0.154537, -0.135588, -0.122994, -0.114994", \
            "-0.199619, -0.208381, -0.198794, -0.191894", \
            "-0.2222, -0.266469, -0.266994, -0.264494" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0283125, 0.054975, 0.101662, 0.14345", \
            "-0.171887, -0.100719, -0.055725, -0.0135312", \
            "-0.266775, -0.228206, -0.192319, -0.154731", \
            "-0.365963, -0.3695, -0.349112, -0.320825" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00427706;
      rise_capacitance : 0.00387719;
      fall_capacitance : 0.00467693;
      max_transition : 2.5074;
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.00251085, -0.00253361, -0.00253658, -0.00253869, -0.00253967, -0.0025402, -0.00254033" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.0026306, 0.00256949, 0.00256035, 0.00255354, 0.00254784, 0.00254245, 0.00253639" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.141387, 0.0816938, 0.0594, 0.045", \
            "0.278188, 0.2096, 0.1836, 0.167806", \
            "0.4153, 0.3375, 0.3068, 0.288206", \
            "0.5895, 0.5042, 0.469106, 0.448406" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.114581, -0.0680875, -0.0513937, -0.0411063", \
            "-0.246688, -0.1924, -0.1739, -0.1634", \
            "-0.372187, -0.3129, -0.2926, -0.282", \
            "-0.526888, -0.467306, -0.4474, -0.438406" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.121294, 0.4181, 0.6152, 0.8324" );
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
          values ( "0.231021, 0.2749, 0.299507, 0.339626, 0.406405, 0.517421, 0.702286", \
            "0.261749, 0.305632, 0.330235, 0.370361, 0.437135, 0.548153, 0.733021", \
            "0.285697, 0.329578, 0.354193, 0.394302, 0.461086, 0.572101, 0.756974", \
            "0.320017, 0.363918, 0.38853, 0.428639, 0.495415, 0.606435, 0.791287", \
            "0.366735, 0.410662, 0.435264, 0.47538, 0.542149, 0.653177, 0.838045", \
            "0.429442, 0.473405, 0.498022, 0.538108, 0.604898, 0.715913, 0.900802", \
            "0.510482, 0.554683, 0.579253, 0.619348, 0.686108, 0.797127, 0.982024" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0237431, 0.0656793, 0.0987633, 0.155485, 0.251726, 0.412902, 0.68152", \
            "0.0237523, 0.0657057, 0.0987498, 0.15544, 0.251775, 0.412873, 0.681674", \
            "0.0237049, 0.0656627, 0.0987329, 0.155477, 0.251778, 0.412901, 0.681904", \
            "0.0237064, 0.0657022, 0.0987492, 0.15546, 0.251753, 0.412918, 0.682022", \
            "0.0237456, 0.0657186, 0.0987547, 0.155436, 0.251794, 0.412932, 0.681857", \
            "0.0237998, 0.065803, 0.0987692, 0.155496, 0.251751, 0.412907, 0.681648", \
            "0.024504, 0.066038, 0.0988821, 0.155521, 0.25185, 0.412959, 0.681849" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.20204, 0.240643, 0.261153, 0.29368, 0.347278, 0.436169, 0.584083", \
            "0.232885, 0.271485, 0.291997, 0.324523, 0.37812, 0.46701, 0.614926", \
            "0.25648, 0.295078, 0.315586, 0.348121, 0.401718, 0.490606, 0.63852", \
            "0.289235, 0.327816, 0.348328, 0.380845, 0.434446, 0.523336, 0.671258", \
            "0.332266, 0.370872, 0.391383, 0.423912, 0.477507, 0.566383, 0.714318", \
            "0.385024, 0.423612, 0.444124, 0.476642, 0.530249, 0.619127, 0.767044", \
            "0.444717, 0.483297, 0.503806, 0.536335, 0.589933, 0.678811, 0.826748" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0202276, 0.0538498, 0.0784653, 0.1207, 0.192962, 0.314509, 0.517686", \
            "0.0201883, 0.053834, 0.0784792, 0.120699, 0.192955, 0.314491, 0.517679", \
            "0.0202218, 0.0538495, 0.0784479, 0.120686, 0.192961, 0.314616, 0.517708", \
            "0.0199361, 0.0538141, 0.078465, 0.120675, 0.19295, 0.314667, 0.517641", \
            "0.0201906, 0.0538503, 0.0784844, 0.120698, 0.19298, 0.314536, 0.517648", \
            "0.019964, 0.0538538, 0.0784723, 0.12068, 0.192971, 0.314484, 0.51768", \
            "0.0202016, 0.0538324, 0.0784622, 0.120706, 0.192976, 0.314467, 0.517659" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.308844, 0.322694, 0.332715, 0.341344, 0.349335, 0.370057, 0.402688, 0.456341, 0.545223, 0.6931", \
            "0.339992, 0.353841, 0.363852, 0.372513, 0.380488, 0.401205, 0.433834, 0.487487, 0.576363, 0.72424", \
            "0.366499, 0.380333, 0.390364, 0.399012, 0.406997, 0.427711, 0.460336, 0.513991, 0.60287, 0.750755", \
            "0.405453, 0.419237, 0.429269, 0.437921, 0.445903, 0.466627, 0.499252, 0.55291, 0.64179, 0.789667", \
            "0.419851, 0.435006, 0.44503, 0.453685, 0.461666, 0.482383, 0.515015, 0.568672, 0.65755, 0.80543", \
            "0.441569, 0.454261, 0.463761, 0.472101, 0.479912, 0.500389, 0.532889, 0.5865, 0.675388, 0.823319", \
            "0.479921, 0.492642, 0.502134, 0.510482, 0.518283, 0.53876, 0.57126, 0.624869, 0.713756, 0.861673", \
            "0.595681, 0.608398, 0.617898, 0.626243, 0.634052, 0.654537, 0.687038, 0.74064, 0.829529, 0.97746", \
            "0.753202, 0.765977, 0.775487, 0.783844, 0.791634, 0.812122, 0.844628, 0.898242, 0.987144, 1.13508" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.023914, 0.0323384, 0.0400297, 0.048023, 0.0561132, 0.0801162, 0.12172, 0.193547, 0.314784, 0.517706", \
            "0.0239123, 0.0323293, 0.0400096, 0.0480411, 0.0561224, 0.0801155, 0.121729, 0.193534, 0.314813, 0.517832", \
            "0.0239159, 0.0322968, 0.0400483, 0.0480371, 0.0561617, 0.0801101, 0.121715, 0.193537, 0.314803, 0.517732", \
            "0.0240298, 0.0323967, 0.040157, 0.0479922, 0.0562326, 0.0801397, 0.121744, 0.19354, 0.314797, 0.517787", \
            "0.0196376, 0.0324051, 0.0401517, 0.0480072, 0.056244, 0.0801283, 0.12172, 0.193555, 0.314811, 0.517697", \
            "0.0196517, 0.0284836, 0.0366136, 0.0450757, 0.0535677, 0.0782943, 0.120576, 0.19284, 0.31448, 0.517678", \
            "0.0198138, 0.0284013, 0.0367003, 0.0450945, 0.053622, 0.0782739, 0.120565, 0.192918, 0.314533, 0.517686", \
            "0.0197852, 0.0285751, 0.0367549, 0.0451581, 0.0536483, 0.078334, 0.120616, 0.192885, 0.314509, 0.517502", \
            "0.0201357, 0.0287134, 0.0368291, 0.045191, 0.0537539, 0.0783436, 0.1206, 0.192945, 0.314488, 0.517806" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0320058, 0.0321543, 0.0322923, 0.0324713, 0.0326038, 0.0328075, 0.032949", \
            "0.0316674, 0.0318103, 0.0319766, 0.0321385, 0.0323061, 0.0324252, 0.0327796", \
            "0.0318151, 0.031982, 0.0321286, 0.0323002, 0.0324312, 0.0325517, 0.0326598", \
            "0.0324887, 0.0326433, 0.0327993, 0.0329672, 0.0331273, 0.0332578, 0.0334207", \
            "0.0343234, 0.0344734, 0.0346239, 0.0347888, 0.0349401, 0.0350675, 0.0351589", \
            "0.0387069, 0.0388387, 0.0389861, 0.0391468, 0.0393011, 0.0394286, 0.0395261", \
            "0.0483842, 0.0484605, 0.048595, 0.0487463, 0.048902, 0.0490368, 0.0491305" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.033003, 0.0334114, 0.0335958, 0.0337477, 0.0338775, 0.0339601, 0.0340502", \
            "0.0327842, 0.0331887, 0.033344, 0.0335087, 0.0336234, 0.0337403, 0.0338202", \
            "0.0330356, 0.033448, 0.0336254, 0.033781, 0.0339112, 0.0339979, 0.034104", \
            "0.0338441, 0.0342431, 0.0344245, 0.0345851, 0.0347157, 0.0348141, 0.0348339", \
            "0.0357628, 0.0361654, 0.0363424, 0.0364979, 0.0366213, 0.0367122, 0.0367774", \
            "0.0399851, 0.0403945, 0.04057, 0.0407247, 0.0408502, 0.0409385, 0.0410033", \
            "0.0489549, 0.0493649, 0.0495369, 0.0496896, 0.0498106, 0.049901, 0.0499612" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.40725, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0426008, 0.042511, 0.0425816, 0.0426614, 0.0427376, 0.042912, 0.0430916, 0.0432518, 0.0433877, 0.043466", \
            "0.04228, 0.0421891, 0.0422569, 0.0423425, 0.0424221, 0.0425758, 0.0427829, 0.0429461, 0.0430702, 0.0432292", \
            "0.0423511, 0.0422612, 0.0423344, 0.0424118, 0.0424887, 0.04266, 0.0428413, 0.0430046, 0.0431546, 0.0432581", \
            "0.0427649, 0.0426807, 0.0427419, 0.0428283, 0.0428924, 0.0430784, 0.0432523, 0.0434214, 0.0435369, 0.0436168", \
            "0.0390793, 0.0429983, 0.0430609, 0.0431409, 0.0432139, 0.043386, 0.0435631, 0.0437364, 0.0438634, 0.0439674", \
            "0.0393937, 0.03946, 0.039587, 0.0397178, 0.0397989, 0.0399603, 0.0401279, 0.0402367, 0.0403889, 0.0403971", \
            "0.0442873, 0.0443566, 0.0444949, 0.044608, 0.0446998, 0.0448811, 0.0450537, 0.0451854, 0.0452893, 0.0453669", \
            "0.0490627, 0.0491392, 0.0492651, 0.0493766, 0.0494696, 0.0496487, 0.0498126, 0.0499495, 0.0500582, 0.050136", \
            "0.0589571, 0.0590125, 0.0591397, 0.059246, 0.0593374, 0.0595157, 0.0596813, 0.0598229, 0.0599383, 0.060031" );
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
          values ( "0.134366, 0.167899, 0.192051, 0.221077, 0.264792, 0.333097, 0.444627, 0.629791", \
            "0.150182, 0.183707, 0.207858, 0.236885, 0.280594, 0.348898, 0.460423, 0.645586", \
            "0.165227, 0.198748, 0.222898, 0.25192, 0.295631, 0.363927, 0.475459, 0.66061", \
            "0.177985, 0.211514, 0.235653, 0.264674, 0.308378, 0.376678, 0.488205, 0.673378", \
            "0.188809, 0.222347, 0.246496, 0.275514, 0.319212, 0.387518, 0.499043, 0.684223", \
            "0.206792, 0.240288, 0.264432, 0.293459, 0.337159, 0.405453, 0.516985, 0.702165", \
            "0.221557, 0.255087, 0.279236, 0.308246, 0.351939, 0.420236, 0.531767, 0.71694", \
            "0.24543, 0.278986, 0.303135, 0.332158, 0.375866, 0.444156, 0.555696, 0.740841", \
            "0.264562, 0.29811, 0.322262, 0.351284, 0.395, 0.463293, 0.574804, 0.76001", \
            "0.294424, 0.327901, 0.352048, 0.381075, 0.424788, 0.493088, 0.604634, 0.789814", \
            "0.317438, 0.350847, 0.374966, 0.403984, 0.447695, 0.516, 0.627539, 0.812729", \
            "0.351937, 0.385208, 0.409266, 0.438244, 0.481947, 0.550241, 0.661766, 0.846942", \
            "0.377438, 0.410632, 0.434625, 0.463544, 0.507224, 0.575517, 0.687036, 0.872212" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0266094, 0.0546493, 0.0790471, 0.111828, 0.165643, 0.258281, 0.416346, 0.68451", \
            "0.0266383, 0.0546143, 0.0789543, 0.11183, 0.16566, 0.258286, 0.416476, 0.684602", \
            "0.0266615, 0.0546235, 0.0790427, 0.111823, 0.16561, 0.258276, 0.416579, 0.684454", \
            "0.0266817, 0.0546247, 0.0790447, 0.111841, 0.165624, 0.258282, 0.416596, 0.684579", \
            "0.026508, 0.0546211, 0.0790088, 0.111797, 0.165623, 0.258261, 0.41647, 0.684469", \
            "0.0265419, 0.0546242, 0.0790117, 0.11185, 0.165664, 0.258271, 0.416486, 0.684542", \
            "0.0267439, 0.0546703, 0.0790283, 0.111852, 0.165626, 0.258411, 0.416574, 0.684574", \
            "0.0266951, 0.0546738, 0.0791008, 0.111885, 0.165663, 0.258352, 0.416492, 0.684698", \
            "0.0266617, 0.0546827, 0.0791151, 0.111914, 0.165719, 0.258305, 0.416469, 0.684451", \
            "0.0266314, 0.0546865, 0.0790836, 0.111909, 0.165727, 0.258364, 0.416432, 0.684622", \
            "0.0265159, 0.0546265, 0.0790279, 0.111884, 0.165737, 0.258316, 0.416604, 0.68462", \
            "0.0264231, 0.0545098, 0.078911, 0.111814, 0.165702, 0.258337, 0.416434, 0.684473", \
            "0.0265132, 0.054435, 0.0788547, 0.111699, 0.165626, 0.25823, 0.416437, 0.684483" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.148811, 0.170934, 0.187503, 0.213947, 0.243688, 0.285031, 0.344381, 0.435976, 0.584811", \
            "0.156658, 0.17877, 0.195341, 0.221791, 0.251535, 0.292879, 0.352234, 0.443829, 0.592649", \
            "0.164548, 0.186668, 0.203248, 0.229703, 0.259447, 0.300795, 0.360151, 0.451746, 0.600567", \
            "0.17224, 0.194367, 0.210952, 0.237399, 0.267146, 0.308497, 0.36785, 0.45945, 0.608279", \
            "0.179512, 0.201635, 0.218206, 0.244658, 0.274412, 0.315765, 0.375123, 0.466723, 0.615546", \
            "0.186206, 0.20832, 0.224888, 0.251339, 0.281095, 0.322453, 0.381816, 0.473414, 0.622233", \
            "0.192365, 0.214475, 0.231037, 0.25749, 0.287247, 0.328608, 0.387973, 0.479569, 0.628399", \
            "0.198107, 0.220224, 0.236782, 0.263228, 0.292986, 0.334349, 0.393722, 0.485311, 0.634144", \
            "0.20348, 0.225592, 0.242156, 0.268596, 0.298348, 0.339716, 0.399088, 0.490693, 0.639521", \
            "0.213382, 0.235459, 0.252007, 0.278442, 0.308201, 0.349571, 0.408936, 0.500555, 0.649385", \
            "0.22221, 0.244326, 0.260885, 0.287315, 0.317073, 0.358447, 0.417818, 0.509437, 0.658273", \
            "0.230272, 0.252386, 0.268961, 0.295404, 0.325163, 0.366544, 0.425925, 0.517539, 0.666375", \
            "0.237737, 0.259829, 0.276392, 0.302857, 0.33263, 0.37402, 0.433414, 0.525019, 0.673865", \
            "0.2513, 0.273359, 0.289903, 0.316345, 0.346128, 0.38755, 0.446964, 0.538581, 0.687433", \
            "0.263402, 0.285452, 0.301999, 0.328425, 0.358203, 0.399618, 0.45905, 0.550692, 0.699533", \
            "0.274428, 0.296468, 0.312987, 0.339406, 0.369192, 0.410609, 0.470026, 0.561685, 0.710541", \
            "0.284556, 0.306592, 0.323111, 0.349532, 0.379319, 0.420744, 0.480174, 0.571828, 0.72069", \
            "0.302754, 0.324822, 0.341339, 0.367762, 0.397556, 0.438995, 0.498436, 0.590093, 0.738964", \
            "0.318819, 0.340941, 0.357492, 0.383937, 0.41375, 0.455207, 0.514668, 0.606335, 0.755203", \
            "0.333272, 0.355477, 0.372063, 0.398552, 0.42839, 0.469865, 0.529346, 0.621028, 0.7699", \
            "0.346412, 0.368724, 0.385373, 0.411911, 0.441782, 0.483294, 0.542783, 0.634481, 0.783372", \
            "0.369624, 0.392253, 0.409041, 0.435718, 0.465677, 0.50725, 0.566802, 0.658526, 0.807411", \
            "0.389699, 0.412645, 0.429653, 0.456519, 0.486596, 0.528258, 0.587838, 0.679601, 0.828508", \
            "0.407338, 0.430731, 0.447943, 0.475036, 0.505259, 0.547011, 0.606652, 0.698461, 0.847367", \
            "0.423098, 0.446903, 0.464373, 0.49173, 0.52211, 0.563984, 0.623697, 0.71551, 0.864458" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0350108, 0.0505131, 0.062911, 0.0839924, 0.109709, 0.148553, 0.213865, 0.327525, 0.525576", \
            "0.0351414, 0.0505039, 0.0629053, 0.0840171, 0.109737, 0.148555, 0.213844, 0.327564, 0.525737", \
            "0.0350817, 0.0505535, 0.0629829, 0.0840622, 0.109719, 0.148519, 0.213839, 0.327554, 0.525734", \
            "0.0350434, 0.0505814, 0.0629731, 0.084055, 0.10973, 0.148551, 0.213897, 0.327539, 0.525543", \
            "0.0350846, 0.050548, 0.0629511, 0.084044, 0.109754, 0.148579, 0.213889, 0.327536, 0.525478", \
            "0.0351466, 0.0505367, 0.062931, 0.0840584, 0.109773, 0.148593, 0.213906, 0.327547, 0.525582", \
            "0.0351407, 0.0505541, 0.0629489, 0.0840685, 0.109773, 0.148579, 0.213865, 0.327556, 0.525673", \
            "0.0350748, 0.0505914, 0.062987, 0.0840671, 0.109774, 0.148585, 0.213877, 0.327565, 0.525767", \
            "0.035042, 0.0506235, 0.0630288, 0.0841039, 0.10977, 0.148591, 0.21386, 0.327555, 0.525649", \
            "0.0352045, 0.0505738, 0.0630109, 0.0841179, 0.109811, 0.148596, 0.213862, 0.327571, 0.525746", \
            "0.035265, 0.0506758, 0.0631375, 0.084188, 0.109817, 0.148584, 0.213855, 0.327563, 0.525614", \
            "0.0352453, 0.0508026, 0.0632032, 0.0842275, 0.109866, 0.148628, 0.213871, 0.327555, 0.525596", \
            "0.0352685, 0.0507489, 0.0632445, 0.0842984, 0.109932, 0.148674, 0.213894, 0.327583, 0.525598", \
            "0.0353905, 0.05078, 0.0632326, 0.0843198, 0.109978, 0.148717, 0.214038, 0.327606, 0.52573", \
            "0.0353244, 0.0509139, 0.0633384, 0.0843932, 0.110004, 0.148798, 0.214015, 0.327638, 0.525766", \
            "0.0355046, 0.0509577, 0.0633479, 0.0844266, 0.110059, 0.148761, 0.214029, 0.327669, 0.525747", \
            "0.0356818, 0.0510274, 0.0634366, 0.0845078, 0.110117, 0.148834, 0.214003, 0.327677, 0.525738", \
            "0.0359555, 0.0513911, 0.0637173, 0.084689, 0.110243, 0.148919, 0.214093, 0.327738, 0.525711", \
            "0.0365013, 0.0517154, 0.0640425, 0.0849498, 0.110426, 0.149012, 0.214145, 0.327699, 0.52576", \
            "0.0370306, 0.0522192, 0.0644457, 0.0852583, 0.110639, 0.149154, 0.214241, 0.327752, 0.52559", \
            "0.0376574, 0.0527037, 0.0648747, 0.0855953, 0.110902, 0.149326, 0.214347, 0.327807, 0.525547", \
            "0.0390178, 0.053987, 0.0659587, 0.0864169, 0.111551, 0.149792, 0.214603, 0.327937, 0.525832", \
            "0.0405773, 0.0553991, 0.0672579, 0.0874195, 0.112262, 0.150269, 0.214917, 0.328126, 0.525848", \
            "0.0420799, 0.0569397, 0.0685565, 0.0884919, 0.113119, 0.150845, 0.21527, 0.328327, 0.526058", \
            "0.0436511, 0.0584681, 0.0699991, 0.0896976, 0.114019, 0.151455, 0.215656, 0.328526, 0.526154" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.222149, 0.246207, 0.264303, 0.279619, 0.293213, 0.301963, 0.310294, 0.318358, 0.326239, 0.338869, 0.351007, 0.362715, 0.374075, 0.392512, 0.410438, 0.42801, 0.445338, 0.558209, 0.743872", \
            "0.22981, 0.253875, 0.271975, 0.287289, 0.300879, 0.309628, 0.317959, 0.326026, 0.333906, 0.346536, 0.358673, 0.370381, 0.381741, 0.400183, 0.418103, 0.435676, 0.452998, 0.565873, 0.751537", \
            "0.237679, 0.261775, 0.279834, 0.295161, 0.308758, 0.317504, 0.325837, 0.333903, 0.341782, 0.354414, 0.36655, 0.378258, 0.389618, 0.408062, 0.425975, 0.443554, 0.460873, 0.573746, 0.759417", \
            "0.245563, 0.269649, 0.287726, 0.303046, 0.316641, 0.325387, 0.333721, 0.341784, 0.349667, 0.362295, 0.374433, 0.386141, 0.397502, 0.41594, 0.433855, 0.45144, 0.468762, 0.581639, 0.767302", \
            "0.253291, 0.277371, 0.29545, 0.310769, 0.324361, 0.33311, 0.341441, 0.349506, 0.357386, 0.370016, 0.382155, 0.393863, 0.405223, 0.423661, 0.441579, 0.459161, 0.476482, 0.589361, 0.775029", \
            "0.260556, 0.28464, 0.302716, 0.318035, 0.331626, 0.340379, 0.348708, 0.356775, 0.364654, 0.377284, 0.389423, 0.401131, 0.41249, 0.430931, 0.448849, 0.466424, 0.483749, 0.59663, 0.782291", \
            "0.267398, 0.291489, 0.309558, 0.324883, 0.338471, 0.347221, 0.35555, 0.363618, 0.371495, 0.384126, 0.396265, 0.407972, 0.419334, 0.437773, 0.455692, 0.473267, 0.490598, 0.603467, 0.78913", \
            "0.273796, 0.297878, 0.315958, 0.331283, 0.344868, 0.353617, 0.361948, 0.370014, 0.377892, 0.390522, 0.402661, 0.414366, 0.425728, 0.44417, 0.46209, 0.479666, 0.496986, 0.609869, 0.795506", \
            "0.279792, 0.303877, 0.321955, 0.337272, 0.350861, 0.359611, 0.367941, 0.376005, 0.383885, 0.396514, 0.408653, 0.420361, 0.431722, 0.450163, 0.468079, 0.485657, 0.502975, 0.615865, 0.801536", \
            "0.290835, 0.314922, 0.333003, 0.348314, 0.361914, 0.370658, 0.378991, 0.387052, 0.394933, 0.407562, 0.419698, 0.431407, 0.442766, 0.461206, 0.479122, 0.496707, 0.514033, 0.626912, 0.812564", \
            "0.302175, 0.32495, 0.343036, 0.358346, 0.371935, 0.380685, 0.389014, 0.397076, 0.404957, 0.417585, 0.429722, 0.44143, 0.45279, 0.471231, 0.489153, 0.506731, 0.524052, 0.636934, 0.822647", \
            "0.316003, 0.334738, 0.352262, 0.367584, 0.381173, 0.389919, 0.398249, 0.406314, 0.41419, 0.426821, 0.438958, 0.450665, 0.462025, 0.480468, 0.498387, 0.515962, 0.533298, 0.646177, 0.831841", \
            "0.329095, 0.347841, 0.36194, 0.376181, 0.389772, 0.398518, 0.406847, 0.414911, 0.422787, 0.435417, 0.447553, 0.45926, 0.470619, 0.489063, 0.506978, 0.524557, 0.541888, 0.654776, 0.840462", \
            "0.353136, 0.371896, 0.385995, 0.398238, 0.409414, 0.416768, 0.423868, 0.430795, 0.437626, 0.451161, 0.463298, 0.475004, 0.486365, 0.504807, 0.52273, 0.540298, 0.557636, 0.670518, 0.856203", \
            "0.374835, 0.393582, 0.407714, 0.419945, 0.431117, 0.438475, 0.445577, 0.452505, 0.459343, 0.470464, 0.481346, 0.492013, 0.502513, 0.519816, 0.536889, 0.553826, 0.570676, 0.684752, 0.870434", \
            "0.413039, 0.431849, 0.44601, 0.458264, 0.469445, 0.476794, 0.483895, 0.490824, 0.497644, 0.50876, 0.519636, 0.530301, 0.54079, 0.558087, 0.575159, 0.592092, 0.608942, 0.720489, 0.90567", \
            "0.476021, 0.494998, 0.509214, 0.521502, 0.532693, 0.540053, 0.547151, 0.554089, 0.56092, 0.572036, 0.582911, 0.593577, 0.604067, 0.621359, 0.638423, 0.655351, 0.672202, 0.783687, 0.968893", \
            "0.528147, 0.547206, 0.561483, 0.573792, 0.584999, 0.592364, 0.599476, 0.606409, 0.613239, 0.624359, 0.635238, 0.645905, 0.656395, 0.67369, 0.690757, 0.707685, 0.724529, 0.836028, 1.0212", \
            "0.613707, 0.633033, 0.647386, 0.659752, 0.670988, 0.678369, 0.685482, 0.692426, 0.699261, 0.710377, 0.721253, 0.731922, 0.742411, 0.759697, 0.77675, 0.793677, 0.810515, 0.922007, 1.10717", \
            "0.684672, 0.704172, 0.718609, 0.731017, 0.742284, 0.74967, 0.75679, 0.763731, 0.770578, 0.7817, 0.792578, 0.803239, 0.813723, 0.831007, 0.848064, 0.864977, 0.881817, 0.993322, 1.17849" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.040347, 0.0575537, 0.0716735, 0.0841848, 0.0963869, 0.104665, 0.112882, 0.120887, 0.128806, 0.141777, 0.154754, 0.167721, 0.180848, 0.202896, 0.225275, 0.247742, 0.27039, 0.424863, 0.690466", \
            "0.0402701, 0.0574638, 0.0716282, 0.0841366, 0.0963902, 0.104728, 0.112878, 0.120868, 0.128814, 0.141784, 0.15475, 0.167742, 0.18082, 0.202906, 0.225295, 0.247762, 0.270391, 0.424793, 0.690542", \
            "0.0404182, 0.057576, 0.0716384, 0.0841214, 0.0963553, 0.104747, 0.112866, 0.120911, 0.128807, 0.141821, 0.154718, 0.16775, 0.180793, 0.202918, 0.225257, 0.247744, 0.270391, 0.424892, 0.690723", \
            "0.0404173, 0.0575943, 0.0716818, 0.0841722, 0.0963745, 0.104705, 0.112884, 0.120915, 0.128802, 0.1418, 0.154738, 0.167716, 0.180821, 0.202917, 0.225233, 0.247792, 0.270397, 0.424811, 0.690491", \
            "0.0403092, 0.0575647, 0.071669, 0.0841717, 0.0963861, 0.104676, 0.112876, 0.120877, 0.128814, 0.141772, 0.154759, 0.167725, 0.180823, 0.202966, 0.225239, 0.247838, 0.270381, 0.42485, 0.690496", \
            "0.0402625, 0.0575258, 0.0716243, 0.084149, 0.0963789, 0.104717, 0.112889, 0.120851, 0.128818, 0.141776, 0.154742, 0.167758, 0.180836, 0.20293, 0.225265, 0.247762, 0.270373, 0.424908, 0.690501", \
            "0.040261, 0.0575026, 0.0716095, 0.0841408, 0.0963823, 0.104722, 0.112894, 0.120876, 0.128812, 0.141788, 0.15474, 0.167768, 0.180803, 0.202907, 0.225258, 0.247782, 0.270396, 0.424808, 0.690577", \
            "0.0402703, 0.0574784, 0.071629, 0.0841435, 0.0963969, 0.104714, 0.11288, 0.120866, 0.128824, 0.141785, 0.154743, 0.167751, 0.180827, 0.202903, 0.225276, 0.247749, 0.270362, 0.424874, 0.690459", \
            "0.0402597, 0.0575513, 0.0716558, 0.0841636, 0.0963994, 0.104706, 0.11288, 0.120866, 0.128823, 0.141761, 0.154779, 0.167744, 0.180834, 0.202887, 0.225271, 0.247763, 0.270389, 0.425017, 0.690579", \
            "0.0404309, 0.057583, 0.0716684, 0.084153, 0.096385, 0.104746, 0.112889, 0.120925, 0.12882, 0.14182, 0.15475, 0.167728, 0.180824, 0.20291, 0.22524, 0.247789, 0.270371, 0.425038, 0.690467", \
            "0.0270056, 0.0575468, 0.0716604, 0.0841651, 0.0963892, 0.104696, 0.112884, 0.120882, 0.128828, 0.141767, 0.154768, 0.167741, 0.180825, 0.202908, 0.225288, 0.247784, 0.270357, 0.424929, 0.690511", \
            "0.0270274, 0.041231, 0.0716191, 0.0841315, 0.0963893, 0.104748, 0.112905, 0.120901, 0.128822, 0.141803, 0.154743, 0.167753, 0.180821, 0.202903, 0.225274, 0.247769, 0.270455, 0.424954, 0.690597", \
            "0.0270882, 0.0412916, 0.0537286, 0.0841247, 0.0963865, 0.104761, 0.112895, 0.120922, 0.128832, 0.141827, 0.154746, 0.167776, 0.180814, 0.202915, 0.225255, 0.247745, 0.270436, 0.424953, 0.690573", \
            "0.0272491, 0.0415235, 0.0538997, 0.0656301, 0.0773798, 0.0855596, 0.0936668, 0.101801, 0.109952, 0.141841, 0.154784, 0.167778, 0.180837, 0.202912, 0.22528, 0.247773, 0.270406, 0.425071, 0.690529", \
            "0.0274852, 0.0416309, 0.0539389, 0.0657161, 0.0774597, 0.0856287, 0.0937154, 0.101903, 0.110013, 0.123405, 0.13691, 0.15044, 0.164171, 0.187148, 0.210587, 0.234042, 0.257488, 0.42502, 0.690589", \
            "0.0277787, 0.041917, 0.0542172, 0.0658767, 0.0776225, 0.0857751, 0.0938693, 0.101961, 0.110068, 0.123461, 0.136963, 0.150462, 0.164182, 0.187243, 0.210554, 0.234036, 0.257526, 0.416278, 0.684494", \
            "0.0283729, 0.0423192, 0.0546729, 0.0663163, 0.0778963, 0.0860619, 0.0942008, 0.102277, 0.110308, 0.123672, 0.137118, 0.150639, 0.164305, 0.18732, 0.210618, 0.23399, 0.257577, 0.416115, 0.684412", \
            "0.0288314, 0.0429171, 0.0550918, 0.0666692, 0.0782922, 0.0863836, 0.0943866, 0.10248, 0.110553, 0.123881, 0.137296, 0.15079, 0.164398, 0.187451, 0.210706, 0.234068, 0.257602, 0.416127, 0.684233", \
            "0.0298507, 0.0437412, 0.0558359, 0.0673191, 0.0787235, 0.0868509, 0.0949019, 0.102914, 0.110886, 0.124177, 0.137558, 0.151051, 0.164602, 0.187634, 0.210811, 0.234181, 0.257662, 0.416176, 0.684357", \
            "0.0303862, 0.0443684, 0.0563757, 0.0678502, 0.079259, 0.0872428, 0.0952442, 0.103221, 0.111212, 0.124418, 0.137786, 0.151176, 0.1648, 0.187739, 0.210878, 0.234266, 0.25769, 0.416228, 0.684379" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.031565, 0.0315354, 0.0316513, 0.0317771, 0.0319081, 0.0320984, 0.0320416, 0.0322346", \
            "0.0313173, 0.0312921, 0.0313958, 0.0315125, 0.0316561, 0.0318077, 0.0319229, 0.0320213", \
            "0.0313476, 0.0313041, 0.0313946, 0.0315239, 0.0316516, 0.0318104, 0.0319021, 0.0319778", \
            "0.0314516, 0.0314186, 0.0315171, 0.0316547, 0.0318122, 0.0319224, 0.0320562, 0.0321205", \
            "0.0315973, 0.0315697, 0.0316827, 0.0318006, 0.0319467, 0.0320673, 0.0321786, 0.0323578", \
            "0.0319723, 0.0319249, 0.0320322, 0.0321594, 0.0324029, 0.03241, 0.0325028, 0.0327054", \
            "0.0324002, 0.0323502, 0.0324634, 0.032579, 0.03271, 0.0328537, 0.0329592, 0.0330061", \
            "0.0333363, 0.0332895, 0.0333872, 0.0335071, 0.0336427, 0.033783, 0.0338927, 0.0339869", \
            "0.0343271, 0.0342763, 0.0343711, 0.0344886, 0.0346219, 0.0347537, 0.0348694, 0.0349665", \
            "0.0363894, 0.0363568, 0.0364544, 0.036567, 0.0366939, 0.0368223, 0.0369387, 0.0370371", \
            "0.0385491, 0.0385101, 0.038602, 0.0387137, 0.0388392, 0.0389689, 0.0390855, 0.0391829", \
            "0.0429889, 0.0429394, 0.0430247, 0.0431302, 0.0432508, 0.0433803, 0.0434944, 0.0435941", \
            "0.0475183, 0.0474602, 0.0475315, 0.0476307, 0.0477493, 0.0478734, 0.0479932, 0.0480901" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0335024, 0.0331406, 0.0330364, 0.0330564, 0.0331514, 0.0332525, 0.0333191, 0.0333855, 0.0334598", \
            "0.0333242, 0.0329553, 0.0328715, 0.0328842, 0.0329955, 0.0330791, 0.0331648, 0.0332706, 0.0332936", \
            "0.0332206, 0.0328501, 0.0327477, 0.0327794, 0.0328728, 0.0329723, 0.0330605, 0.033139, 0.0331762", \
            "0.0331656, 0.0327998, 0.0326891, 0.0327181, 0.0327955, 0.0329109, 0.0329943, 0.0330704, 0.0331501", \
            "0.0331588, 0.0327846, 0.0326927, 0.0327081, 0.0328199, 0.0329268, 0.0329587, 0.033081, 0.0331222", \
            "0.0331734, 0.0327982, 0.0326848, 0.0326962, 0.0328195, 0.0329165, 0.0329728, 0.0331112, 0.0330737", \
            "0.0332027, 0.0328348, 0.0327203, 0.0327404, 0.0328309, 0.0329338, 0.0330229, 0.0331157, 0.0331832", \
            "0.0332565, 0.0328781, 0.0327469, 0.0327825, 0.0328681, 0.0329818, 0.0330768, 0.0331211, 0.0331711", \
            "0.0333068, 0.0329363, 0.032819, 0.0328344, 0.032938, 0.0330383, 0.0331409, 0.033239, 0.0333157", \
            "0.0334436, 0.0330666, 0.0329555, 0.0329548, 0.0330468, 0.0331489, 0.0332369, 0.0333266, 0.0333922", \
            "0.0336138, 0.0332238, 0.0331115, 0.0331134, 0.0332016, 0.0333084, 0.0334203, 0.0334743, 0.0335436", \
            "0.0337887, 0.0334039, 0.0332768, 0.0332763, 0.0333549, 0.0334661, 0.0335714, 0.0336329, 0.0337111", \
            "0.0339856, 0.0335802, 0.0334605, 0.0334565, 0.0335287, 0.0336407, 0.0337428, 0.033829, 0.0339012", \
            "0.0344019, 0.0339975, 0.033866, 0.0338516, 0.0339273, 0.0340347, 0.0341416, 0.0342288, 0.0342958", \
            "0.0348473, 0.0344369, 0.0342949, 0.0342791, 0.0343529, 0.0344591, 0.0345688, 0.0346554, 0.0347247", \
            "0.0353201, 0.0349026, 0.0347541, 0.0347271, 0.0347982, 0.0349032, 0.0350138, 0.0351055, 0.0351759", \
            "0.0358148, 0.0353872, 0.0352325, 0.0351955, 0.035263, 0.0353696, 0.0354779, 0.0355731, 0.0356438", \
            "0.0368507, 0.0364009, 0.0362308, 0.0361808, 0.0362388, 0.036343, 0.0364546, 0.0365523, 0.0366289", \
            "0.0379364, 0.0374589, 0.0372762, 0.0372149, 0.0372629, 0.0373579, 0.0374678, 0.0375655, 0.0376444", \
            "0.0390507, 0.0385537, 0.0383636, 0.0382813, 0.0383143, 0.0384045, 0.0385142, 0.0386157, 0.038696", \
            "0.0401996, 0.0396823, 0.0394699, 0.0393692, 0.0393982, 0.0394847, 0.039594, 0.0396963, 0.0397803", \
            "0.0425543, 0.0419895, 0.0417452, 0.0416166, 0.0416247, 0.0416995, 0.0418005, 0.0419048, 0.0419883", \
            "0.0449618, 0.04435, 0.044084, 0.0439272, 0.0439088, 0.0439651, 0.0440621, 0.0441638, 0.0442445", \
            "0.0474123, 0.0467502, 0.046457, 0.0462708, 0.0462314, 0.0462725, 0.0463568, 0.0464539, 0.046544", \
            "0.0498778, 0.0491841, 0.0488646, 0.0486395, 0.0485858, 0.0486101, 0.0486901, 0.0487893, 0.0488688" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.0273, 0.0312, 0.0351, 0.039, 0.04545, 0.0519, 0.05835, 0.0648, 0.0756, 0.0864, 0.0972, 0.108, 0.18, 0.3");
          values ( "0.0411659, 0.0406048, 0.0403873, 0.0403207, 0.0403026, 0.0403145, 0.0403234, 0.040342, 0.0403654, 0.0403974, 0.0404274, 0.04046, 0.0404853, 0.040538, 0.040565, 0.0406256, 0.0406464, 0.0407824, 0.0409031", \
            "0.0410195, 0.0404432, 0.0402481, 0.0401777, 0.0401542, 0.0401662, 0.0401727, 0.0401848, 0.0402138, 0.0402388, 0.0402701, 0.0402807, 0.0403058, 0.0403704, 0.0403989, 0.0404644, 0.0404719, 0.0406477, 0.0406773", \
            "0.0409274, 0.040362, 0.0401609, 0.0400934, 0.0400693, 0.0400795, 0.0400899, 0.040111, 0.0401309, 0.0401613, 0.0401923, 0.040227, 0.0402578, 0.0402737, 0.0403248, 0.0403821, 0.0404134, 0.0405777, 0.0407877", \
            "0.0408747, 0.0403049, 0.040104, 0.0400357, 0.0400166, 0.0400155, 0.0400281, 0.0400453, 0.0400606, 0.0400901, 0.0401232, 0.0401558, 0.0401875, 0.0402207, 0.0402738, 0.0403084, 0.0403365, 0.0404733, 0.0405767", \
            "0.040843, 0.0402691, 0.0400658, 0.0400091, 0.0399953, 0.0399898, 0.0399895, 0.0400203, 0.0400406, 0.0400575, 0.0400759, 0.0401463, 0.0401458, 0.0401928, 0.040226, 0.0402654, 0.0403111, 0.040452, 0.0405249", \
            "0.0408301, 0.0402719, 0.0400607, 0.0399933, 0.0399681, 0.0399825, 0.0399935, 0.0399986, 0.0400257, 0.0400623, 0.0401008, 0.0401299, 0.040155, 0.0401988, 0.0402362, 0.0402774, 0.0403106, 0.0404889, 0.0405404", \
            "0.040858, 0.0402782, 0.0400801, 0.0400118, 0.039991, 0.0400001, 0.0400066, 0.0400242, 0.0400413, 0.0400716, 0.0401005, 0.0401358, 0.0401728, 0.0401971, 0.0402451, 0.040297, 0.0403059, 0.0405, 0.0406038", \
            "0.040881, 0.0403099, 0.0401039, 0.040042, 0.0400273, 0.0400245, 0.0400401, 0.0400605, 0.040077, 0.0401016, 0.0401426, 0.0401724, 0.0401962, 0.0402417, 0.0402942, 0.0403033, 0.0403542, 0.0405067, 0.0406127", \
            "0.0409123, 0.0403429, 0.040141, 0.040071, 0.0400619, 0.0400636, 0.0400754, 0.0400921, 0.0401065, 0.0401414, 0.0401636, 0.040207, 0.0402362, 0.0402748, 0.0403121, 0.0403533, 0.0403765, 0.0405355, 0.040636", \
            "0.0410043, 0.0404291, 0.0402293, 0.0401514, 0.0401569, 0.0401531, 0.0401637, 0.0401784, 0.0401967, 0.0402179, 0.0402573, 0.0402852, 0.0403085, 0.0403582, 0.0403935, 0.0404385, 0.0404501, 0.0406121, 0.0407174", \
            "0.0371946, 0.0405276, 0.040316, 0.0402385, 0.0402328, 0.0402395, 0.0402442, 0.0402591, 0.0402752, 0.0403277, 0.0403476, 0.0403804, 0.0403985, 0.0404614, 0.0405024, 0.0405251, 0.0405627, 0.0407178, 0.0407525", \
            "0.037286, 0.0371573, 0.0404279, 0.0403508, 0.0403505, 0.0403393, 0.0403442, 0.0403664, 0.0403758, 0.0404108, 0.0404378, 0.040463, 0.0404939, 0.0405359, 0.0405973, 0.0406219, 0.0406464, 0.0407945, 0.0409363", \
            "0.0373758, 0.0372523, 0.0372785, 0.0404736, 0.0404789, 0.0404685, 0.0404816, 0.0404991, 0.0405112, 0.0405494, 0.0405757, 0.0406069, 0.0406339, 0.0406755, 0.0407223, 0.0407594, 0.040796, 0.0409271, 0.0410797", \
            "0.0376526, 0.0375128, 0.0374988, 0.0375418, 0.0375775, 0.0376044, 0.0376462, 0.0376634, 0.0377001, 0.0408622, 0.040882, 0.0409169, 0.0409404, 0.0409993, 0.0410324, 0.041042, 0.0411575, 0.0411112, 0.0412961", \
            "0.0379583, 0.0378076, 0.0377784, 0.0378179, 0.0378701, 0.0378657, 0.0379156, 0.0379184, 0.0379543, 0.038037, 0.0380462, 0.0380784, 0.0381241, 0.0381698, 0.0381966, 0.0382861, 0.038313, 0.041534, 0.0417843", \
            "0.0428473, 0.0426891, 0.0426635, 0.0426751, 0.0427085, 0.0427321, 0.042759, 0.042785, 0.0428087, 0.0428513, 0.042887, 0.0429249, 0.042964, 0.0430105, 0.0430533, 0.0430941, 0.0431259, 0.04328, 0.0434074", \
            "0.0451811, 0.0450044, 0.0449615, 0.0449607, 0.0449782, 0.0449998, 0.0450214, 0.0450434, 0.0450623, 0.0450979, 0.0451322, 0.0451635, 0.0451949, 0.045246, 0.0452866, 0.0453226, 0.0453554, 0.0455104, 0.0456435", \
            "0.0476222, 0.0474166, 0.0473576, 0.0473479, 0.0473622, 0.0473738, 0.0473908, 0.0474059, 0.0474283, 0.0474594, 0.04749, 0.0475189, 0.0475469, 0.0475951, 0.0476311, 0.0476687, 0.0477016, 0.0478607, 0.0479934", \
            "0.0525802, 0.0523332, 0.0522465, 0.0522198, 0.0522132, 0.0522195, 0.0522295, 0.0522422, 0.0522548, 0.0522781, 0.0523031, 0.05233, 0.0523526, 0.0523951, 0.0524313, 0.0524632, 0.0524954, 0.0526551, 0.0527976", \
            "0.0575172, 0.0572324, 0.0571284, 0.0570813, 0.0570719, 0.0570699, 0.0570777, 0.0570847, 0.057094, 0.0571128, 0.0571356, 0.0571565, 0.0571779, 0.0572146, 0.0572528, 0.0572804, 0.0573113, 0.0574686, 0.0576207" );
        }
      }
    }
  }
}
