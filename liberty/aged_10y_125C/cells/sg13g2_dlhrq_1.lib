library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_dlhrq_1 --corner aged_10y_125C at commit 5c78e14, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
    cell_leakage_power : 8030.85;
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
      value : 9127.4;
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
      value : 7198.92;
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
      capacitance : 0.00277517;
      rise_capacitance : 0.00277341;
      fall_capacitance : 0.00277694;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!GATE&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00159652, 0.00153036, 0.00171367, 0.00225884, 0.00355625, 0.0064137, 0.0124504" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00489762, 0.00481979, 0.00499528, 0.00551784, 0.00678842, 0.00962266, 0.0156476" );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00319951;
      rise_capacitance : 0.00319678;
      fall_capacitance : 0.00320223;
      clock : true;
      max_transition : 2.5074;
      internal_power () {
        when : "RESET_B&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00521205, 0.00504085, 0.00524332, 0.00589289, 0.00751078, 0.0111324, 0.0188365" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00956344, 0.00942406, 0.00966533, 0.0103331, 0.0119527, 0.0155564, 0.0232379" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00304391;
      rise_capacitance : 0.00268533;
      fall_capacitance : 0.00340248;
      max_transition : 2.5074;
      internal_power () {
        when : "!GATE&!D&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "-0.0020509, -0.00204679, -0.00204687, -0.00204727, -0.00204732, -0.00204731, -0.00204716" );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( "0.00214721, 0.00207844, 0.00206805, 0.00206031, 0.00205371, 0.00204684, 0.00203725" );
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.173593, 0.217483, 0.25347, 0.302063, 0.381692, 0.514548, 0.735752, 1.10429", \
            "0.188484, 0.232371, 0.268367, 0.316958, 0.39659, 0.529441, 0.750646, 1.11919", \
            "0.201387, 0.245274, 0.281263, 0.329852, 0.409482, 0.542335, 0.763541, 1.13209", \
            "0.221171, 0.265056, 0.301039, 0.349626, 0.429251, 0.562108, 0.783317, 1.15186", \
            "0.249302, 0.293177, 0.329161, 0.377742, 0.457353, 0.590215, 0.811431, 1.17999", \
            "0.283881, 0.327801, 0.363786, 0.412369, 0.491986, 0.624855, 0.846076, 1.21463", \
            "0.307094, 0.351072, 0.387064, 0.435651, 0.515272, 0.648145, 0.869371, 1.23793", \
            "0.324151, 0.368208, 0.4042, 0.452793, 0.532414, 0.665297, 0.886526, 1.25509", \
            "0.347518, 0.391738, 0.42776, 0.476367, 0.556003, 0.688891, 0.910127, 1.2787", \
            "0.362332, 0.4067, 0.44275, 0.491371, 0.57101, 0.703903, 0.925144, 1.29371" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0238613, 0.0694714, 0.117348, 0.185973, 0.300949, 0.493893, 0.815848, 1.35251", \
            "0.0239533, 0.0695187, 0.11739, 0.185999, 0.300937, 0.493903, 0.815847, 1.35251", \
            "0.024072, 0.0695907, 0.117443, 0.186025, 0.300936, 0.493905, 0.815848, 1.35251", \
            "0.0242373, 0.0697163, 0.117538, 0.186083, 0.300939, 0.493907, 0.815849, 1.35251", \
            "0.0245239, 0.0699278, 0.117711, 0.186218, 0.300962, 0.493906, 0.815849, 1.35251", \
            "0.0245052, 0.0699609, 0.117708, 0.18621, 0.300956, 0.493907, 0.815851, 1.35251", \
            "0.0246416, 0.0700244, 0.11773, 0.186214, 0.300961, 0.493898, 0.815848, 1.35251", \
            "0.0248965, 0.0701136, 0.117778, 0.186225, 0.300975, 0.4939, 0.815848, 1.35251", \
            "0.0252699, 0.0702811, 0.11787, 0.186251, 0.300987, 0.493913, 0.815851, 1.35252", \
            "0.0255051, 0.070395, 0.117912, 0.186305, 0.301033, 0.493916, 0.815844, 1.35252" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.173578, 0.209177, 0.238024, 0.276999, 0.340939, 0.447401, 0.624692, 0.920084", \
            "0.189345, 0.22491, 0.253767, 0.292738, 0.356675, 0.46314, 0.64043, 0.935823", \
            "0.202867, 0.238451, 0.267298, 0.306274, 0.370208, 0.476673, 0.653964, 0.949357", \
            "0.222479, 0.258061, 0.286907, 0.325882, 0.389813, 0.496279, 0.67357, 0.968963", \
            "0.249265, 0.284844, 0.313703, 0.352667, 0.416602, 0.523065, 0.700356, 0.995752", \
            "0.279353, 0.314921, 0.34378, 0.382742, 0.446676, 0.553137, 0.730432, 1.02583", \
            "0.31144, 0.347029, 0.375876, 0.414848, 0.478778, 0.585244, 0.762537, 1.05794", \
            "0.337951, 0.373558, 0.402404, 0.441383, 0.505318, 0.611783, 0.78908, 1.08448" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0196177, 0.0537417, 0.0898243, 0.14151, 0.228184, 0.374296, 0.618009, 1.02425", \
            "0.0193691, 0.0537642, 0.0898081, 0.141522, 0.228196, 0.374294, 0.618011, 1.02425", \
            "0.0194154, 0.0537318, 0.0897913, 0.141501, 0.228195, 0.374298, 0.618011, 1.02425", \
            "0.0193151, 0.0536854, 0.0897538, 0.14148, 0.228197, 0.374299, 0.618011, 1.02424", \
            "0.0193415, 0.0535673, 0.0896564, 0.141419, 0.228184, 0.374299, 0.618008, 1.02424", \
            "0.0191884, 0.0535897, 0.0896616, 0.141447, 0.228199, 0.374302, 0.618013, 1.02424", \
            "0.0192362, 0.0536207, 0.0897062, 0.141452, 0.228202, 0.374302, 0.618015, 1.02425", \
            "0.0194179, 0.0536493, 0.089738, 0.14147, 0.228201, 0.374306, 0.61802, 1.02426" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0652353, 0.0852972, 0.101716, 0.132149, 0.152617, 0.162669, 0.17262, 0.205015, 0.236983, 0.343262, 0.520382, 0.815661", \
            "0.0809482, 0.100939, 0.117365, 0.147854, 0.16834, 0.178399, 0.188357, 0.220764, 0.252752, 0.359055, 0.536198, 0.831491", \
            "0.0964671, 0.11639, 0.132824, 0.163338, 0.183826, 0.193884, 0.203842, 0.236261, 0.268263, 0.374595, 0.551757, 0.847067", \
            "0.109738, 0.130309, 0.146825, 0.177345, 0.197806, 0.207854, 0.217803, 0.250206, 0.28221, 0.388557, 0.565737, 0.861057", \
            "0.120872, 0.142325, 0.159197, 0.189791, 0.210209, 0.220237, 0.23017, 0.262546, 0.294548, 0.400892, 0.578076, 0.873402", \
            "0.130685, 0.152893, 0.170086, 0.201002, 0.221388, 0.231394, 0.24131, 0.273645, 0.305638, 0.411965, 0.589144, 0.884473", \
            "0.13942, 0.162418, 0.179909, 0.211091, 0.231554, 0.241545, 0.25144, 0.283734, 0.315707, 0.422011, 0.599181, 0.894505", \
            "0.147389, 0.171137, 0.18892, 0.22031, 0.240812, 0.250833, 0.26075, 0.29301, 0.324965, 0.43124, 0.608399, 0.903719", \
            "0.154731, 0.179206, 0.197282, 0.228878, 0.249386, 0.259403, 0.269318, 0.301628, 0.333571, 0.439811, 0.616956, 0.912271", \
            "0.167339, 0.193251, 0.211909, 0.243911, 0.264427, 0.274428, 0.284324, 0.316618, 0.348631, 0.454825, 0.631912, 0.927173", \
            "0.178711, 0.205753, 0.224968, 0.257367, 0.277882, 0.287866, 0.297744, 0.329987, 0.36198, 0.468226, 0.645252, 0.940457", \
            "0.189016, 0.217081, 0.236834, 0.269612, 0.290122, 0.300087, 0.309944, 0.342149, 0.374116, 0.480365, 0.65736, 0.952507", \
            "0.198489, 0.227465, 0.247749, 0.280887, 0.301388, 0.311334, 0.321173, 0.353335, 0.385281, 0.491446, 0.668483, 0.963572", \
            "0.215409, 0.246072, 0.26734, 0.301147, 0.321615, 0.331526, 0.341333, 0.37341, 0.405325, 0.51133, 0.688405, 0.983388", \
            "0.230368, 0.262505, 0.284677, 0.319075, 0.339509, 0.349384, 0.359156, 0.391169, 0.423052, 0.528913, 0.705856, 1.00087", \
            "0.243878, 0.277295, 0.300317, 0.335235, 0.355624, 0.365466, 0.375212, 0.407158, 0.439018, 0.54474, 0.721563, 1.01658", \
            "0.256223, 0.290824, 0.314612, 0.349978, 0.37033, 0.380144, 0.389864, 0.421755, 0.453589, 0.559182, 0.735886, 1.03144", \
            "0.278324, 0.314931, 0.340101, 0.376222, 0.396482, 0.40624, 0.415911, 0.447705, 0.479508, 0.586964, 0.764969, 1.06046", \
            "0.297745, 0.336117, 0.362479, 0.399165, 0.419335, 0.429046, 0.438678, 0.471181, 0.504663, 0.613057, 0.791597, 1.0872", \
            "0.315218, 0.355117, 0.382477, 0.419613, 0.43971, 0.44938, 0.459284, 0.494042, 0.527932, 0.637032, 0.816287, 1.11222", \
            "0.331117, 0.372384, 0.400652, 0.43812, 0.458138, 0.468727, 0.479813, 0.51516, 0.549471, 0.65931, 0.839389, 1.13587" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0181201, 0.0371944, 0.0557387, 0.0931654, 0.118847, 0.131613, 0.144448, 0.186947, 0.229633, 0.373746, 0.616646, 1.02273", \
            "0.0182923, 0.0372384, 0.055887, 0.0931923, 0.118804, 0.131608, 0.144397, 0.186895, 0.229584, 0.373726, 0.616647, 1.02273", \
            "0.0186584, 0.0375992, 0.0559489, 0.0931627, 0.118772, 0.13152, 0.14434, 0.186817, 0.229499, 0.373684, 0.616636, 1.02273", \
            "0.0203671, 0.0386836, 0.056605, 0.0933054, 0.118764, 0.131513, 0.144294, 0.186732, 0.229408, 0.373637, 0.616633, 1.02272", \
            "0.0222913, 0.0403168, 0.057835, 0.0937764, 0.118957, 0.131599, 0.144327, 0.186664, 0.229315, 0.373593, 0.616625, 1.02272", \
            "0.0238808, 0.0420395, 0.0592152, 0.0945415, 0.119459, 0.132009, 0.144599, 0.186689, 0.229247, 0.373564, 0.616623, 1.02273", \
            "0.0253557, 0.0435078, 0.0605304, 0.0953447, 0.120003, 0.132452, 0.145013, 0.186929, 0.229332, 0.373521, 0.616614, 1.02272", \
            "0.0266615, 0.0449145, 0.0617865, 0.0961759, 0.120553, 0.132944, 0.145401, 0.187154, 0.229474, 0.373506, 0.616613, 1.02272", \
            "0.0278777, 0.0463183, 0.0629763, 0.0969097, 0.121118, 0.133408, 0.145782, 0.18737, 0.229605, 0.37357, 0.616609, 1.02273", \
            "0.030123, 0.0491112, 0.0653598, 0.0982391, 0.122052, 0.13421, 0.146499, 0.187739, 0.229785, 0.373652, 0.616561, 1.02267", \
            "0.0344581, 0.051772, 0.0675582, 0.099564, 0.122936, 0.134903, 0.14701, 0.188034, 0.229915, 0.373707, 0.61663, 1.02263", \
            "0.0366842, 0.0541712, 0.0697744, 0.100806, 0.123755, 0.135533, 0.147543, 0.188216, 0.230023, 0.373736, 0.616678, 1.02258", \
            "0.0387617, 0.0565201, 0.0718507, 0.102016, 0.12453, 0.136153, 0.148025, 0.188378, 0.230014, 0.373759, 0.616711, 1.02262", \
            "0.0426247, 0.0609169, 0.0757187, 0.104273, 0.125998, 0.137313, 0.148875, 0.188637, 0.229999, 0.373756, 0.616734, 1.02269", \
            "0.0461429, 0.0648348, 0.0792464, 0.106358, 0.127329, 0.138333, 0.149681, 0.188852, 0.229946, 0.37364, 0.616737, 1.02271", \
            "0.0494108, 0.0685693, 0.0825745, 0.108248, 0.128558, 0.139303, 0.150393, 0.189058, 0.229908, 0.373497, 0.616714, 1.02272", \
            "0.0524369, 0.0720142, 0.0856087, 0.110039, 0.129668, 0.140168, 0.15103, 0.189238, 0.229842, 0.373357, 0.616655, 1.02648", \
            "0.0579805, 0.0782776, 0.0910412, 0.113221, 0.13168, 0.141677, 0.152172, 0.189484, 0.229714, 0.382162, 0.623321, 1.02755", \
            "0.0630636, 0.0839187, 0.0958877, 0.116033, 0.133443, 0.14303, 0.153109, 0.203642, 0.24375, 0.384943, 0.625351, 1.02898", \
            "0.0677445, 0.0890193, 0.100251, 0.118529, 0.134956, 0.144171, 0.169876, 0.207777, 0.247447, 0.388028, 0.627845, 1.03061", \
            "0.0721287, 0.0937515, 0.104139, 0.120734, 0.136309, 0.163801, 0.174605, 0.211957, 0.251193, 0.39128, 0.630698, 1.03267" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0155336, 0.0157567, 0.0158881, 0.0159889, 0.0160827, 0.0161335, 0.0161691, 0.0161712", \
            "0.0153304, 0.0155546, 0.015686, 0.0157865, 0.0158811, 0.0159331, 0.015968, 0.0159723", \
            "0.0153397, 0.0155646, 0.0156961, 0.0157969, 0.0158915, 0.0159427, 0.0159794, 0.0159836", \
            "0.0154774, 0.0157015, 0.0158331, 0.0159341, 0.0160293, 0.0160816, 0.0161182, 0.0161259", \
            "0.0159869, 0.016202, 0.0163338, 0.0164354, 0.0165317, 0.0165843, 0.0166231, 0.0166357", \
            "0.0171657, 0.017383, 0.0175141, 0.0176159, 0.0177124, 0.0177659, 0.0178073, 0.0178268", \
            "0.0199143, 0.0201246, 0.020253, 0.0203547, 0.0204524, 0.0205076, 0.0205512, 0.0205811", \
            "0.0259295, 0.0261187, 0.0262432, 0.026345, 0.0264444, 0.0265018, 0.0265494, 0.0265907" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0194862, 0.0198396, 0.0199605, 0.0200351, 0.0200951, 0.0201391, 0.0201764, 0.0202088", \
            "0.0193114, 0.0196628, 0.019784, 0.0198585, 0.0199199, 0.0199635, 0.0200009, 0.0200333", \
            "0.0193119, 0.0196593, 0.01978, 0.0198553, 0.0199161, 0.0199601, 0.0199975, 0.0200302", \
            "0.019435, 0.0197849, 0.019907, 0.0199826, 0.0200442, 0.0200887, 0.0201261, 0.0201588", \
            "0.0199134, 0.020263, 0.0203855, 0.0204626, 0.0205261, 0.0205704, 0.020608, 0.0206406", \
            "0.0210763, 0.0214197, 0.021542, 0.0216198, 0.0216837, 0.0217281, 0.0217654, 0.0217978", \
            "0.023803, 0.0241361, 0.0242589, 0.024338, 0.0244035, 0.0244479, 0.024485, 0.0245169", \
            "0.029805, 0.0301078, 0.0302313, 0.0303134, 0.0303818, 0.0304268, 0.0304632, 0.0304943" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0176849, 0.0179106, 0.0180426, 0.0181422, 0.0182339, 0.0182821, 0.0183138, 0.0183119", \
            "0.0173702, 0.017596, 0.0177281, 0.0178277, 0.0179195, 0.0179688, 0.0179999, 0.017999", \
            "0.0173132, 0.0175367, 0.0176686, 0.0177687, 0.0178605, 0.0179099, 0.0179427, 0.017943", \
            "0.017451, 0.0176721, 0.0178035, 0.0179035, 0.0179963, 0.0180464, 0.0180805, 0.0180831", \
            "0.018075, 0.0182904, 0.0184209, 0.0185214, 0.0186156, 0.0186677, 0.0187041, 0.0187129", \
            "0.0196785, 0.0198837, 0.0200117, 0.0201135, 0.0202106, 0.0202647, 0.0203049, 0.0203218", \
            "0.0215138, 0.0217061, 0.021832, 0.0219348, 0.0220351, 0.0220918, 0.0221352, 0.0221579", \
            "0.0234533, 0.0236316, 0.0237557, 0.0238594, 0.0239624, 0.0240199, 0.024066, 0.0240946", \
            "0.0274718, 0.0276318, 0.0277525, 0.0278574, 0.0279643, 0.0280255, 0.0280752, 0.0281119", \
            "0.0315863, 0.0317269, 0.0318447, 0.0319503, 0.0320611, 0.0321245, 0.032176, 0.0322186" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.0183054, 0.0186533, 0.0187718, 0.0188442, 0.0188998, 0.0189422, 0.0189764, 0.0190035", \
            "0.0180796, 0.0184291, 0.0185478, 0.0186203, 0.0186762, 0.0187188, 0.0187531, 0.0187802", \
            "0.0181094, 0.0184562, 0.0185747, 0.0186478, 0.0187034, 0.0187464, 0.0187807, 0.018808", \
            "0.0183386, 0.0186843, 0.0188026, 0.0188756, 0.0189322, 0.0189746, 0.0190089, 0.0190362", \
            "0.0190245, 0.0193739, 0.0194926, 0.0195654, 0.0196221, 0.0196645, 0.0196986, 0.0197257", \
            "0.0206416, 0.0209851, 0.0211031, 0.0211752, 0.0212313, 0.0212728, 0.0213063, 0.0213331", \
            "0.0242212, 0.0245668, 0.0246838, 0.0247545, 0.0248091, 0.024849, 0.0248812, 0.0249067", \
            "0.0317501, 0.0320893, 0.0322046, 0.0322734, 0.0323263, 0.0323634, 0.032393, 0.0324165" );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.0351, 0.039, 0.0519, 0.0648, 0.108, 0.18, 0.3");
          values ( "0.00979853, 0.0176308, 0.0177509, 0.0178505, 0.0178835, 0.0178952, 0.0179052, 0.0179279, 0.0179427, 0.017976, 0.0180038, 0.0180272", \
            "0.00962018, 0.0173391, 0.0174607, 0.0175785, 0.0176216, 0.0176377, 0.0176512, 0.0176847, 0.017707, 0.0177485, 0.0177816, 0.0178084", \
            "0.00961875, 0.0171781, 0.0172917, 0.0174196, 0.0174707, 0.0174906, 0.0175076, 0.0175514, 0.0175818, 0.0176325, 0.0176718, 0.0177029", \
            "0.00970827, 0.0171137, 0.0172159, 0.0173433, 0.0173988, 0.0174212, 0.0174405, 0.017491, 0.0175285, 0.0175852, 0.0176294, 0.0176638", \
            "0.00985475, 0.0171091, 0.0171991, 0.0173228, 0.0173805, 0.0174043, 0.0174252, 0.0174813, 0.0175241, 0.0175854, 0.0176333, 0.0176707", \
            "0.0100158, 0.0171531, 0.0172306, 0.0173488, 0.0174077, 0.0174323, 0.0174546, 0.017515, 0.0175625, 0.0176272, 0.0176782, 0.0177181", \
            "0.010194, 0.0172358, 0.0173016, 0.0174144, 0.0174737, 0.0174989, 0.0175221, 0.0175862, 0.017638, 0.0177051, 0.0177587, 0.0178007", \
            "0.0103871, 0.0173466, 0.0174027, 0.0175089, 0.017568, 0.0175938, 0.0176175, 0.0176851, 0.0177405, 0.0178093, 0.017865, 0.0179089", \
            "0.0105939, 0.0174779, 0.0175239, 0.0176237, 0.0176823, 0.0177085, 0.0177328, 0.0178031, 0.017862, 0.0179319, 0.0179892, 0.0180348", \
            "0.0110354, 0.0177874, 0.0178105, 0.017891, 0.0179436, 0.0179677, 0.0179905, 0.0180576, 0.0181151, 0.0181863, 0.0182469, 0.0182964", \
            "0.0182991, 0.018133, 0.0181346, 0.0181955, 0.0182417, 0.0182636, 0.0182846, 0.0183479, 0.018403, 0.0184742, 0.0185371, 0.01859", \
            "0.0187183, 0.0185, 0.018481, 0.018523, 0.0185623, 0.0185818, 0.0186009, 0.0186597, 0.0187123, 0.0187824, 0.0188467, 0.0189026", \
            "0.0191482, 0.0188802, 0.0188414, 0.0188647, 0.0188971, 0.0189142, 0.0189313, 0.0189854, 0.0190348, 0.0191031, 0.0191683, 0.0192266", \
            "0.0200227, 0.0196617, 0.0195854, 0.019572, 0.0195909, 0.0196029, 0.0196157, 0.0196595, 0.0197025, 0.0197651, 0.0198307, 0.0198933", \
            "0.0209042, 0.0204566, 0.0203446, 0.0202964, 0.0203016, 0.0203084, 0.0203169, 0.0203501, 0.0203859, 0.0204417, 0.0205065, 0.0205727", \
            "0.0217844, 0.0212557, 0.0211099, 0.021028, 0.0210199, 0.0210217, 0.0210258, 0.0210484, 0.021077, 0.0211256, 0.0211897, 0.0212608", \
            "0.0226584, 0.0220545, 0.0218764, 0.0217625, 0.0217417, 0.0217385, 0.0217385, 0.0217507, 0.0217723, 0.0218145, 0.0218789, 0.0161257", \
            "0.0243828, 0.0236401, 0.0234004, 0.0232244, 0.0231784, 0.0231655, 0.0231569, 0.0231475, 0.0231538, 0.0178327, 0.0178943, 0.0179718", \
            "0.0260696, 0.0252019, 0.0249046, 0.0246695, 0.0245986, 0.024576, 0.0245588, 0.0196928, 0.0196928, 0.0197131, 0.0197687, 0.0198487", \
            "0.0277199, 0.026739, 0.0263877, 0.0260968, 0.0260021, 0.0259699, 0.0216628, 0.0216275, 0.0216139, 0.021618, 0.0216662, 0.0217476", \
            "0.0293351, 0.0282502, 0.0278488, 0.0275051, 0.0273876, 0.0236596, 0.0236347, 0.0235812, 0.0235538, 0.0235412, 0.0235811, 0.0236629" );
        }
      }
    }
  }
}
