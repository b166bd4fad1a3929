library (sg13g2_haste_aged_10y_125C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner aged_10y_125C at commit 887ca93, with BTI coefficients from config/bti_coefficients.toml. End of life after 10 years of BTI stress, from assumed BTI coefficients that are not fitted to silicon.";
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
          values ( "0.0202908, 0.0384994, 0.0559735, 0.0905124, 0.114448, 0.138391, 0.177905, 0.217397, 0.283494, 0.349588, 0.459698, 0.569812, 0.9369", \
            "0.0276471, 0.0462649, 0.0637876, 0.0984457, 0.122448, 0.146389, 0.185976, 0.225489, 0.291642, 0.357727, 0.467898, 0.577997, 0.94501", \
            "0.0326418, 0.0542769, 0.071777, 0.106429, 0.130458, 0.154451, 0.194028, 0.23358, 0.29973, 0.365849, 0.476028, 0.586178, 0.953168", \
            "0.0366299, 0.062385, 0.0798532, 0.114473, 0.138489, 0.162457, 0.202106, 0.24164, 0.30777, 0.373969, 0.484067, 0.594297, 0.96135", \
            "0.0399927, 0.0692084, 0.0879916, 0.122572, 0.146591, 0.17057, 0.210129, 0.249707, 0.315922, 0.38204, 0.492224, 0.602388, 0.969447", \
            "0.0429424, 0.0752299, 0.0962431, 0.130612, 0.154645, 0.178634, 0.218245, 0.257777, 0.323975, 0.390119, 0.500343, 0.610507, 0.977601", \
            "0.0456282, 0.0806885, 0.103618, 0.13876, 0.162702, 0.186671, 0.226295, 0.265866, 0.332067, 0.398182, 0.508432, 0.61859, 0.985606", \
            "0.0480197, 0.0856792, 0.110413, 0.146878, 0.170812, 0.194759, 0.234369, 0.273925, 0.340104, 0.406298, 0.516501, 0.626573, 0.993656", \
            "0.0502727, 0.0902861, 0.116739, 0.155165, 0.178973, 0.202918, 0.242463, 0.282023, 0.348207, 0.414357, 0.524562, 0.634629, 1.00169", \
            "0.0543285, 0.098649, 0.128243, 0.171434, 0.195318, 0.219227, 0.258762, 0.298287, 0.36446, 0.43061, 0.540779, 0.65097, 1.01792", \
            "0.0579447, 0.106104, 0.138552, 0.186021, 0.212148, 0.23561, 0.275146, 0.31469, 0.380769, 0.44688, 0.557095, 0.667312, 1.03435", \
            "0.0612341, 0.112882, 0.147916, 0.199406, 0.22774, 0.25244, 0.2915, 0.331018, 0.397138, 0.463234, 0.5734, 0.683552, 1.05064", \
            "0.0642556, 0.119089, 0.156527, 0.211756, 0.242194, 0.268767, 0.307936, 0.347408, 0.413429, 0.479584, 0.589698, 0.699825, 1.06688", \
            "0.0696623, 0.130297, 0.172035, 0.234135, 0.268467, 0.298402, 0.341491, 0.38032, 0.446317, 0.512324, 0.622437, 0.732535, 1.09958", \
            "0.0744497, 0.140214, 0.185784, 0.254026, 0.291904, 0.325014, 0.372559, 0.414035, 0.479239, 0.545233, 0.655271, 0.765287, 1.13215", \
            "0.0787878, 0.149197, 0.198224, 0.272037, 0.313181, 0.349169, 0.400971, 0.445992, 0.512195, 0.578136, 0.688238, 0.798182, 1.16502", \
            "0.0827468, 0.157415, 0.20962, 0.288572, 0.332729, 0.37145, 0.427115, 0.475704, 0.546118, 0.611071, 0.721038, 0.831039, 1.19773", \
            "0.0898156, 0.17214, 0.230046, 0.318142, 0.367758, 0.411419, 0.47438, 0.529279, 0.60892, 0.678234, 0.786823, 0.896786, 1.26336", \
            "0.0960361, 0.185145, 0.248074, 0.344317, 0.398753, 0.446798, 0.516279, 0.576951, 0.665296, 0.741843, 0.853074, 0.962662, 1.32903", \
            "0.101648, 0.196881, 0.264364, 0.367919, 0.426749, 0.478741, 0.554188, 0.620238, 0.716334, 0.799877, 0.920371, 1.02867, 1.39479", \
            "0.106776, 0.207602, 0.279283, 0.389541, 0.452342, 0.507985, 0.588912, 0.660026, 0.763429, 0.853416, 0.983061, 1.09604, 1.46042", \
            "0.115937, 0.226766, 0.305933, 0.428238, 0.498226, 0.560371, 0.651149, 0.731115, 0.847978, 0.949902, 1.09705, 1.22475, 1.59248", \
            "0.124029, 0.243617, 0.329448, 0.462437, 0.538729, 0.606656, 0.706129, 0.793991, 0.922903, 1.03553, 1.19842, 1.33977, 1.72423", \
            "0.131349, 0.258765, 0.350598, 0.493244, 0.575266, 0.648376, 0.755618, 0.85072, 0.990415, 1.11285, 1.29028, 1.44457, 1.85964", \
            "0.138055, 0.272602, 0.369932, 0.521419, 0.608639, 0.686593, 0.801023, 0.902526, 1.05233, 1.1837, 1.37459, 1.54099, 1.98846" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.0126362, 0.0371195, 0.0620335, 0.111901, 0.146638, 0.181416, 0.238901, 0.29644, 0.392684, 0.488936, 0.649439, 0.809836, 1.34496", \
            "0.0168926, 0.0373241, 0.0620063, 0.111898, 0.146647, 0.181413, 0.238921, 0.296394, 0.392689, 0.488925, 0.649464, 0.809884, 1.34468", \
            "0.0223195, 0.03986, 0.0623027, 0.111889, 0.146655, 0.181413, 0.238904, 0.29647, 0.392664, 0.488952, 0.649466, 0.809935, 1.34476", \
            "0.0263671, 0.0438587, 0.0643172, 0.111727, 0.146675, 0.181423, 0.238967, 0.296424, 0.392689, 0.488918, 0.649397, 0.809896, 1.34485", \
            "0.0300414, 0.0485516, 0.067362, 0.112373, 0.146467, 0.181404, 0.23894, 0.296401, 0.392755, 0.488991, 0.649385, 0.809821, 1.34487", \
            "0.0332747, 0.0540937, 0.0711033, 0.113866, 0.146778, 0.181231, 0.238922, 0.29643, 0.392732, 0.488993, 0.649488, 0.809917, 1.34474", \
            "0.0363372, 0.059141, 0.0755071, 0.116171, 0.147967, 0.18135, 0.238935, 0.296412, 0.392716, 0.488948, 0.649426, 0.809969, 1.34473", \
            "0.0392549, 0.0637738, 0.0802433, 0.11903, 0.14971, 0.182209, 0.238587, 0.296423, 0.392642, 0.488978, 0.649454, 0.80986, 1.34478", \
            "0.0420749, 0.0682031, 0.0853218, 0.122354, 0.152072, 0.183724, 0.238839, 0.296299, 0.392713, 0.489001, 0.649456, 0.809825, 1.34471", \
            "0.0473949, 0.076624, 0.095952, 0.130163, 0.158009, 0.187984, 0.240725, 0.296229, 0.39271, 0.488976, 0.649395, 0.809896, 1.34476", \
            "0.0524085, 0.0843502, 0.105527, 0.139001, 0.165254, 0.193743, 0.244413, 0.298087, 0.392225, 0.48896, 0.64948, 0.809924, 1.34478", \
            "0.0570686, 0.0915523, 0.114524, 0.148672, 0.173485, 0.200647, 0.24924, 0.301155, 0.392852, 0.488543, 0.649436, 0.810005, 1.34462", \
            "0.0616732, 0.0984563, 0.123075, 0.159376, 0.182454, 0.208414, 0.255129, 0.30541, 0.394603, 0.488536, 0.649429, 0.809939, 1.34477", \
            "0.0702868, 0.111352, 0.138961, 0.179678, 0.202425, 0.225946, 0.269422, 0.316591, 0.401462, 0.49144, 0.648654, 0.809919, 1.34483", \
            "0.0784472, 0.123295, 0.153673, 0.198429, 0.223331, 0.245567, 0.286015, 0.330574, 0.411408, 0.497602, 0.649936, 0.809288, 1.34455", \
            "0.0861804, 0.134528, 0.167378, 0.215999, 0.242974, 0.266801, 0.30454, 0.346428, 0.423634, 0.506784, 0.654495, 0.809409, 1.34475", \
            "0.093734, 0.145274, 0.18039, 0.232612, 0.261519, 0.287038, 0.324264, 0.364247, 0.437915, 0.517839, 0.660891, 0.812285, 1.34458", \
            "0.108062, 0.165386, 0.204661, 0.263345, 0.296001, 0.324666, 0.366133, 0.402981, 0.470612, 0.545406, 0.679968, 0.824181, 1.34372", \
            "0.121783, 0.184268, 0.227155, 0.291752, 0.327726, 0.359306, 0.404876, 0.444934, 0.507857, 0.577595, 0.704932, 0.842513, 1.34437", \
            "0.13493, 0.202135, 0.248471, 0.318256, 0.357388, 0.391683, 0.441199, 0.48463, 0.548483, 0.613624, 0.734494, 0.865947, 1.35135", \
            "0.147772, 0.219208, 0.268768, 0.343332, 0.385332, 0.422241, 0.475401, 0.522192, 0.590389, 0.652139, 0.767118, 0.893371, 1.36283", \
            "0.172602, 0.251731, 0.306894, 0.390288, 0.437516, 0.478843, 0.539056, 0.591673, 0.668281, 0.735759, 0.840599, 0.957371, 1.39911", \
            "0.196613, 0.282429, 0.342646, 0.433955, 0.485703, 0.531256, 0.597669, 0.655832, 0.740424, 0.814322, 0.922456, 1.0294, 1.44597", \
            "0.2201, 0.311762, 0.376611, 0.475115, 0.53113, 0.58045, 0.652266, 0.715534, 0.807642, 0.887886, 1.00496, 1.10864, 1.50298", \
            "0.243161, 0.340103, 0.409174, 0.514418, 0.574005, 0.627054, 0.704058, 0.771845, 0.871037, 0.957252, 1.0829, 1.19289, 1.56682" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0185133, 0.033167, 0.0472202, 0.0749516, 0.0941887, 0.113408, 0.145159, 0.176899, 0.230032, 0.283144, 0.371648, 0.460161, 0.607711, 0.755195", \
            "0.025088, 0.041083, 0.0551583, 0.0830083, 0.102285, 0.12152, 0.15331, 0.18507, 0.238221, 0.291345, 0.379861, 0.468407, 0.615916, 0.763414", \
            "0.029652, 0.0491783, 0.0632301, 0.0910761, 0.110375, 0.129627, 0.16143, 0.193211, 0.246365, 0.299518, 0.388056, 0.476592, 0.624141, 0.771612", \
            "0.0332263, 0.0563559, 0.0713628, 0.0991861, 0.118486, 0.137755, 0.16957, 0.201348, 0.254523, 0.307671, 0.396221, 0.484752, 0.632264, 0.779782", \
            "0.0361951, 0.0625423, 0.0795072, 0.107344, 0.126642, 0.145901, 0.17772, 0.209509, 0.262685, 0.315827, 0.404385, 0.492918, 0.640444, 0.787974", \
            "0.0387507, 0.0679537, 0.08683, 0.115478, 0.134765, 0.15402, 0.185821, 0.217605, 0.270786, 0.323939, 0.412508, 0.501033, 0.648581, 0.796116", \
            "0.0410426, 0.0728156, 0.0934643, 0.123658, 0.142904, 0.162148, 0.193955, 0.225731, 0.278909, 0.33207, 0.420633, 0.509164, 0.656685, 0.804232", \
            "0.0430911, 0.0772579, 0.0995876, 0.13188, 0.151075, 0.170305, 0.202095, 0.233865, 0.287034, 0.340192, 0.428748, 0.517281, 0.664829, 0.812342", \
            "0.0449174, 0.0813603, 0.105247, 0.139837, 0.159259, 0.178472, 0.210245, 0.242009, 0.295168, 0.348306, 0.436858, 0.525403, 0.672946, 0.820472", \
            "0.0482115, 0.0887607, 0.115545, 0.154422, 0.175718, 0.194945, 0.226661, 0.258392, 0.311537, 0.364676, 0.453206, 0.541744, 0.689234, 0.836756", \
            "0.0510605, 0.0952815, 0.124746, 0.167558, 0.191037, 0.211484, 0.243142, 0.274832, 0.32793, 0.381047, 0.469575, 0.558086, 0.705596, 0.85314", \
            "0.0535659, 0.101168, 0.133015, 0.179576, 0.205053, 0.227268, 0.259641, 0.291286, 0.344374, 0.39746, 0.485971, 0.574475, 0.722002, 0.86947", \
            "0.0557953, 0.106495, 0.140602, 0.190608, 0.21805, 0.24192, 0.276213, 0.307801, 0.360832, 0.413885, 0.502347, 0.590835, 0.738338, 0.885818", \
            "0.0596362, 0.115975, 0.154196, 0.210547, 0.241565, 0.268603, 0.307366, 0.341061, 0.393909, 0.446887, 0.535276, 0.623716, 0.77115, 0.918629", \
            "0.0628266, 0.124229, 0.166108, 0.228189, 0.262492, 0.292401, 0.335251, 0.372506, 0.42705, 0.479966, 0.568277, 0.656639, 0.804028, 0.951442", \
            "0.065547, 0.131543, 0.176768, 0.244076, 0.281406, 0.31398, 0.360725, 0.401297, 0.460151, 0.513131, 0.601378, 0.689665, 0.836977, 0.984348", \
            "0.0679292, 0.138109, 0.18641, 0.25858, 0.29872, 0.333737, 0.384171, 0.427896, 0.491345, 0.54641, 0.634395, 0.7227, 0.869929, 1.01725", \
            "0.0717945, 0.149587, 0.203406, 0.284344, 0.329595, 0.369202, 0.426257, 0.475866, 0.547775, 0.610059, 0.700802, 0.788896, 0.935942, 1.08313", \
            "0.0748207, 0.159327, 0.218093, 0.306859, 0.356661, 0.400383, 0.463494, 0.518447, 0.598194, 0.667219, 0.766669, 0.855245, 1.00205, 1.14917", \
            "0.0772127, 0.167805, 0.231059, 0.326943, 0.3809, 0.428373, 0.497013, 0.55693, 0.643866, 0.719324, 0.827805, 0.921754, 1.06824, 1.21526", \
            "0.0791317, 0.17527, 0.242678, 0.345089, 0.402873, 0.453832, 0.5276, 0.592062, 0.685863, 0.767177, 0.884275, 0.985592, 1.13461, 1.28151", \
            "0.0818573, 0.18793, 0.262743, 0.376963, 0.441668, 0.498852, 0.581936, 0.65478, 0.761004, 0.853236, 0.986252, 1.10127, 1.2668, 1.41423", \
            "0.0835081, 0.198288, 0.2797, 0.404475, 0.475268, 0.538032, 0.629527, 0.709778, 0.827099, 0.929351, 1.07681, 1.20449, 1.38827, 1.54698", \
            "0.0843711, 0.206972, 0.294333, 0.428542, 0.505002, 0.572837, 0.671699, 0.758853, 0.886492, 0.997788, 1.15871, 1.2981, 1.49867, 1.67237", \
            "0.0846134, 0.214304, 0.307105, 0.450192, 0.53171, 0.604128, 0.709968, 0.803392, 0.940458, 1.06021, 1.2336, 1.38405, 1.60063, 1.78787" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.00966603, 0.0279905, 0.0469443, 0.0847926, 0.111133, 0.13753, 0.181149, 0.224765, 0.297771, 0.37085, 0.492579, 0.614323, 0.817231, 1.02019", \
            "0.01448, 0.0288619, 0.0469213, 0.084799, 0.111156, 0.137509, 0.18113, 0.224759, 0.297813, 0.370854, 0.49257, 0.614338, 0.817232, 1.02012", \
            "0.0189399, 0.0319847, 0.0480287, 0.0847523, 0.11116, 0.137523, 0.181135, 0.224763, 0.297804, 0.370824, 0.492598, 0.614323, 0.817227, 1.02014", \
            "0.0227243, 0.0362799, 0.0506725, 0.0851018, 0.111114, 0.137528, 0.181147, 0.224763, 0.297798, 0.370847, 0.492594, 0.614363, 0.817238, 1.02014", \
            "0.0261352, 0.0415646, 0.0543276, 0.0864826, 0.111455, 0.13751, 0.181123, 0.224752, 0.297808, 0.37084, 0.492594, 0.614313, 0.817233, 1.02014", \
            "0.0294149, 0.0465432, 0.0587048, 0.0887791, 0.112641, 0.137791, 0.181154, 0.224771, 0.297811, 0.370824, 0.492599, 0.614323, 0.817224, 1.02014", \
            "0.0325118, 0.0512117, 0.0634812, 0.0917773, 0.114576, 0.13887, 0.18115, 0.224776, 0.297792, 0.370854, 0.492596, 0.61434, 0.817253, 1.02014", \
            "0.0353833, 0.0556737, 0.0687863, 0.095253, 0.117081, 0.14053, 0.181658, 0.224736, 0.29781, 0.370858, 0.492598, 0.614337, 0.817232, 1.02014", \
            "0.0382329, 0.0598934, 0.0739008, 0.0992016, 0.120077, 0.142778, 0.18278, 0.22491, 0.297803, 0.370851, 0.492592, 0.614344, 0.81723, 1.02014", \
            "0.0435951, 0.0679274, 0.0835877, 0.108121, 0.127331, 0.148476, 0.186377, 0.226728, 0.297785, 0.370858, 0.492602, 0.614338, 0.81722, 1.02013", \
            "0.0485525, 0.0754232, 0.0927029, 0.11812, 0.135809, 0.155548, 0.191442, 0.230073, 0.298781, 0.370805, 0.492602, 0.614348, 0.817222, 1.02014", \
            "0.0533464, 0.082534, 0.101276, 0.128735, 0.145182, 0.16368, 0.197712, 0.234713, 0.301157, 0.371299, 0.492618, 0.61434, 0.817266, 1.02016", \
            "0.057918, 0.0892909, 0.109442, 0.138814, 0.155303, 0.172626, 0.20493, 0.24041, 0.304709, 0.372965, 0.492545, 0.614345, 0.817254, 1.02016", \
            "0.0666248, 0.101973, 0.124853, 0.157926, 0.176246, 0.192545, 0.22172, 0.254412, 0.314522, 0.379293, 0.49397, 0.614298, 0.817245, 1.02014", \
            "0.0748312, 0.113937, 0.139185, 0.175779, 0.195872, 0.213649, 0.24067, 0.27087, 0.327216, 0.388748, 0.49885, 0.615329, 0.817217, 1.02009", \
            "0.0827732, 0.12519, 0.152703, 0.192568, 0.214453, 0.233584, 0.261513, 0.289249, 0.342231, 0.400707, 0.506489, 0.61917, 0.817157, 1.02015", \
            "0.090401, 0.135977, 0.165541, 0.208531, 0.23207, 0.252618, 0.282451, 0.309249, 0.359046, 0.414659, 0.516206, 0.625448, 0.818475, 1.02016", \
            "0.104872, 0.156232, 0.189718, 0.238493, 0.26517, 0.28837, 0.321873, 0.351271, 0.396705, 0.447131, 0.541167, 0.643717, 0.82732, 1.02161", \
            "0.118776, 0.175277, 0.2123, 0.266304, 0.295883, 0.321645, 0.358663, 0.390968, 0.43835, 0.484343, 0.571403, 0.667937, 0.842826, 1.02973", \
            "0.132175, 0.193389, 0.233681, 0.29253, 0.324834, 0.352941, 0.3933, 0.428436, 0.479627, 0.525068, 0.605969, 0.69661, 0.863397, 1.04337", \
            "0.145164, 0.210773, 0.254124, 0.317452, 0.352296, 0.382579, 0.426199, 0.463965, 0.519087, 0.567316, 0.643671, 0.729368, 0.888233, 1.06162", \
            "0.170351, 0.243767, 0.292676, 0.364365, 0.403848, 0.438315, 0.487785, 0.530745, 0.593055, 0.647218, 0.726194, 0.802985, 0.948, 1.10884", \
            "0.194685, 0.275004, 0.328929, 0.408213, 0.451878, 0.490113, 0.545078, 0.592726, 0.661777, 0.721772, 0.808488, 0.884782, 1.01773, 1.167", \
            "0.218396, 0.30495, 0.363446, 0.449688, 0.497318, 0.538973, 0.598844, 0.65108, 0.726453, 0.791761, 0.886242, 0.968608, 1.09474, 1.2344", \
            "0.241714, 0.333821, 0.396651, 0.489469, 0.540788, 0.585523, 0.650066, 0.706243, 0.787813, 0.858341, 0.960101, 1.0485, 1.17769, 1.30814" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.00419612, 0.00450085, 0.00459725, 0.00467578, 0.0046977, 0.00471333, 0.00472748, 0.00473747, 0.00474946, 0.00475458, 0.00475782, 0.00475955, 0.00472845", \
            "0.00420046, 0.00438865, 0.00450052, 0.00460903, 0.00464668, 0.00467236, 0.00469922, 0.00471699, 0.00473552, 0.00474664, 0.00475699, 0.00475988, 0.00474011", \
            "0.00423857, 0.00434153, 0.00444054, 0.0045579, 0.00460226, 0.00463191, 0.0046675, 0.00469155, 0.00471621, 0.00473311, 0.00474734, 0.00475335, 0.0047378", \
            "0.0042837, 0.00433394, 0.00441047, 0.00451694, 0.00457089, 0.00460526, 0.00464409, 0.00467067, 0.00470078, 0.00471965, 0.00473976, 0.00474751, 0.00473637", \
            "0.00434897, 0.00435158, 0.00440378, 0.00449942, 0.0045418, 0.00458006, 0.00462979, 0.00465333, 0.00468616, 0.00470714, 0.00472875, 0.00473987, 0.00473288", \
            "0.00442805, 0.00438732, 0.00441105, 0.00448939, 0.00453052, 0.00456312, 0.00460135, 0.00463884, 0.00467453, 0.00469486, 0.00471672, 0.00472941, 0.00472677", \
            "0.0045145, 0.00442799, 0.00442796, 0.00448341, 0.00452688, 0.00455694, 0.00459254, 0.00462191, 0.00465779, 0.00468369, 0.00470993, 0.00472316, 0.0047233", \
            "0.00460296, 0.00447522, 0.00445989, 0.00449329, 0.00451946, 0.00455561, 0.00458919, 0.0046181, 0.0046539, 0.00467768, 0.00470417, 0.00471977, 0.00472172", \
            "0.00469669, 0.00453194, 0.00449985, 0.00450926, 0.00452953, 0.00454812, 0.00459106, 0.00461626, 0.00464845, 0.00467385, 0.00470076, 0.00471624, 0.00471897", \
            "0.00489446, 0.00465867, 0.0045892, 0.00455038, 0.00456312, 0.00457075, 0.00458738, 0.00461749, 0.00464892, 0.00466972, 0.00469644, 0.00471172, 0.00471858", \
            "0.00510399, 0.00480537, 0.00469331, 0.00461681, 0.00460604, 0.00460934, 0.00461424, 0.00462472, 0.00465696, 0.00467364, 0.00469463, 0.00470326, 0.00471008", \
            "0.00532066, 0.00495935, 0.00481588, 0.00470043, 0.00466623, 0.00465697, 0.00465109, 0.00465227, 0.00466356, 0.00467649, 0.00469701, 0.00470837, 0.00471245", \
            "0.00554199, 0.00512442, 0.00494841, 0.00479572, 0.00474234, 0.00470917, 0.00469892, 0.00468914, 0.00469132, 0.00469681, 0.00470998, 0.00471816, 0.00471723", \
            "0.00600198, 0.00547361, 0.00523956, 0.00500091, 0.00492424, 0.00486351, 0.00480712, 0.00477216, 0.00476213, 0.00476217, 0.00474938, 0.0047474, 0.00473426", \
            "0.00647336, 0.00585012, 0.00555457, 0.00525068, 0.00512191, 0.00504142, 0.00495895, 0.00490106, 0.00484635, 0.00481582, 0.00480283, 0.0048009, 0.00476398", \
            "0.00695833, 0.0062428, 0.00589133, 0.00551319, 0.00536018, 0.00524814, 0.00512536, 0.00503672, 0.00496562, 0.00492266, 0.00486606, 0.00483407, 0.00478141", \
            "0.00744572, 0.00665186, 0.00624579, 0.0058023, 0.00561038, 0.00547461, 0.00531697, 0.00521085, 0.00509087, 0.00501724, 0.00495939, 0.00491013, 0.00482919", \
            "0.00844208, 0.0075007, 0.00699371, 0.00641548, 0.00616053, 0.00597858, 0.00575617, 0.00558726, 0.00539965, 0.00529402, 0.00516026, 0.00507587, 0.00494521", \
            "0.00945701, 0.00838444, 0.00778299, 0.00708246, 0.00676342, 0.00652824, 0.00623367, 0.00601354, 0.00577845, 0.00560016, 0.0054116, 0.00529825, 0.00506832", \
            "0.0104801, 0.00929285, 0.00860925, 0.00778654, 0.00740961, 0.00712185, 0.00676083, 0.00649786, 0.00618128, 0.00596022, 0.00571503, 0.00554304, 0.00525", \
            "0.0115114, 0.0102252, 0.00945822, 0.00851588, 0.00808419, 0.00775058, 0.00731999, 0.00702207, 0.00662878, 0.00635668, 0.00603287, 0.00582465, 0.00542364", \
            "0.0135927, 0.0121275, 0.0112226, 0.0100626, 0.00952352, 0.009087, 0.00854383, 0.00812847, 0.00760779, 0.00723575, 0.00679238, 0.00647856, 0.00587587", \
            "0.0156934, 0.0140789, 0.0130438, 0.0116885, 0.0110424, 0.0105223, 0.00985584, 0.00934723, 0.00869484, 0.0082119, 0.00763943, 0.0072222, 0.00641916", \
            "0.0178058, 0.0160595, 0.0149161, 0.013377, 0.0126263, 0.0120295, 0.0112366, 0.0106415, 0.00986152, 0.00927522, 0.00856356, 0.00804913, 0.00702909", \
            "0.0199309, 0.0180669, 0.0168217, 0.0151166, 0.014265, 0.0135893, 0.0126884, 0.0119915, 0.0110924, 0.0104018, 0.00955931, 0.00894579, 0.0076909" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00116148, -0.000867059, -0.000780693, -0.000714965, -0.0006949, -0.000682915, -0.000670168, -0.000661128, -0.000653733, -0.0006485, -0.000642769, -0.000640508, -0.000638226, -0.000635315", \
            "-0.00124178, -0.00100889, -0.000894751, -0.000794882, -0.000761259, -0.000739839, -0.000716765, -0.000702278, -0.000687556, -0.000678247, -0.00066808, -0.000663135, -0.00065715, -0.000653235", \
            "-0.00124448, -0.00107418, -0.000963058, -0.000849596, -0.000807694, -0.000779788, -0.000750099, -0.000730812, -0.000710428, -0.00069751, -0.00068399, -0.000676268, -0.00066754, -0.0006627", \
            "-0.00120382, -0.00109805, -0.00100141, -0.000886616, -0.000842199, -0.000810457, -0.000775667, -0.000752589, -0.000728089, -0.000712459, -0.000696163, -0.000685815, -0.00067617, -0.000669592", \
            "-0.00114389, -0.0010959, -0.00101774, -0.000912822, -0.00086606, -0.000832737, -0.000795567, -0.00077051, -0.000742902, -0.000725219, -0.000706597, -0.000694847, -0.000683236, -0.000676011", \
            "-0.00106954, -0.00107378, -0.00101894, -0.000925851, -0.000882079, -0.000849511, -0.000809525, -0.000783616, -0.000754816, -0.000735682, -0.000715668, -0.000702791, -0.000689568, -0.000681199", \
            "-0.000987945, -0.00103896, -0.00100765, -0.000932631, -0.00088913, -0.000858366, -0.000820788, -0.000794001, -0.000763437, -0.000743806, -0.00072207, -0.000708155, -0.000693316, -0.000684979", \
            "-0.000900063, -0.000995553, -0.000984524, -0.000926178, -0.000889694, -0.000861382, -0.000824948, -0.000799619, -0.000768863, -0.000748569, -0.000726425, -0.000712052, -0.000696962, -0.000687719", \
            "-0.000806986, -0.000943355, -0.000953839, -0.000915449, -0.000886181, -0.000858893, -0.000826768, -0.000801988, -0.000772359, -0.000752074, -0.000729675, -0.00071513, -0.000699666, -0.000690146", \
            "-0.000609011, -0.00082001, -0.000872364, -0.000876757, -0.000861111, -0.000845496, -0.000818523, -0.000797718, -0.00077186, -0.000753246, -0.000731747, -0.000717673, -0.000701768, -0.000692503", \
            "-0.000399742, -0.000680944, -0.000770159, -0.000818308, -0.000817709, -0.000812167, -0.000798607, -0.000782711, -0.000763036, -0.000747639, -0.000730246, -0.000717125, -0.000702544, -0.00069326", \
            "-0.000182682, -0.000525782, -0.000653019, -0.000741761, -0.000762432, -0.000764804, -0.000764713, -0.000759203, -0.000746426, -0.000735068, -0.000720384, -0.000709865, -0.000697709, -0.000689564", \
            "3.9663e-05, -0.000360498, -0.00052389, -0.000654387, -0.000691637, -0.000710466, -0.00072079, -0.000723711, -0.000720609, -0.000715017, -0.000705838, -0.000697768, -0.000689513, -0.000683345", \
            "0.000501385, -6.30892e-06, -0.000233951, -0.000447965, -0.00051883, -0.000564573, -0.000608782, -0.000632814, -0.000650334, -0.000657169, -0.000663952, -0.000665438, -0.000665129, -0.000664017", \
            "0.000976527, 0.000373842, 8.62186e-05, -0.000204933, -0.000315451, -0.000386593, -0.000463552, -0.000510565, -0.000557307, -0.000583343, -0.000608377, -0.000616956, -0.000628776, -0.00063619", \
            "0.00146075, 0.000773304, 0.000428637, 6.14854e-05, -8.20472e-05, -0.000184605, -0.000295252, -0.000370184, -0.000441269, -0.000485421, -0.000531985, -0.00055935, -0.000584526, -0.000599009", \
            "0.00195438, 0.00118652, 0.000787237, 0.000350458, 0.000167104, 3.68801e-05, -0.000104622, -0.000203126, -0.000310038, -0.000375496, -0.000442884, -0.000484511, -0.000526192, -0.000551511", \
            "0.00295489, 0.002048, 0.0015476, 0.000976094, 0.00072777, 0.000541634, 0.000328267, 0.000176669, 6.99775e-06, -0.000105053, -0.000228088, -0.000305287, -0.000387442, -0.000432544", \
            "0.00397082, 0.00294153, 0.00235294, 0.00165143, 0.00133933, 0.00110427, 0.000817471, 0.000613181, 0.000375437, 0.000215583, 3.43159e-05, -8.27878e-05, -0.000208652, -0.000290175", \
            "0.00499667, 0.00386271, 0.00318871, 0.00236693, 0.00199431, 0.00170741, 0.00135108, 0.0010959, 0.000782008, 0.000576136, 0.000336235, 0.000172389, -2.274e-06, -0.000114003", \
            "0.00603173, 0.00480159, 0.00405369, 0.00311593, 0.00267968, 0.00234449, 0.00192613, 0.00161391, 0.00124096, 0.000978117, 0.000672047, 0.000462934, 0.000234294, 8.3911e-05", \
            "0.00812184, 0.00672547, 0.00584061, 0.0046938, 0.0041441, 0.00371682, 0.00316866, 0.0027563, 0.0022439, 0.00186203, 0.00142906, 0.00112723, 0.000785498, 0.000550501", \
            "0.0102265, 0.00869078, 0.00768929, 0.00635114, 0.00569671, 0.00517717, 0.00451032, 0.00399291, 0.00334425, 0.00287205, 0.00229166, 0.00188492, 0.00142357, 0.00109826", \
            "0.0123424, 0.0106841, 0.00957972, 0.00806631, 0.00731713, 0.00671147, 0.00592045, 0.00531225, 0.00453394, 0.00394368, 0.00324102, 0.00273037, 0.00214034, 0.00172713", \
            "0.0144674, 0.0127047, 0.0115043, 0.00983603, 0.00899036, 0.00830085, 0.00740072, 0.00669404, 0.00579122, 0.00510479, 0.00425734, 0.00364255, 0.00291025, 0.0024154" );
        }
      }
    }
  }
}
