library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner aged_10y_125C at commit 0aeac8a, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1380.77;
    leakage_power () {
      when : "A";
      value : 1668.44;
    }
    leakage_power () {
      when : "!A";
      value : 1093.09;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037013;
      rise_capacitance : 0.00369194;
      fall_capacitance : 0.00371066;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.0203272, 0.0384199, 0.0558744, 0.0904328, 0.114392, 0.138322, 0.177867, 0.217384, 0.283488, 0.349575, 0.459703, 0.569825, 0.936869", \
            "0.0273523, 0.0464357, 0.0638995, 0.0985126, 0.122481, 0.146429, 0.185963, 0.225469, 0.291601, 0.357706, 0.467858, 0.577992, 0.945065", \
            "0.0321098, 0.0546857, 0.0720902, 0.106637, 0.130611, 0.154537, 0.194051, 0.233534, 0.299683, 0.365804, 0.475974, 0.58612, 0.95322", \
            "0.0359543, 0.0623697, 0.0803665, 0.114829, 0.138779, 0.162675, 0.202166, 0.241609, 0.307772, 0.373906, 0.484086, 0.594245, 0.961364", \
            "0.0392406, 0.0688564, 0.0886828, 0.123086, 0.146982, 0.17086, 0.2103, 0.249702, 0.315878, 0.382015, 0.492205, 0.60237, 0.969508", \
            "0.0421603, 0.0745882, 0.0964553, 0.131308, 0.155164, 0.179007, 0.21839, 0.257758, 0.323931, 0.390069, 0.500269, 0.610436, 0.977592", \
            "0.0448468, 0.0797853, 0.103458, 0.139547, 0.163378, 0.18717, 0.226514, 0.265827, 0.331993, 0.39814, 0.508338, 0.618513, 0.985678", \
            "0.0472608, 0.0845551, 0.10991, 0.14783, 0.171602, 0.195367, 0.234649, 0.273906, 0.340076, 0.406216, 0.516415, 0.626592, 0.993766", \
            "0.0495542, 0.0889769, 0.115915, 0.156092, 0.179846, 0.203578, 0.242796, 0.282011, 0.348168, 0.414301, 0.524502, 0.634676, 1.00186", \
            "0.0537315, 0.097038, 0.126853, 0.171449, 0.196426, 0.220094, 0.259209, 0.298308, 0.364445, 0.430569, 0.540755, 0.65093, 1.01812", \
            "0.0575116, 0.104274, 0.136671, 0.18527, 0.212491, 0.236637, 0.275655, 0.314654, 0.380758, 0.446866, 0.557039, 0.667203, 1.03439", \
            "0.0609889, 0.110902, 0.145622, 0.197903, 0.227202, 0.253033, 0.292124, 0.331025, 0.397109, 0.463194, 0.573346, 0.6835, 1.05068", \
            "0.0642278, 0.117002, 0.153882, 0.209578, 0.240828, 0.268362, 0.308609, 0.347419, 0.41348, 0.479549, 0.589675, 0.699817, 1.06698", \
            "0.0693886, 0.127572, 0.168494, 0.230745, 0.265829, 0.29677, 0.341756, 0.381682, 0.447652, 0.5136, 0.623538, 0.733505, 1.10015", \
            "0.0739923, 0.136974, 0.181495, 0.249603, 0.288163, 0.322221, 0.371779, 0.415438, 0.481861, 0.547709, 0.657468, 0.767255, 1.13338", \
            "0.078171, 0.145523, 0.193301, 0.266727, 0.30846, 0.345402, 0.399211, 0.446632, 0.516065, 0.581857, 0.691446, 0.801061, 1.16664", \
            "0.0820133, 0.153368, 0.20417, 0.28249, 0.327159, 0.366777, 0.424567, 0.475538, 0.549618, 0.616011, 0.725461, 0.83491, 1.19996", \
            "0.0889169, 0.167494, 0.223723, 0.310869, 0.36083, 0.405306, 0.47038, 0.527905, 0.610689, 0.683427, 0.793477, 0.90263, 1.26661", \
            "0.0950526, 0.180056, 0.241116, 0.336127, 0.390809, 0.439619, 0.511255, 0.57474, 0.665444, 0.745103, 0.861465, 0.970412, 1.33339", \
            "0.100623, 0.191432, 0.256902, 0.359058, 0.418039, 0.470792, 0.548413, 0.617377, 0.715353, 0.801415, 0.927022, 1.03818, 1.40024", \
            "0.105764, 0.201898, 0.271421, 0.380181, 0.443116, 0.499506, 0.582662, 0.656707, 0.761403, 0.853434, 0.987719, 1.10552, 1.46716", \
            "0.115036, 0.220733, 0.297576, 0.418269, 0.488374, 0.551352, 0.644515, 0.727778, 0.844578, 0.947452, 1.09766, 1.22931, 1.60109", \
            "0.123345, 0.237463, 0.320845, 0.452212, 0.528732, 0.597611, 0.69974, 0.791265, 0.918757, 1.03129, 1.19582, 1.34007, 1.73497", \
            "0.130957, 0.252645, 0.341962, 0.483069, 0.565441, 0.639709, 0.750033, 0.849115, 0.986222, 1.10747, 1.28504, 1.44086, 1.86636", \
            "0.13804, 0.266609, 0.361399, 0.511508, 0.599309, 0.678572, 0.796489, 0.902578, 1.04846, 1.17766, 1.36719, 1.53371, 1.98842" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.012515, 0.0366868, 0.0616425, 0.111598, 0.146411, 0.181213, 0.23881, 0.296383, 0.392661, 0.488931, 0.64938, 0.80983, 1.34466", \
            "0.0174884, 0.0373973, 0.061614, 0.111528, 0.146277, 0.18106, 0.238576, 0.296089, 0.392377, 0.488679, 0.649177, 0.809675, 1.34467", \
            "0.0225312, 0.0405977, 0.0625434, 0.11144, 0.146178, 0.180915, 0.238332, 0.295786, 0.392107, 0.488426, 0.648969, 0.809516, 1.34467", \
            "0.0264712, 0.0451464, 0.0651801, 0.111526, 0.146085, 0.180756, 0.238115, 0.29547, 0.39183, 0.488182, 0.64877, 0.809361, 1.34467", \
            "0.0300589, 0.0502982, 0.0687828, 0.112764, 0.14607, 0.180583, 0.237887, 0.295166, 0.391544, 0.487932, 0.648569, 0.809207, 1.34467", \
            "0.033234, 0.0557157, 0.0730164, 0.114833, 0.146937, 0.180536, 0.23765, 0.294871, 0.391273, 0.487678, 0.648364, 0.80905, 1.34467", \
            "0.0362658, 0.0605667, 0.0778509, 0.117599, 0.148644, 0.181231, 0.237426, 0.294562, 0.391001, 0.487435, 0.648164, 0.808893, 1.34467", \
            "0.0391684, 0.0650563, 0.0829537, 0.120951, 0.15091, 0.182534, 0.237426, 0.294253, 0.390721, 0.487189, 0.647965, 0.808742, 1.34467", \
            "0.0419836, 0.0693415, 0.0882301, 0.124698, 0.153647, 0.18445, 0.238045, 0.293961, 0.390444, 0.486936, 0.647761, 0.808586, 1.34467", \
            "0.0473072, 0.0775019, 0.0983233, 0.13327, 0.160416, 0.189555, 0.240781, 0.294574, 0.389895, 0.486445, 0.647359, 0.808275, 1.34467", \
            "0.0523779, 0.0849735, 0.10755, 0.142778, 0.168373, 0.196044, 0.245054, 0.296924, 0.38977, 0.485943, 0.64695, 0.807961, 1.34467", \
            "0.0571018, 0.0919811, 0.116186, 0.15297, 0.177217, 0.203564, 0.25056, 0.300608, 0.39106, 0.485521, 0.646551, 0.807654, 1.34467", \
            "0.061787, 0.0987235, 0.124403, 0.163375, 0.186751, 0.211901, 0.25702, 0.305353, 0.393584, 0.486112, 0.646145, 0.807341, 1.34467", \
            "0.0702124, 0.111119, 0.139601, 0.182895, 0.207588, 0.231017, 0.273216, 0.318789, 0.402601, 0.491285, 0.646244, 0.806614, 1.34302", \
            "0.0782305, 0.122661, 0.153713, 0.200907, 0.227771, 0.251746, 0.291575, 0.334776, 0.414645, 0.499758, 0.64955, 0.806118, 1.34138", \
            "0.0858538, 0.133593, 0.16691, 0.217776, 0.246679, 0.272439, 0.31143, 0.352627, 0.428957, 0.510798, 0.65574, 0.808079, 1.33974", \
            "0.0933099, 0.143999, 0.179462, 0.233695, 0.264513, 0.291941, 0.332335, 0.371832, 0.445025, 0.523864, 0.664259, 0.812594, 1.33809", \
            "0.107505, 0.163632, 0.202965, 0.263283, 0.29767, 0.328213, 0.373059, 0.413071, 0.48104, 0.554585, 0.686734, 0.827646, 1.33512", \
            "0.12112, 0.182078, 0.224872, 0.290625, 0.32822, 0.361642, 0.410626, 0.454208, 0.520633, 0.589815, 0.714735, 0.848904, 1.33753", \
            "0.134235, 0.199608, 0.245598, 0.316324, 0.356821, 0.392864, 0.445731, 0.492665, 0.562352, 0.628161, 0.746795, 0.874858, 1.34588", \
            "0.147048, 0.216395, 0.265381, 0.340685, 0.383869, 0.422365, 0.478844, 0.528974, 0.60273, 0.668691, 0.78193, 0.904488, 1.35905", \
            "0.171921, 0.248411, 0.302761, 0.386438, 0.434448, 0.47734, 0.540412, 0.59645, 0.677813, 0.749929, 0.858621, 0.971846, 1.3966", \
            "0.196091, 0.278753, 0.337907, 0.429126, 0.481484, 0.528299, 0.597262, 0.658635, 0.746957, 0.824988, 0.940008, 1.04674, 1.44554", \
            "0.219796, 0.307864, 0.37141, 0.469527, 0.525871, 0.576259, 0.650568, 0.716816, 0.811488, 0.895022, 1.01771, 1.12647, 1.50293", \
            "0.243147, 0.336033, 0.403577, 0.508105, 0.568162, 0.621875, 0.701116, 0.771841, 0.872342, 0.960996, 1.09092, 1.20566, 1.56668" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0185064, 0.0331436, 0.0472097, 0.0749495, 0.0941906, 0.113411, 0.145161, 0.176898, 0.230029, 0.283145, 0.371667, 0.460178, 0.607692, 0.755202", \
            "0.0247823, 0.0408654, 0.0549485, 0.0828383, 0.10214, 0.121403, 0.153235, 0.185035, 0.238186, 0.291322, 0.379858, 0.468382, 0.61591, 0.763431", \
            "0.0291506, 0.0487646, 0.0628509, 0.0907531, 0.110101, 0.129408, 0.161293, 0.193145, 0.246315, 0.299461, 0.38801, 0.476546, 0.624086, 0.771617", \
            "0.032605, 0.0556417, 0.0708326, 0.0987306, 0.118094, 0.137435, 0.169364, 0.201268, 0.254449, 0.3076, 0.396162, 0.484703, 0.632254, 0.779793", \
            "0.0355071, 0.0615875, 0.0787483, 0.106769, 0.126142, 0.14549, 0.177467, 0.209411, 0.26259, 0.31575, 0.404316, 0.492864, 0.640423, 0.787968", \
            "0.0380348, 0.0667883, 0.085808, 0.114776, 0.134159, 0.153525, 0.185527, 0.217504, 0.270688, 0.323845, 0.412415, 0.500967, 0.648533, 0.796084", \
            "0.0403269, 0.0714753, 0.0922009, 0.122837, 0.142203, 0.161577, 0.193606, 0.225623, 0.278797, 0.331952, 0.420524, 0.509075, 0.656645, 0.804202", \
            "0.0423955, 0.0757728, 0.098104, 0.130911, 0.150288, 0.169662, 0.201712, 0.233755, 0.286919, 0.340072, 0.428637, 0.517191, 0.664763, 0.812324", \
            "0.0442594, 0.0797491, 0.103571, 0.138641, 0.158385, 0.177769, 0.20983, 0.241901, 0.295055, 0.348198, 0.436761, 0.525313, 0.672886, 0.820449", \
            "0.0476687, 0.0869637, 0.113531, 0.152783, 0.174561, 0.194101, 0.226193, 0.258307, 0.311425, 0.36455, 0.453093, 0.541638, 0.689208, 0.836775", \
            "0.0506737, 0.0933895, 0.122457, 0.165532, 0.189469, 0.210459, 0.242613, 0.27477, 0.327838, 0.380938, 0.469456, 0.557988, 0.705549, 0.853116", \
            "0.0533631, 0.0992188, 0.130545, 0.177185, 0.203126, 0.225878, 0.259081, 0.291279, 0.344296, 0.397361, 0.48585, 0.574362, 0.72191, 0.869472", \
            "0.0558005, 0.104532, 0.137993, 0.187956, 0.215785, 0.240211, 0.275543, 0.307827, 0.360792, 0.413817, 0.502269, 0.590761, 0.73829, 0.885844", \
            "0.0593733, 0.113403, 0.150747, 0.206849, 0.238235, 0.265803, 0.305716, 0.340713, 0.393656, 0.446631, 0.535036, 0.623523, 0.77108, 0.91869", \
            "0.0623665, 0.121139, 0.16196, 0.2236, 0.258219, 0.288673, 0.332804, 0.371517, 0.426627, 0.479546, 0.567899, 0.656365, 0.803938, 0.951594", \
            "0.0649374, 0.128019, 0.172013, 0.238722, 0.276307, 0.309441, 0.357507, 0.399701, 0.459264, 0.512548, 0.600841, 0.689282, 0.836858, 0.98455", \
            "0.0671876, 0.134213, 0.181153, 0.252559, 0.292907, 0.328536, 0.380296, 0.425769, 0.48978, 0.545617, 0.633857, 0.722265, 0.869834, 1.01756", \
            "0.070872, 0.145054, 0.19732, 0.277235, 0.322609, 0.362795, 0.421338, 0.47289, 0.545129, 0.608123, 0.699997, 0.788344, 0.935881, 1.08364", \
            "0.0737981, 0.154333, 0.211352, 0.298919, 0.348811, 0.393104, 0.457798, 0.514901, 0.594655, 0.664234, 0.765117, 0.854616, 1.00211, 1.1499", \
            "0.0761603, 0.162442, 0.223803, 0.318347, 0.37238, 0.420443, 0.490797, 0.553021, 0.639709, 0.715403, 0.825161, 0.920847, 1.06851, 1.2163", \
            "0.0780849, 0.169637, 0.234995, 0.336012, 0.393884, 0.445444, 0.521056, 0.588062, 0.681203, 0.762618, 0.880719, 0.983661, 1.13503, 1.28284", \
            "0.0809233, 0.181943, 0.25454, 0.367278, 0.432135, 0.49007, 0.575282, 0.651037, 0.755907, 0.847791, 0.98128, 1.09769, 1.26644, 1.41625", \
            "0.0828041, 0.192167, 0.271219, 0.394471, 0.465609, 0.529287, 0.623166, 0.706839, 0.822224, 0.923539, 1.07099, 1.19972, 1.38637, 1.5491", \
            "0.083982, 0.200838, 0.285766, 0.418625, 0.495511, 0.564457, 0.6663, 0.757262, 0.882225, 0.992157, 1.15244, 1.29256, 1.49586, 1.67311", \
            "0.0846258, 0.208315, 0.298652, 0.440393, 0.522618, 0.596461, 0.705711, 0.803463, 0.937268, 1.05516, 1.22734, 1.37807, 1.59698, 1.78791" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.00973703, 0.0279627, 0.0469188, 0.0847712, 0.111114, 0.137514, 0.181138, 0.224761, 0.297795, 0.370841, 0.492585, 0.614328, 0.817232, 1.02014", \
            "0.014656, 0.0289928, 0.0469112, 0.0847749, 0.111121, 0.137465, 0.181071, 0.224681, 0.297734, 0.370787, 0.492534, 0.614292, 0.817215, 1.02014", \
            "0.0190464, 0.0322766, 0.048211, 0.0847253, 0.11111, 0.137453, 0.181031, 0.224615, 0.297674, 0.370722, 0.492492, 0.61425, 0.817192, 1.02014", \
            "0.0227651, 0.0366886, 0.0510092, 0.0851959, 0.111063, 0.137427, 0.180989, 0.224548, 0.297598, 0.370669, 0.492441, 0.614219, 0.817179, 1.02014", \
            "0.0261202, 0.0419927, 0.0547842, 0.0867385, 0.111514, 0.137374, 0.180917, 0.224464, 0.297542, 0.370612, 0.492395, 0.614182, 0.81716, 1.02014", \
            "0.0293622, 0.0468561, 0.0592473, 0.0891509, 0.112831, 0.137788, 0.180888, 0.224406, 0.297479, 0.370546, 0.492351, 0.614144, 0.81714, 1.02014", \
            "0.0324318, 0.0514303, 0.0640867, 0.0922604, 0.11488, 0.138986, 0.18091, 0.224333, 0.297404, 0.370497, 0.492297, 0.614112, 0.817125, 1.02014", \
            "0.0352864, 0.0558038, 0.0693626, 0.0958113, 0.117493, 0.140746, 0.181524, 0.224255, 0.297353, 0.370439, 0.492256, 0.614071, 0.817104, 1.02014", \
            "0.038126, 0.059924, 0.0743597, 0.0998458, 0.120581, 0.143095, 0.182746, 0.224493, 0.297282, 0.370378, 0.492209, 0.614038, 0.817088, 1.02014", \
            "0.0434854, 0.0677836, 0.0838377, 0.108871, 0.127976, 0.148947, 0.186496, 0.226425, 0.29721, 0.37026, 0.492117, 0.613962, 0.817048, 1.02014", \
            "0.0484746, 0.0751524, 0.0927049, 0.118892, 0.136531, 0.156139, 0.191689, 0.229921, 0.298378, 0.370151, 0.492021, 0.613892, 0.817016, 1.02014", \
            "0.0533115, 0.0821126, 0.101103, 0.12928, 0.145965, 0.16433, 0.198057, 0.23468, 0.300891, 0.370779, 0.491921, 0.613823, 0.81698, 1.02014", \
            "0.0579305, 0.0887687, 0.109097, 0.139139, 0.156056, 0.173343, 0.205342, 0.240443, 0.304537, 0.372616, 0.491833, 0.61375, 0.816943, 1.02014", \
            "0.0664867, 0.101113, 0.124017, 0.157773, 0.176663, 0.193416, 0.22255, 0.255033, 0.315089, 0.379671, 0.493935, 0.613778, 0.816819, 1.01986", \
            "0.0745653, 0.112763, 0.13793, 0.175136, 0.19586, 0.214207, 0.241902, 0.272081, 0.328451, 0.389821, 0.499455, 0.615344, 0.816698, 1.01958", \
            "0.082409, 0.123771, 0.151086, 0.191483, 0.213999, 0.233839, 0.262811, 0.291011, 0.34401, 0.402352, 0.507651, 0.61979, 0.816646, 1.01931", \
            "0.0899572, 0.134298, 0.163641, 0.207027, 0.231219, 0.252526, 0.28355, 0.311317, 0.361284, 0.416828, 0.518003, 0.626601, 0.8184, 1.01903", \
            "0.104318, 0.154192, 0.187271, 0.236235, 0.263538, 0.287553, 0.322427, 0.353232, 0.399698, 0.450217, 0.543841, 0.64581, 0.828102, 1.02083", \
            "0.118144, 0.172945, 0.209411, 0.263446, 0.293619, 0.320144, 0.358658, 0.392577, 0.441587, 0.48809, 0.574952, 0.670839, 0.844307, 1.02944", \
            "0.131503, 0.190812, 0.230428, 0.289173, 0.321992, 0.350874, 0.392799, 0.429684, 0.482507, 0.529142, 0.610035, 0.700353, 0.865578, 1.04355", \
            "0.144488, 0.207971, 0.25055, 0.313712, 0.349014, 0.380102, 0.425239, 0.464947, 0.521408, 0.571053, 0.648205, 0.73341, 0.890926, 1.06211", \
            "0.169725, 0.24066, 0.288647, 0.359984, 0.399881, 0.435043, 0.486132, 0.531104, 0.594396, 0.649807, 0.730793, 0.807582, 0.951141, 1.10978", \
            "0.1942, 0.2717, 0.324574, 0.403388, 0.447499, 0.486379, 0.542923, 0.592736, 0.662307, 0.723097, 0.811604, 0.889405, 1.02098, 1.16828", \
            "0.218138, 0.301492, 0.358881, 0.444597, 0.49262, 0.534962, 0.596585, 0.650904, 0.726292, 0.792111, 0.887718, 0.971448, 1.09784, 1.23497", \
            "0.241714, 0.330309, 0.391859, 0.484056, 0.535754, 0.581358, 0.647752, 0.7063, 0.787129, 0.857659, 0.96, 1.04939, 1.17984, 1.30801" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.00421793, 0.00450872, 0.00460693, 0.00468431, 0.00470949, 0.0047259, 0.00474281, 0.00475395, 0.00476249, 0.00476779, 0.00477121, 0.00476974, 0.00474633", \
            "0.00420469, 0.00436679, 0.00447569, 0.00458561, 0.00462733, 0.00465669, 0.0046903, 0.00471443, 0.00473203, 0.00474292, 0.00475246, 0.00475712, 0.004743", \
            "0.00423517, 0.00430359, 0.00439665, 0.00451258, 0.00456281, 0.00460021, 0.00464596, 0.00468031, 0.00470517, 0.00472045, 0.00473491, 0.00474331, 0.00473856", \
            "0.0042754, 0.00428586, 0.00435181, 0.00445863, 0.00451162, 0.00455356, 0.0046075, 0.00465003, 0.00467831, 0.00469677, 0.00471736, 0.00472829, 0.00473167", \
            "0.00433777, 0.00429333, 0.00433025, 0.00442148, 0.0044735, 0.00451723, 0.00457659, 0.00462551, 0.00465625, 0.0046779, 0.00469981, 0.00471448, 0.00472598", \
            "0.00441527, 0.00431957, 0.0043272, 0.00439848, 0.0044471, 0.00449069, 0.00455314, 0.00460672, 0.00463908, 0.00466031, 0.00468592, 0.00470192, 0.00472027", \
            "0.00449839, 0.00435709, 0.00433806, 0.00438712, 0.00443055, 0.00447254, 0.00453629, 0.00459345, 0.00462431, 0.00464751, 0.00467444, 0.00469176, 0.00471465", \
            "0.00458768, 0.00440097, 0.00436213, 0.00438608, 0.00442275, 0.00446195, 0.00452532, 0.00458486, 0.00461433, 0.00463712, 0.00466416, 0.0046828, 0.00471018", \
            "0.00468289, 0.00445313, 0.00439267, 0.00439308, 0.00442252, 0.0044582, 0.00452023, 0.00458131, 0.00460796, 0.00462913, 0.00465627, 0.00467624, 0.00470811", \
            "0.00488351, 0.00457492, 0.00447438, 0.00442821, 0.00444153, 0.0044684, 0.00452492, 0.00458707, 0.00460593, 0.00462266, 0.00464763, 0.00466786, 0.00470513", \
            "0.00509566, 0.00471555, 0.00457624, 0.00448555, 0.00448202, 0.00449865, 0.00454737, 0.00460832, 0.0046159, 0.00462699, 0.00464739, 0.00466548, 0.0047057", \
            "0.00531596, 0.0048701, 0.00469347, 0.00456184, 0.00454086, 0.00454641, 0.00458565, 0.00464361, 0.00463786, 0.00464092, 0.00465435, 0.00467029, 0.00471115", \
            "0.00554263, 0.00503594, 0.00482401, 0.00465217, 0.00461411, 0.00460834, 0.00463702, 0.00469114, 0.00466943, 0.00466445, 0.0046697, 0.0046811, 0.00472014", \
            "0.00600161, 0.00537848, 0.00509484, 0.00483332, 0.00475392, 0.00471664, 0.00470839, 0.00473795, 0.00468444, 0.00465955, 0.00464725, 0.00465075, 0.00469218", \
            "0.00647476, 0.00574827, 0.00539783, 0.0050513, 0.00493212, 0.00486382, 0.00481769, 0.00482124, 0.00473305, 0.00468585, 0.00465119, 0.00464319, 0.00467978", \
            "0.006958, 0.00613857, 0.00572553, 0.00529797, 0.00513997, 0.00504172, 0.00495819, 0.00493489, 0.00480926, 0.00473734, 0.00467673, 0.00465482, 0.00468174", \
            "0.00744888, 0.0065452, 0.0060734, 0.00556792, 0.00537277, 0.00524518, 0.0051246, 0.00507422, 0.00490947, 0.00481164, 0.00472266, 0.00468444, 0.00469568", \
            "0.00844635, 0.007395, 0.0068154, 0.00616391, 0.00589735, 0.0057131, 0.00552045, 0.00541625, 0.00517373, 0.00501925, 0.00486873, 0.00479305, 0.00475961", \
            "0.00945974, 0.00828261, 0.00760612, 0.00681858, 0.00648444, 0.00624618, 0.00598411, 0.00582739, 0.00550638, 0.00529407, 0.00507718, 0.00495922, 0.00486902", \
            "0.0104844, 0.00919745, 0.00843404, 0.00751933, 0.00712098, 0.00683111, 0.006502, 0.00629422, 0.00589424, 0.00562407, 0.00533961, 0.00517576, 0.00501914", \
            "0.0115174, 0.0101335, 0.00929112, 0.00825765, 0.00779808, 0.00745851, 0.00706478, 0.00680725, 0.00633129, 0.00600208, 0.00564764, 0.00543668, 0.00520396", \
            "0.0136016, 0.0120525, 0.011072, 0.00982295, 0.00924911, 0.00881579, 0.00829916, 0.00794634, 0.0073206, 0.00687689, 0.00638007, 0.00607004, 0.00567414", \
            "0.0157026, 0.0140167, 0.012919, 0.0114797, 0.0108013, 0.0102812, 0.00964911, 0.00920603, 0.00843591, 0.0078801, 0.00724327, 0.00683295, 0.00625803", \
            "0.0178153, 0.0160132, 0.0148141, 0.013206, 0.0124322, 0.0118313, 0.0110905, 0.010562, 0.00965201, 0.0089877, 0.00821326, 0.0077014, 0.00694127", \
            "0.0199367, 0.0180342, 0.0167461, 0.0149872, 0.014126, 0.0134499, 0.012607, 0.0119971, 0.0109521, 0.0101817, 0.00927324, 0.00866101, 0.00771189" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00119018, -0.000889724, -0.000795923, -0.000727868, -0.000708223, -0.000697059, -0.00068713, -0.000682893, -0.00067403, -0.000668787, -0.000663763, -0.000661002, -0.000658688, -0.000657765", \
            "-0.00126464, -0.00104762, -0.000932725, -0.000827786, -0.000791201, -0.000767122, -0.000741104, -0.000724279, -0.000707486, -0.000697001, -0.00068612, -0.000679336, -0.000672231, -0.000667723", \
            "-0.0012689, -0.00112864, -0.00102112, -0.000903213, -0.000856651, -0.000823777, -0.000785495, -0.000758267, -0.000735643, -0.000721088, -0.000705485, -0.000695321, -0.000684037, -0.00067624", \
            "-0.00122952, -0.00116317, -0.00107529, -0.000959027, -0.000907513, -0.000868986, -0.000821556, -0.00078581, -0.000759128, -0.000741559, -0.000722229, -0.000709262, -0.00069436, -0.000683647", \
            "-0.0011701, -0.00116842, -0.0011051, -0.000999027, -0.000946107, -0.000904314, -0.000850303, -0.000807588, -0.00077847, -0.000758838, -0.00073673, -0.000721522, -0.000703561, -0.00069023", \
            "-0.00109535, -0.00115342, -0.001116, -0.00102534, -0.000973678, -0.000930539, -0.000872023, -0.000823727, -0.000793582, -0.0007728, -0.000748784, -0.000731857, -0.000711345, -0.000695727", \
            "-0.00101304, -0.00112401, -0.00111216, -0.00104019, -0.000991717, -0.000948691, -0.000887358, -0.000834619, -0.000804684, -0.000783417, -0.000758278, -0.000740115, -0.000717553, -0.000699937", \
            "-0.000923388, -0.00108347, -0.0010961, -0.00104492, -0.00100109, -0.000959347, -0.000896593, -0.000840445, -0.000811715, -0.000790682, -0.000765135, -0.000746181, -0.000722032, -0.000702712", \
            "-0.000828349, -0.00103427, -0.00107084, -0.00104155, -0.00100341, -0.000963867, -0.000900956, -0.000842116, -0.000815597, -0.000795437, -0.000770152, -0.000750826, -0.000725501, -0.000704737", \
            "-0.000626306, -0.000914978, -0.000997137, -0.00101309, -0.000988641, -0.000955613, -0.000894998, -0.000832997, -0.000813378, -0.000796636, -0.000773683, -0.000754771, -0.000728335, -0.000705433", \
            "-0.000411738, -0.000774759, -0.00089931, -0.000960614, -0.000951641, -0.000927048, -0.000871606, -0.000808683, -0.000798724, -0.000787322, -0.000768846, -0.00075175, -0.000725696, -0.00070161", \
            "-0.000188852, -0.000619127, -0.000783375, -0.000889071, -0.000896502, -0.000881567, -0.00083333, -0.000771205, -0.000773138, -0.00076869, -0.00075655, -0.000742518, -0.000718212, -0.000693821", \
            "4.10405e-05, -0.000451013, -0.000652616, -0.000801457, -0.000825654, -0.000821147, -0.00078152, -0.000721531, -0.000737156, -0.000741033, -0.000736849, -0.000726996, -0.000705677, -0.000681793", \
            "0.000502204, -0.000106213, -0.000383319, -0.000627154, -0.00069378, -0.000720121, -0.000715113, -0.000676842, -0.000721332, -0.00074245, -0.000753708, -0.000750532, -0.000730835, -0.000702515", \
            "0.000977476, 0.000267168, -7.92154e-05, -0.000412768, -0.000521028, -0.000578639, -0.000610208, -0.000596141, -0.000673521, -0.000715319, -0.000746472, -0.000753255, -0.000739032, -0.000708913", \
            "0.00146294, 0.000662141, 0.000251717, -0.000166984, -0.000315679, -0.000404295, -0.000473207, -0.000484764, -0.000597752, -0.000662767, -0.000717309, -0.000736744, -0.000731271, -0.000701664", \
            "0.00195594, 0.0010738, 0.000603896, 0.000104134, -8.37154e-05, -0.000202811, -0.000309179, -0.000347138, -0.000497545, -0.000587655, -0.000668348, -0.000702664, -0.000708743, -0.000681678", \
            "0.00295757, 0.00193418, 0.00135707, 0.000706099, 0.000443599, 0.00026558, 8.53185e-05, -6.20488e-06, -0.000234501, -0.000378556, -0.000517623, -0.000586934, -0.000622995, -0.000606175", \
            "0.00397483, 0.00283173, 0.0021603, 0.00137074, 0.00103798, 0.000803721, 0.000551685, 0.000406845, 9.88171e-05, -0.000102242, -0.000305314, -0.00041486, -0.000488183, -0.00048732", \
            "0.00500308, 0.00375631, 0.00300099, 0.00208398, 0.00168492, 0.00139697, 0.00107557, 0.000878394, 0.000490365, 0.00023076, -3.98681e-05, -0.000193355, -0.000309477, -0.000329128", \
            "0.00603945, 0.00470143, 0.00387079, 0.00283621, 0.00237451, 0.00203527, 0.00164695, 0.00139869, 0.000931174, 0.000612401, 0.000272025, 7.19763e-05, -9.11866e-05, -0.000135031", \
            "0.00812955, 0.006637, 0.00567589, 0.00443163, 0.00385481, 0.0034197, 0.00290455, 0.00255822, 0.00193477, 0.00149775, 0.00101471, 0.000716559, 0.000450288, 0.000349628", \
            "0.0102359, 0.00861633, 0.00754531, 0.00611939, 0.00543961, 0.00491701, 0.00428393, 0.003845, 0.00307055, 0.00251701, 0.00189024, 0.00149043, 0.00111323, 0.000947668", \
            "0.0123533, 0.0106266, 0.00946121, 0.00787607, 0.00710395, 0.0065015, 0.00575896, 0.00523274, 0.00431253, 0.0036451, 0.00287562, 0.00237287, 0.00188024, 0.00164435", \
            "0.0144789, 0.0126603, 0.0114123, 0.00968618, 0.00883094, 0.00815558, 0.00731159, 0.00670324, 0.00564254, 0.00486414, 0.00395402, 0.00334828, 0.00273784, 0.00242803" );
        }
      }
    }
  }
}
