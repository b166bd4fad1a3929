library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner typ_1p20V_125C at commit 3fa7edc, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 2409.05;
    leakage_power () {
      when : "A";
      value : 3472.92;
    }
    leakage_power () {
      when : "!A";
      value : 1345.19;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00369933;
      rise_capacitance : 0.00368858;
      fall_capacitance : 0.00371008;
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
          values ( "0.0191332, 0.0360308, 0.0522902, 0.0844583, 0.106753, 0.129018, 0.16581, 0.202574, 0.264119, 0.325648, 0.428178, 0.530703, 0.872421", \
            "0.0255523, 0.0434589, 0.0597458, 0.0920052, 0.114334, 0.136643, 0.173466, 0.210261, 0.271833, 0.333378, 0.43593, 0.538463, 0.880202", \
            "0.0297038, 0.0511212, 0.0673671, 0.0995968, 0.121957, 0.144269, 0.181115, 0.217929, 0.279516, 0.341075, 0.443642, 0.546185, 0.887941", \
            "0.0329423, 0.0582174, 0.075074, 0.107256, 0.129618, 0.151925, 0.18879, 0.225606, 0.287206, 0.348776, 0.45135, 0.553903, 0.89567", \
            "0.0356226, 0.0641164, 0.0828208, 0.11498, 0.137313, 0.159629, 0.196484, 0.233301, 0.294912, 0.356484, 0.459066, 0.561622, 0.903398", \
            "0.037941, 0.069265, 0.0900283, 0.122673, 0.144992, 0.167297, 0.204138, 0.240963, 0.302569, 0.36414, 0.466729, 0.569285, 0.91107", \
            "0.0400261, 0.0738789, 0.0964664, 0.130384, 0.152702, 0.174982, 0.211825, 0.248637, 0.310235, 0.371813, 0.474397, 0.576958, 0.918743", \
            "0.0418388, 0.0780655, 0.102353, 0.138138, 0.160423, 0.182701, 0.219524, 0.256322, 0.317922, 0.379492, 0.482074, 0.584634, 0.926419", \
            "0.0435308, 0.0819042, 0.107793, 0.145871, 0.168163, 0.190434, 0.227234, 0.264032, 0.325617, 0.387179, 0.48976, 0.592315, 0.9341", \
            "0.0465008, 0.0887943, 0.117596, 0.160167, 0.183733, 0.20599, 0.242771, 0.279537, 0.341099, 0.402648, 0.505209, 0.607759, 0.94953", \
            "0.0490735, 0.0948598, 0.12628, 0.172926, 0.198787, 0.221573, 0.258341, 0.295091, 0.356617, 0.418146, 0.520689, 0.623223, 0.964976", \
            "0.0513435, 0.100317, 0.134096, 0.184497, 0.212487, 0.237009, 0.273934, 0.31067, 0.372172, 0.433676, 0.536192, 0.63871, 0.980434", \
            "0.053375, 0.105246, 0.141222, 0.195111, 0.225102, 0.251378, 0.289543, 0.326271, 0.387748, 0.449232, 0.551716, 0.654217, 0.995907", \
            "0.0568475, 0.114015, 0.15392, 0.214138, 0.247807, 0.277332, 0.319977, 0.357561, 0.419024, 0.480464, 0.582889, 0.685343, 1.02695", \
            "0.0597629, 0.121615, 0.165007, 0.230857, 0.267844, 0.300329, 0.347286, 0.388344, 0.450336, 0.511754, 0.614128, 0.716531, 1.05804", \
            "0.0622533, 0.128363, 0.174899, 0.245842, 0.285845, 0.321057, 0.372005, 0.416565, 0.481644, 0.543083, 0.645416, 0.747775, 1.08917", \
            "0.0644073, 0.134407, 0.183855, 0.259465, 0.302247, 0.339978, 0.394648, 0.442498, 0.512301, 0.574418, 0.67674, 0.779061, 1.12035", \
            "0.0679376, 0.144935, 0.199584, 0.283569, 0.33133, 0.373605, 0.435039, 0.488924, 0.567586, 0.636201, 0.73938, 0.841662, 1.18274", \
            "0.0706999, 0.153898, 0.213153, 0.304553, 0.35672, 0.403015, 0.470493, 0.529819, 0.616554, 0.692244, 0.801992, 0.904325, 1.24525", \
            "0.0728969, 0.161675, 0.225114, 0.323209, 0.379361, 0.429286, 0.502229, 0.566515, 0.660676, 0.742924, 0.862173, 0.966977, 1.30784", \
            "0.0746648, 0.168543, 0.235809, 0.340057, 0.39985, 0.453098, 0.531057, 0.599905, 0.70094, 0.78931, 0.917494, 1.02919, 1.3705", \
            "0.0771895, 0.18018, 0.254316, 0.369596, 0.435931, 0.495139, 0.582067, 0.659094, 0.772542, 0.872063, 1.01668, 1.14275, 1.4959", \
            "0.0787526, 0.189713, 0.269937, 0.39499, 0.467112, 0.531593, 0.626449, 0.7107, 0.835147, 0.944633, 1.10409, 1.24327, 1.62125", \
            "0.0796175, 0.197697, 0.283406, 0.417297, 0.494644, 0.563886, 0.665899, 0.756669, 0.891039, 1.00955, 1.18256, 1.33382, 1.74411", \
            "0.0799533, 0.204464, 0.295195, 0.437187, 0.519334, 0.592944, 0.701512, 0.798251, 0.941702, 1.06848, 1.25396, 1.41643, 1.85764" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.0122863, 0.034904, 0.0583055, 0.105153, 0.137801, 0.170438, 0.224455, 0.278448, 0.368893, 0.459329, 0.610055, 0.760782, 1.2632", \
            "0.0171931, 0.0355806, 0.0582758, 0.105147, 0.137777, 0.170441, 0.224452, 0.27846, 0.368886, 0.459327, 0.610055, 0.760783, 1.26321", \
            "0.0221694, 0.0387471, 0.0592041, 0.105123, 0.137788, 0.170451, 0.224438, 0.278463, 0.368894, 0.459323, 0.61005, 0.76078, 1.26321", \
            "0.0260428, 0.0432619, 0.0618396, 0.105273, 0.137804, 0.170447, 0.224452, 0.278453, 0.368895, 0.459329, 0.610054, 0.760781, 1.26321", \
            "0.0295639, 0.0483799, 0.0654411, 0.106576, 0.137899, 0.170429, 0.224455, 0.278455, 0.368887, 0.459329, 0.610055, 0.760783, 1.26321", \
            "0.032673, 0.0537637, 0.0696735, 0.108708, 0.138875, 0.170536, 0.224446, 0.278463, 0.368891, 0.459322, 0.610052, 0.760781, 1.26321", \
            "0.0356387, 0.0585811, 0.0745068, 0.111538, 0.140691, 0.171385, 0.224451, 0.278458, 0.368895, 0.459327, 0.610053, 0.760779, 1.26321", \
            "0.0384753, 0.0630371, 0.0796084, 0.114954, 0.143066, 0.172843, 0.22468, 0.278452, 0.36889, 0.459329, 0.610055, 0.760783, 1.26321", \
            "0.0412244, 0.0672887, 0.0848837, 0.118764, 0.145911, 0.174913, 0.225528, 0.278464, 0.368889, 0.459324, 0.610053, 0.760782, 1.26321", \
            "0.0464154, 0.0753816, 0.0949745, 0.127464, 0.152899, 0.180327, 0.228723, 0.279686, 0.368893, 0.45933, 0.610055, 0.760782, 1.26321", \
            "0.0513535, 0.0827857, 0.104199, 0.1371, 0.161075, 0.187125, 0.233455, 0.282645, 0.369322, 0.459325, 0.61005, 0.760779, 1.26321", \
            "0.0559448, 0.0897258, 0.112832, 0.14742, 0.170137, 0.194954, 0.23942, 0.286938, 0.371165, 0.459401, 0.610055, 0.760783, 1.26321", \
            "0.0604974, 0.0964007, 0.121047, 0.157953, 0.17989, 0.203601, 0.24634, 0.292293, 0.374242, 0.460489, 0.610054, 0.760781, 1.26321", \
            "0.0690231, 0.108875, 0.136302, 0.177485, 0.200709, 0.222668, 0.262437, 0.305579, 0.383275, 0.465842, 0.610607, 0.760783, 1.26321", \
            "0.0771416, 0.120495, 0.15047, 0.19551, 0.220874, 0.243349, 0.280697, 0.321417, 0.395334, 0.474495, 0.614367, 0.761016, 1.26321", \
            "0.0848652, 0.131506, 0.163724, 0.212392, 0.239764, 0.263994, 0.300453, 0.339119, 0.409662, 0.485715, 0.621012, 0.763705, 1.26321", \
            "0.0924216, 0.14199, 0.176332, 0.228324, 0.257581, 0.283447, 0.32126, 0.358175, 0.425745, 0.498961, 0.629985, 0.768949, 1.26321", \
            "0.106817, 0.16178, 0.199948, 0.257937, 0.290702, 0.319623, 0.361786, 0.399116, 0.461791, 0.530042, 0.653368, 0.785457, 1.26352", \
            "0.120633, 0.180382, 0.221968, 0.285304, 0.321216, 0.352955, 0.399156, 0.439955, 0.501415, 0.565632, 0.682277, 0.808171, 1.26921", \
            "0.133948, 0.198069, 0.242807, 0.311029, 0.349782, 0.384081, 0.434064, 0.478113, 0.543165, 0.604338, 0.715245, 0.835582, 1.28085", \
            "0.146962, 0.215013, 0.262703, 0.335415, 0.376794, 0.413485, 0.466979, 0.514124, 0.583573, 0.645227, 0.751288, 0.866668, 1.2973", \
            "0.172235, 0.247342, 0.300309, 0.381219, 0.427302, 0.468267, 0.528153, 0.581004, 0.658718, 0.727185, 0.829795, 0.936938, 1.34142", \
            "0.196806, 0.277998, 0.335681, 0.423958, 0.474267, 0.519033, 0.584608, 0.642593, 0.727924, 0.802963, 0.912998, 1.01474, 1.39693", \
            "0.220912, 0.307422, 0.36941, 0.46441, 0.518583, 0.5668, 0.63752, 0.700178, 0.792516, 0.873717, 0.992516, 1.09739, 1.46088", \
            "0.244664, 0.335904, 0.401802, 0.503039, 0.560803, 0.612223, 0.687673, 0.754606, 0.853432, 0.94041, 1.06754, 1.17949, 1.5312" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0182022, 0.0325771, 0.046381, 0.0735963, 0.0924721, 0.111327, 0.142473, 0.173606, 0.225718, 0.277815, 0.364638, 0.451451, 0.596134, 0.740813", \
            "0.024608, 0.0404103, 0.0542127, 0.081541, 0.100452, 0.119324, 0.150509, 0.181662, 0.233792, 0.285907, 0.372741, 0.459563, 0.604255, 0.748939", \
            "0.0291062, 0.048421, 0.062208, 0.0895117, 0.108443, 0.127333, 0.158529, 0.189691, 0.241838, 0.293961, 0.380805, 0.467636, 0.612334, 0.757023", \
            "0.0326905, 0.0554095, 0.0702826, 0.0975451, 0.116466, 0.135364, 0.166561, 0.197734, 0.249889, 0.302015, 0.388869, 0.475702, 0.620405, 0.765097", \
            "0.0357225, 0.0614667, 0.0782912, 0.105639, 0.124544, 0.143424, 0.174626, 0.205796, 0.257948, 0.310081, 0.396935, 0.483771, 0.628477, 0.77317", \
            "0.0383791, 0.066778, 0.0854431, 0.113702, 0.132591, 0.151463, 0.182648, 0.213809, 0.265964, 0.318092, 0.404947, 0.491784, 0.636491, 0.781184", \
            "0.0408001, 0.0715756, 0.0919282, 0.121818, 0.140665, 0.15952, 0.190689, 0.221847, 0.27399, 0.326115, 0.412968, 0.499801, 0.644507, 0.789201", \
            "0.0429976, 0.0759836, 0.0979235, 0.129948, 0.14878, 0.167609, 0.198758, 0.229899, 0.28203, 0.33415, 0.420994, 0.507827, 0.652529, 0.797221", \
            "0.0449904, 0.0800705, 0.103483, 0.137733, 0.156907, 0.17572, 0.206838, 0.237965, 0.290084, 0.342192, 0.429031, 0.515858, 0.660556, 0.805245", \
            "0.0486585, 0.087507, 0.113628, 0.151987, 0.173143, 0.192061, 0.223124, 0.25421, 0.306289, 0.358375, 0.445187, 0.532001, 0.676686, 0.821367", \
            "0.0519223, 0.0941548, 0.122739, 0.164847, 0.188111, 0.208428, 0.239468, 0.270512, 0.322537, 0.374595, 0.461375, 0.548169, 0.692834, 0.837504", \
            "0.0548705, 0.100206, 0.131012, 0.176612, 0.201828, 0.223856, 0.25586, 0.28686, 0.33883, 0.390849, 0.477593, 0.564361, 0.709002, 0.853657", \
            "0.0575667, 0.105741, 0.138645, 0.187494, 0.214547, 0.238197, 0.272246, 0.303247, 0.355161, 0.407136, 0.493837, 0.580578, 0.725189, 0.869825", \
            "0.0623902, 0.115752, 0.152429, 0.207196, 0.237652, 0.26429, 0.302665, 0.336124, 0.38798, 0.439868, 0.526462, 0.613137, 0.757675, 0.902266", \
            "0.0666342, 0.124629, 0.164671, 0.224755, 0.25829, 0.287661, 0.329999, 0.36692, 0.420906, 0.472702, 0.559183, 0.645776, 0.790229, 0.934764", \
            "0.0704558, 0.132649, 0.175754, 0.240686, 0.277033, 0.308929, 0.354948, 0.395095, 0.453498, 0.505622, 0.591982, 0.67849, 0.822844, 0.967314", \
            "0.0739568, 0.139983, 0.185924, 0.255331, 0.294288, 0.328525, 0.377983, 0.421155, 0.483969, 0.53861, 0.624856, 0.71127, 0.855516, 0.999914", \
            "0.0801403, 0.153102, 0.204148, 0.281623, 0.325298, 0.363784, 0.419517, 0.468259, 0.539228, 0.600953, 0.690712, 0.776944, 0.920955, 1.06519", \
            "0.0855655, 0.164659, 0.220238, 0.304923, 0.352808, 0.395094, 0.456469, 0.510252, 0.588664, 0.656901, 0.755548, 0.84281, 0.986581, 1.13064", \
            "0.0904267, 0.175047, 0.234746, 0.325966, 0.377685, 0.423433, 0.489959, 0.548355, 0.633628, 0.707908, 0.815307, 0.908635, 1.05237, 1.19623", \
            "0.0948504, 0.18452, 0.247995, 0.345247, 0.400497, 0.449435, 0.52071, 0.583379, 0.675032, 0.75496, 0.870581, 0.971044, 1.11828, 1.26196", \
            "0.102687, 0.201382, 0.271655, 0.379744, 0.441364, 0.496061, 0.575919, 0.64632, 0.749556, 0.839807, 0.970574, 1.08426, 1.24847, 1.39375", \
            "0.109566, 0.216163, 0.292449, 0.410169, 0.477454, 0.537279, 0.624786, 0.702088, 0.815694, 0.915229, 1.05972, 1.18548, 1.36719, 1.52498", \
            "0.115742, 0.22939, 0.31111, 0.437554, 0.509972, 0.57445, 0.668904, 0.752476, 0.875515, 0.983522, 1.1406, 1.27751, 1.47546, 1.64737", \
            "0.121384, 0.241424, 0.328111, 0.462553, 0.539695, 0.608455, 0.709298, 0.798643, 0.930378, 1.0462, 1.21493, 1.36221, 1.57537, 1.76054" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.00961979, 0.027498, 0.0461067, 0.0832643, 0.109123, 0.135039, 0.177863, 0.220686, 0.29239, 0.364106, 0.483633, 0.603159, 0.802369, 1.00158", \
            "0.0145045, 0.0285032, 0.0460834, 0.0832707, 0.109146, 0.135019, 0.177846, 0.220677, 0.292393, 0.36411, 0.483629, 0.603159, 0.80237, 1.00158", \
            "0.0188607, 0.031762, 0.0473674, 0.0832239, 0.10915, 0.135035, 0.177856, 0.220682, 0.292398, 0.364103, 0.483634, 0.603154, 0.802365, 1.00158", \
            "0.0225451, 0.036149, 0.0501499, 0.0836972, 0.109119, 0.135038, 0.177863, 0.220686, 0.292386, 0.364108, 0.48363, 0.603159, 0.80237, 1.00158", \
            "0.025866, 0.0414281, 0.0539091, 0.0852425, 0.109586, 0.135013, 0.177841, 0.220673, 0.292395, 0.364109, 0.483631, 0.603158, 0.802369, 1.00158", \
            "0.029074, 0.0462667, 0.0583566, 0.0876576, 0.110918, 0.135455, 0.177861, 0.220685, 0.292396, 0.3641, 0.483634, 0.603156, 0.802367, 1.00158", \
            "0.0321097, 0.0508161, 0.0631803, 0.0907698, 0.112983, 0.136682, 0.177933, 0.220683, 0.292385, 0.364109, 0.483627, 0.60316, 0.80237, 1.00158", \
            "0.0349303, 0.0551647, 0.0684406, 0.0943234, 0.115611, 0.13847, 0.178596, 0.220675, 0.292398, 0.364108, 0.483633, 0.603155, 0.802367, 1.00158", \
            "0.0377359, 0.0592601, 0.0734221, 0.0983607, 0.118715, 0.140847, 0.179868, 0.220984, 0.292391, 0.364105, 0.483633, 0.603158, 0.802369, 1.00158", \
            "0.0430271, 0.0670699, 0.0828687, 0.107391, 0.126141, 0.146756, 0.183717, 0.223058, 0.292448, 0.364102, 0.483634, 0.603154, 0.802365, 1.00158", \
            "0.0479481, 0.0743889, 0.0917045, 0.117418, 0.134727, 0.154005, 0.189009, 0.226695, 0.293744, 0.364109, 0.483632, 0.603157, 0.802369, 1.00158", \
            "0.0527168, 0.0812993, 0.100071, 0.127811, 0.144192, 0.162252, 0.195476, 0.231596, 0.296386, 0.364853, 0.483626, 0.60316, 0.80237, 1.00158", \
            "0.0572675, 0.0879056, 0.108034, 0.137676, 0.154314, 0.171322, 0.20286, 0.2375, 0.30016, 0.366805, 0.483632, 0.603159, 0.802369, 1.00158", \
            "0.0659713, 0.100356, 0.123018, 0.156291, 0.174844, 0.19126, 0.219837, 0.251764, 0.310441, 0.373644, 0.485611, 0.603156, 0.802368, 1.00158", \
            "0.0741974, 0.112112, 0.136995, 0.173635, 0.193964, 0.211916, 0.238959, 0.268485, 0.323532, 0.383579, 0.491008, 0.604692, 0.80237, 1.00158", \
            "0.0821886, 0.123226, 0.150216, 0.189963, 0.212026, 0.231413, 0.259637, 0.287088, 0.33882, 0.395894, 0.49908, 0.609107, 0.802442, 1.00158", \
            "0.0898843, 0.133859, 0.162835, 0.205488, 0.229169, 0.249966, 0.280145, 0.307068, 0.355822, 0.410154, 0.509309, 0.615887, 0.804319, 1.00158", \
            "0.10454, 0.153964, 0.186593, 0.234658, 0.261334, 0.284723, 0.318561, 0.34833, 0.393695, 0.443112, 0.534901, 0.635035, 0.814268, 1.00394", \
            "0.118661, 0.172929, 0.208862, 0.261831, 0.291262, 0.317044, 0.354331, 0.387022, 0.435042, 0.480554, 0.565766, 0.660002, 0.830719, 1.0131", \
            "0.132314, 0.191007, 0.230007, 0.28752, 0.319481, 0.347505, 0.388011, 0.423476, 0.47542, 0.521175, 0.600603, 0.689455, 0.852237, 1.02777", \
            "0.145594, 0.208378, 0.250258, 0.312021, 0.346349, 0.376463, 0.41999, 0.458087, 0.513779, 0.562655, 0.638526, 0.72245, 0.877831, 1.04688", \
            "0.171421, 0.24149, 0.288612, 0.358217, 0.396909, 0.430865, 0.47996, 0.522938, 0.585683, 0.640547, 0.720622, 0.796499, 0.938539, 1.09566", \
            "0.196485, 0.272953, 0.324795, 0.401546, 0.444219, 0.481662, 0.535829, 0.583265, 0.652511, 0.712975, 0.80094, 0.878199, 1.00887, 1.15527", \
            "0.221013, 0.303169, 0.359359, 0.442679, 0.489033, 0.529706, 0.588569, 0.640128, 0.715412, 0.781127, 0.876562, 0.960119, 1.08622, 1.22307", \
            "0.245178, 0.332409, 0.392594, 0.482062, 0.531859, 0.575563, 0.638814, 0.694218, 0.775165, 0.845814, 0.948351, 1.03794, 1.16872, 1.29721" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.3");
          values ( "0.00424089, 0.00453259, 0.00463024, 0.0047065, 0.00473073, 0.00474631, 0.00476177, 0.00477135, 0.00478132, 0.00478614, 0.00479076, 0.00479167, 0.00477105", \
            "0.0042758, 0.00443556, 0.00454149, 0.00464559, 0.00468301, 0.00470783, 0.00473457, 0.00475147, 0.00476924, 0.00478007, 0.0047895, 0.00479285, 0.00477962", \
            "0.00434858, 0.00441196, 0.00449965, 0.00460459, 0.00464729, 0.00467704, 0.00471013, 0.00473195, 0.00475477, 0.0047704, 0.00478345, 0.00479043, 0.00478098", \
            "0.0044295, 0.00443252, 0.00449057, 0.00458171, 0.00462357, 0.00465452, 0.00469038, 0.00471471, 0.00474149, 0.00475832, 0.00477619, 0.00478441, 0.00477874", \
            "0.00453224, 0.0044778, 0.00450453, 0.00457503, 0.00461282, 0.00464208, 0.00467782, 0.004703, 0.00473181, 0.00474985, 0.00476894, 0.00477959, 0.0047765", \
            "0.00464936, 0.0045412, 0.00453625, 0.00458215, 0.0046131, 0.004639, 0.00467222, 0.00469668, 0.00472573, 0.00474378, 0.00476408, 0.00477477, 0.00477546", \
            "0.00477171, 0.00461553, 0.00458142, 0.00460044, 0.00462286, 0.00464384, 0.00467286, 0.00469528, 0.00472206, 0.0047413, 0.00476163, 0.00477234, 0.00477322", \
            "0.00490062, 0.00469657, 0.00464038, 0.0046294, 0.00464174, 0.00465661, 0.00467974, 0.00469904, 0.00472438, 0.00474123, 0.00476037, 0.00477232, 0.00477337", \
            "0.00503512, 0.00478565, 0.00470534, 0.00466604, 0.00466782, 0.00467597, 0.00469227, 0.0047076, 0.0047291, 0.00474476, 0.00476271, 0.00477349, 0.00477352", \
            "0.00531447, 0.00498133, 0.00485614, 0.00476068, 0.00473979, 0.00473233, 0.00473219, 0.00473745, 0.00474935, 0.00475901, 0.00477219, 0.00478064, 0.00477861", \
            "0.00560546, 0.00519598, 0.00502723, 0.00487777, 0.00483311, 0.00480886, 0.00478976, 0.00478277, 0.0047816, 0.00478406, 0.00479008, 0.00479378, 0.00478606", \
            "0.00590424, 0.0054243, 0.00521343, 0.00501333, 0.00494468, 0.00490266, 0.00486292, 0.00484214, 0.00482584, 0.00481871, 0.00481636, 0.00481412, 0.00479837", \
            "0.00620943, 0.00566379, 0.00541296, 0.00516294, 0.00507052, 0.0050105, 0.00494916, 0.00491338, 0.00488089, 0.00486296, 0.00484864, 0.00484045, 0.00481424", \
            "0.00683536, 0.00616987, 0.0058438, 0.00549754, 0.00535893, 0.00526267, 0.00515657, 0.00508851, 0.00501858, 0.00497666, 0.00493599, 0.00491111, 0.00485796", \
            "0.00747531, 0.00670296, 0.00630669, 0.00586851, 0.0056855, 0.00555348, 0.0054019, 0.00529988, 0.00518867, 0.00511916, 0.00504733, 0.00500216, 0.00491604", \
            "0.00812536, 0.00725669, 0.00679454, 0.0062684, 0.00604206, 0.00587513, 0.00567819, 0.00554148, 0.00538875, 0.00528806, 0.00518147, 0.0051136, 0.00498728", \
            "0.00878301, 0.00782674, 0.00730219, 0.00669169, 0.00642323, 0.00622221, 0.00598051, 0.00580889, 0.00561164, 0.00547975, 0.00533601, 0.00524422, 0.0050717", \
            "0.0101137, 0.00900307, 0.00836392, 0.00759358, 0.00724413, 0.00697723, 0.00664769, 0.00640671, 0.00612102, 0.00592194, 0.00570027, 0.00555225, 0.00527765", \
            "0.0114602, 0.0102168, 0.00947426, 0.00855416, 0.00812778, 0.00779741, 0.00738278, 0.00707352, 0.0066976, 0.00643133, 0.00612571, 0.00591783, 0.00552787", \
            "0.012818, 0.0114581, 0.0106216, 0.00956093, 0.00906088, 0.0086693, 0.008172, 0.00779602, 0.00733177, 0.00699711, 0.00660395, 0.0063338, 0.00581763", \
            "0.0141841, 0.0127205, 0.0117982, 0.0106051, 0.0100343, 0.00958368, 0.00900609, 0.00856471, 0.00801395, 0.00760969, 0.00712897, 0.00679293, 0.00614448", \
            "0.0169345, 0.015292, 0.0142182, 0.0127824, 0.0120783, 0.0115149, 0.0107831, 0.0102151, 0.0094935, 0.00895365, 0.00829659, 0.00782634, 0.00689632", \
            "0.0197018, 0.0179089, 0.0167042, 0.0150509, 0.0142235, 0.0135544, 0.0126757, 0.0119863, 0.0110991, 0.0104248, 0.00959379, 0.00898807, 0.00776186", \
            "0.0224807, 0.020558, 0.0192383, 0.0173891, 0.0164473, 0.0156783, 0.0146599, 0.0138536, 0.0128054, 0.0120016, 0.0109978, 0.0102554, 0.00872674", \
            "0.0252682, 0.0232316, 0.0218093, 0.0197821, 0.018734, 0.017871, 0.016719, 0.0158, 0.0145958, 0.0136659, 0.0124917, 0.0116138, 0.00977901" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00120341, -0.000903425, -0.000807979, -0.000735935, -0.000713373, -0.000699252, -0.000684394, -0.000675201, -0.000665636, -0.000659667, -0.000653405, -0.000649407, -0.000645039, -0.000642063", \
            "-0.00125227, -0.00103687, -0.0009225, -0.000818549, -0.000782418, -0.000758793, -0.000733685, -0.000717604, -0.000700753, -0.000690167, -0.000679126, -0.000672173, -0.000664774, -0.000659941", \
            "-0.00122241, -0.00108585, -0.000981347, -0.000869258, -0.000826701, -0.000797821, -0.000766131, -0.000745502, -0.000723395, -0.000709376, -0.000694652, -0.000685365, -0.000675538, -0.000669198", \
            "-0.00114681, -0.00108651, -0.00100409, -0.000898621, -0.00085457, -0.000823528, -0.000788488, -0.000765103, -0.000739587, -0.000723181, -0.000705787, -0.000694754, -0.000683067, -0.000675567", \
            "-0.00105055, -0.0010572, -0.00100185, -0.000911609, -0.000869679, -0.000838868, -0.000803007, -0.000778431, -0.000751121, -0.000733281, -0.00071416, -0.000701937, -0.00068894, -0.000680581", \
            "-0.000938721, -0.00100756, -0.000980567, -0.000910698, -0.000873496, -0.000844804, -0.000810176, -0.000785764, -0.000758043, -0.000739683, -0.000719699, -0.000706804, -0.000693009, -0.000684108", \
            "-0.000818955, -0.000943144, -0.000944228, -0.00089801, -0.000867457, -0.000842343, -0.000810631, -0.000787512, -0.000760625, -0.000742406, -0.000722344, -0.000709259, -0.000695157, -0.000685988", \
            "-0.000692001, -0.000867738, -0.000895784, -0.000875333, -0.000852899, -0.000832537, -0.000805143, -0.000784353, -0.000759301, -0.000741946, -0.000722525, -0.000709696, -0.000695741, -0.000686626", \
            "-0.000559441, -0.000783471, -0.000837926, -0.000844344, -0.00083107, -0.000816376, -0.000794565, -0.000776822, -0.000754609, -0.000738753, -0.000720639, -0.000708484, -0.000695109, -0.000686293", \
            "-0.000281828, -0.000593539, -0.000698608, -0.000760268, -0.00076765, -0.000766439, -0.000758434, -0.00074905, -0.000734997, -0.000723819, -0.000710139, -0.000700498, -0.00068951, -0.000682064", \
            "8.33386e-06, -0.000382673, -0.000535106, -0.000652141, -0.000681953, -0.000696136, -0.000704844, -0.000706054, -0.000702925, -0.000698348, -0.000691246, -0.000685522, -0.000678423, -0.00067329", \
            "0.000307062, -0.00015622, -0.000353344, -0.000524747, -0.000577929, -0.000608748, -0.000636162, -0.000649701, -0.000659717, -0.000663355, -0.00066469, -0.000664132, -0.000662281, -0.000660345", \
            "0.000612804, 8.27606e-05, -0.000156714, -0.000381263, -0.000458176, -0.000506385, -0.000553938, -0.000581127, -0.000606095, -0.000619319, -0.000630711, -0.000636432, -0.00064107, -0.000643147", \
            "0.00124004, 0.000589982, 0.000271329, -5.55694e-05, -0.000180043, -0.000264223, -0.000354871, -0.000412255, -0.000471384, -0.000507142, -0.000542797, -0.000564017, -0.000584981, -0.000597321", \
            "0.00188155, 0.00112596, 0.000734352, 0.00031036, 0.000139134, 1.85684e-05, -0.000117133, -0.000207195, -0.000304507, -0.000366237, -0.000430608, -0.000470609, -0.000511752, -0.000536994", \
            "0.00253318, 0.00168341, 0.00122409, 0.000707621, 0.00049084, 0.000334129, 0.00015261, 2.8442e-05, -0.000109768, -0.000200008, -0.000296589, -0.000358064, -0.000422656, -0.000463114", \
            "0.00319247, 0.00225768, 0.00173521, 0.00113031, 0.000869243, 0.000676933, 0.000449484, 0.000290441, 0.000109517, -1.11106e-05, -0.000142665, -0.000227842, -0.000318687, -0.000376392", \
            "0.00452633, 0.00344297, 0.00280591, 0.00203511, 0.00168916, 0.00142769, 0.0011094, 0.000879862, 0.000610474, 0.000425325, 0.000217772, 7.99728e-05, -7.02341e-05, -0.00016756", \
            "0.00587591, 0.00466549, 0.00392678, 0.00300268, 0.00257623, 0.00224827, 0.00184128, 0.00154149, 0.00118179, 0.000929062, 0.000639877, 0.000444217, 0.000227371, 8.47118e-05", \
            "0.00723647, 0.00591504, 0.0050851, 0.00401884, 0.00351583, 0.00312396, 0.00263068, 0.00226159, 0.00181132, 0.00148947, 0.00111511, 0.00085788, 0.000568859, 0.000376308", \
            "0.00860517, 0.00718514, 0.00627252, 0.005074, 0.00449813, 0.0040447, 0.00346757, 0.00303047, 0.00249014, 0.00209854, 0.0016368, 0.00131539, 0.00094995, 0.000703828", \
            "0.01136, 0.00977072, 0.00871294, 0.00727533, 0.00656384, 0.00599409, 0.00525623, 0.0046872, 0.00396978, 0.00343879, 0.00279913, 0.00234436, 0.00181706, 0.00145537", \
            "0.0141311, 0.0124, 0.0112177, 0.00956901, 0.00873408, 0.00805635, 0.00716671, 0.00647119, 0.00558163, 0.00491297, 0.00409433, 0.00350264, 0.00280565, 0.00232031", \
            "0.0169133, 0.0150605, 0.013769, 0.0119316, 0.0109839, 0.0102058, 0.00917284, 0.00835617, 0.00729969, 0.00649598, 0.00549938, 0.0047695, 0.00389834, 0.0032839", \
            "0.0197036, 0.0177442, 0.0163554, 0.0143478, 0.0132964, 0.012425, 0.0112566, 0.0103239, 0.00910578, 0.00816996, 0.00699747, 0.00612935, 0.00508161, 0.00433451" );
        }
      }
    }
  }
}
