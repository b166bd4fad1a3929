library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner aged_10y_125C at commit 4fb62f5, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
      capacitance : 0.00367329;
      rise_capacitance : 0.00366125;
      fall_capacitance : 0.00368532;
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
          values ( "0.00420067, 0.00449306, 0.00459139, 0.00466903, 0.00469421, 0.00471075, 0.00472779, 0.00473895, 0.00474823, 0.00475235, 0.0047558, 0.00475554, 0.00473103", \
            "0.0041962, 0.00435905, 0.00446807, 0.00457836, 0.00462009, 0.00464922, 0.00468309, 0.00470711, 0.00472496, 0.00473587, 0.00474544, 0.00474892, 0.00473613", \
            "0.0042296, 0.00429848, 0.00439167, 0.0045076, 0.00455797, 0.00459537, 0.00464114, 0.00467563, 0.0046993, 0.00471579, 0.00473028, 0.0047387, 0.00473402", \
            "0.00427114, 0.00428207, 0.00434802, 0.00445497, 0.00450785, 0.0045498, 0.00460387, 0.00464642, 0.00467484, 0.00469331, 0.00471392, 0.00472487, 0.00472832", \
            "0.0043345, 0.00429038, 0.00432742, 0.00441854, 0.00447069, 0.00451432, 0.00457381, 0.00462274, 0.00465397, 0.00467443, 0.00469756, 0.00471224, 0.00472261", \
            "0.00441255, 0.00431709, 0.00432484, 0.00439614, 0.00444477, 0.00448836, 0.00455084, 0.00460455, 0.0046368, 0.00465804, 0.00468367, 0.00469968, 0.00471812", \
            "0.00449582, 0.00435473, 0.0043357, 0.0043849, 0.00442833, 0.00447033, 0.0045341, 0.00459127, 0.00462202, 0.00464524, 0.00467218, 0.00468951, 0.00471244", \
            "0.00458566, 0.00439908, 0.00436037, 0.00438433, 0.00442102, 0.00446022, 0.00452361, 0.00458316, 0.00461325, 0.00463484, 0.00466189, 0.00468174, 0.00470915", \
            "0.00468109, 0.00445148, 0.00439103, 0.00439145, 0.0044209, 0.00445671, 0.00451876, 0.00457985, 0.00460687, 0.00462804, 0.00465519, 0.00467517, 0.00470586", \
            "0.00488198, 0.0045735, 0.00447297, 0.00442682, 0.00444026, 0.00446715, 0.0045238, 0.00458586, 0.00460483, 0.00462156, 0.00464654, 0.00466677, 0.00470404", \
            "0.00509452, 0.00471449, 0.00457518, 0.00448462, 0.00448099, 0.00449775, 0.00454648, 0.00460734, 0.00461479, 0.00462588, 0.00464628, 0.00466436, 0.00470458", \
            "0.00531484, 0.00486915, 0.00469252, 0.00456091, 0.00453995, 0.00454563, 0.00458477, 0.00464286, 0.00463675, 0.0046398, 0.00465442, 0.00466915, 0.00470998", \
            "0.00554158, 0.00503498, 0.00482318, 0.00465123, 0.00461319, 0.00460755, 0.00463613, 0.00469027, 0.00466951, 0.00466333, 0.00466856, 0.00467994, 0.00471894", \
            "0.00600081, 0.00537776, 0.00509412, 0.00483274, 0.00475323, 0.00471609, 0.00470774, 0.00473744, 0.00468452, 0.00465962, 0.00464731, 0.0046508, 0.00469218", \
            "0.00647405, 0.00574754, 0.00539711, 0.00505061, 0.00493144, 0.00486327, 0.00481728, 0.00482085, 0.00473193, 0.00468472, 0.00465005, 0.00464204, 0.00467978", \
            "0.00695739, 0.00613796, 0.00572505, 0.00529739, 0.00513964, 0.00504129, 0.00495777, 0.0049345, 0.00480934, 0.00473622, 0.00467559, 0.00465367, 0.00468054", \
            "0.00744833, 0.0065447, 0.00607279, 0.00556758, 0.00537244, 0.00524475, 0.00512431, 0.00507395, 0.00490955, 0.00481051, 0.00472152, 0.00468449, 0.00469448", \
            "0.00844591, 0.00739474, 0.00681503, 0.00616356, 0.00589689, 0.00571278, 0.00552016, 0.0054161, 0.00517381, 0.00501813, 0.00486879, 0.0047931, 0.00475961", \
            "0.00945934, 0.00828222, 0.00760586, 0.00681823, 0.0064841, 0.00624598, 0.00598393, 0.00582724, 0.00550526, 0.00529294, 0.00507723, 0.00495926, 0.00486899", \
            "0.010484, 0.00919718, 0.00843366, 0.00751909, 0.00712076, 0.0068309, 0.00650182, 0.00629407, 0.00589432, 0.00562415, 0.00533847, 0.00517581, 0.00501794", \
            "0.0115171, 0.0101333, 0.00929085, 0.0082574, 0.00779773, 0.0074583, 0.0070646, 0.0068071, 0.00633137, 0.00600215, 0.0056465, 0.00543552, 0.00520396", \
            "0.0136013, 0.0120522, 0.0110718, 0.00982281, 0.00924887, 0.00881557, 0.00829898, 0.00794619, 0.00732068, 0.00687696, 0.00638013, 0.00607009, 0.00567414", \
            "0.0157024, 0.0140165, 0.0129188, 0.0114795, 0.0108012, 0.0102811, 0.00964892, 0.009206, 0.00843599, 0.00787897, 0.00724333, 0.00683299, 0.00625803", \
            "0.0178151, 0.016013, 0.0148139, 0.0132059, 0.0124321, 0.0118311, 0.0110904, 0.0105619, 0.0096521, 0.00898657, 0.00821332, 0.00770144, 0.00694127", \
            "0.0199364, 0.018034, 0.0167459, 0.014987, 0.0141259, 0.0134498, 0.0126069, 0.0119971, 0.0109522, 0.0101818, 0.0092733, 0.00866105, 0.00771189" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00116571, -0.000867888, -0.00077461, -0.000706901, -0.000687359, -0.000676258, -0.000666394, -0.000662195, -0.000653372, -0.000648146, -0.000643122, -0.000640361, -0.000638056, -0.000637143", \
            "-0.00125271, -0.00103698, -0.000922261, -0.000817625, -0.000781017, -0.000756915, -0.000731018, -0.000714149, -0.000697407, -0.00068693, -0.000676072, -0.000669302, -0.000662207, -0.000657679", \
            "-0.00126101, -0.0011216, -0.00101424, -0.000896443, -0.000849913, -0.000817059, -0.000778798, -0.000751597, -0.000728966, -0.000714423, -0.000698828, -0.000688668, -0.000677388, -0.000669595", \
            "-0.00122355, -0.0011579, -0.00107011, -0.000953916, -0.000902395, -0.000863882, -0.000816487, -0.000780748, -0.000754075, -0.000736513, -0.000717193, -0.000704232, -0.000689334, -0.000678623", \
            "-0.00116545, -0.00116422, -0.00110101, -0.000995013, -0.000942116, -0.000900338, -0.000846339, -0.000803626, -0.000774527, -0.000754898, -0.000732795, -0.000717591, -0.000699624, -0.000686296", \
            "-0.00109148, -0.00114995, -0.00111259, -0.00102199, -0.000970356, -0.000927228, -0.000868724, -0.000820435, -0.000790297, -0.000769521, -0.000745508, -0.000728585, -0.000708076, -0.000692461", \
            "-0.00100957, -0.0011209, -0.00110913, -0.0010372, -0.000988741, -0.000945721, -0.000884394, -0.00083166, -0.000801728, -0.000780464, -0.000755328, -0.000737167, -0.000714607, -0.000696979", \
            "-0.000920473, -0.00108086, -0.00109356, -0.00104242, -0.000998607, -0.000956868, -0.000894121, -0.000837978, -0.000809253, -0.000788225, -0.000762683, -0.000743731, -0.000719574, -0.000700255", \
            "-0.00082577, -0.00103196, -0.00106858, -0.00103932, -0.0010012, -0.000961661, -0.000898758, -0.000839924, -0.00081341, -0.000793253, -0.00076797, -0.000748647, -0.000723325, -0.000702561", \
            "-0.000624166, -0.000913037, -0.000995266, -0.00101125, -0.000986817, -0.000953794, -0.000893176, -0.000831179, -0.000811564, -0.000794824, -0.000771874, -0.000752964, -0.000726525, -0.00070363", \
            "-0.000410012, -0.000773178, -0.00089777, -0.000959123, -0.000950156, -0.00092556, -0.000870134, -0.00080721, -0.000797258, -0.000785858, -0.000767385, -0.00075029, -0.000724238, -0.000700152", \
            "-0.000187292, -0.000617732, -0.000782013, -0.000887731, -0.000895168, -0.000880242, -0.000832001, -0.000769884, -0.000771817, -0.00076737, -0.000755232, -0.000741202, -0.000716896, -0.000692505", \
            "4.24412e-05, -0.000449759, -0.000651389, -0.000800249, -0.000824451, -0.000819948, -0.000780325, -0.000720337, -0.000735961, -0.000739839, -0.000735657, -0.000725803, -0.000704484, -0.000680604", \
            "0.00050332, -0.000105213, -0.000382343, -0.000626194, -0.00069283, -0.000719174, -0.000714169, -0.0006759, -0.000720392, -0.000741512, -0.000752771, -0.000749594, -0.000729898, -0.000701577", \
            "0.000978472, 0.000268088, -7.83166e-05, -0.000411902, -0.000520166, -0.00057777, -0.000609343, -0.000595276, -0.000672657, -0.000714457, -0.000745609, -0.000752393, -0.000738172, -0.00070805", \
            "0.00146375, 0.000662861, 0.000252425, -0.000166278, -0.000314973, -0.000403597, -0.000472511, -0.000484074, -0.000597061, -0.000662076, -0.000716618, -0.000736053, -0.000730578, -0.00070097", \
            "0.00195669, 0.00107446, 0.000604544, 0.000104772, -8.30826e-05, -0.000202181, -0.000308549, -0.000346511, -0.000496918, -0.000587028, -0.000667721, -0.000702037, -0.000708113, -0.000681048", \
            "0.00295816, 0.0019347, 0.00135756, 0.00070659, 0.00044409, 0.00026607, 8.58032e-05, -5.72088e-06, -0.000234016, -0.000378072, -0.000517137, -0.000586448, -0.000622508, -0.000605687", \
            "0.00397534, 0.00283219, 0.00216074, 0.00137118, 0.00103842, 0.000804151, 0.000552113, 0.000407272, 9.92468e-05, -0.000101814, -0.000304884, -0.00041443, -0.000487752, -0.000486886", \
            "0.00500351, 0.0037567, 0.00300138, 0.00208435, 0.00168528, 0.00139734, 0.00107594, 0.000878749, 0.000490721, 0.000231117, -3.95063e-05, -0.000192993, -0.000309112, -0.00032876", \
            "0.00603982, 0.00470176, 0.00387111, 0.00283653, 0.00237483, 0.00203558, 0.00164727, 0.00139899, 0.000931481, 0.000612709, 0.000272334, 7.22879e-05, -9.08695e-05, -0.000134711", \
            "0.00812985, 0.00663726, 0.00567616, 0.00443189, 0.00385506, 0.00341996, 0.00290479, 0.00255846, 0.00193502, 0.00149799, 0.00101496, 0.000716811, 0.000450543, 0.000349887", \
            "0.0102362, 0.00861644, 0.00754553, 0.0061196, 0.00543981, 0.00491722, 0.00428414, 0.00384519, 0.00307076, 0.00251722, 0.00189045, 0.00149063, 0.00111344, 0.000947893", \
            "0.0123536, 0.0106268, 0.00946145, 0.00787625, 0.00710412, 0.00650169, 0.00575914, 0.00523291, 0.0043127, 0.00364527, 0.0028758, 0.00237304, 0.00188043, 0.00164454", \
            "0.0144791, 0.0126605, 0.0114125, 0.00968642, 0.00883118, 0.00815582, 0.00731175, 0.0067034, 0.00564268, 0.0048643, 0.00395419, 0.00334844, 0.002738, 0.00242821" );
        }
      }
    }
  }
}
