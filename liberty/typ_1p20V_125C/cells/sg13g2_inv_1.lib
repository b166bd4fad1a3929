library (sg13g2_haste_typ_1p20V_125C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner typ_1p20V_125C at commit 0aeac8a, with BTI coefficients from config/bti_coefficients.toml.";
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
      capacitance : 0.00372735;
      rise_capacitance : 0.00371926;
      fall_capacitance : 0.00373543;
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
          values ( "0.00425821, 0.00454831, 0.00464584, 0.00472186, 0.00474609, 0.00476155, 0.00477689, 0.00478647, 0.00479572, 0.00480174, 0.00480636, 0.00480607, 0.00478665", \
            "0.00428434, 0.00444336, 0.00454917, 0.00465291, 0.00469033, 0.00471539, 0.00474189, 0.00475891, 0.00477644, 0.00478727, 0.0047967, 0.00480125, 0.00478677", \
            "0.00435419, 0.00441712, 0.00450469, 0.00460963, 0.00465221, 0.00468196, 0.00471505, 0.00473675, 0.00476077, 0.0047752, 0.00478825, 0.00479523, 0.00478578", \
            "0.0044338, 0.00443636, 0.00449441, 0.00458543, 0.00462741, 0.00465836, 0.0046941, 0.00471843, 0.00474509, 0.00476192, 0.00477979, 0.00478801, 0.00478234", \
            "0.00453554, 0.0044808, 0.00450741, 0.00457803, 0.0046157, 0.00464508, 0.0046807, 0.00470588, 0.00473421, 0.00475345, 0.00477134, 0.00478199, 0.0047801", \
            "0.00465211, 0.00454372, 0.00453865, 0.00458455, 0.0046155, 0.0046414, 0.00467462, 0.00469896, 0.00472813, 0.00474618, 0.00476648, 0.00477717, 0.00477782", \
            "0.0047743, 0.00461793, 0.00458382, 0.00460272, 0.00462514, 0.00464612, 0.00467514, 0.00469756, 0.00472446, 0.0047437, 0.00476403, 0.00477474, 0.00477562", \
            "0.00490266, 0.00469849, 0.00464218, 0.0046312, 0.00464354, 0.00465841, 0.00468154, 0.00470084, 0.00472558, 0.00474363, 0.00476277, 0.00477352, 0.00477457", \
            "0.00503695, 0.00478733, 0.00470702, 0.00466772, 0.0046695, 0.00467753, 0.00469383, 0.00470916, 0.0047303, 0.00474596, 0.00476391, 0.00477469, 0.00477592", \
            "0.00531601, 0.00498277, 0.00485758, 0.00476212, 0.00474111, 0.00473365, 0.00473339, 0.00473877, 0.00475055, 0.00476021, 0.00477339, 0.00478184, 0.00477981", \
            "0.00560661, 0.00519706, 0.00502831, 0.00487873, 0.00483419, 0.00480982, 0.00479072, 0.00478385, 0.0047828, 0.00478526, 0.00479128, 0.00479498, 0.00478726", \
            "0.00590535, 0.00542526, 0.00521439, 0.00501429, 0.00494564, 0.0049035, 0.00486388, 0.00484298, 0.00482704, 0.00481991, 0.00481636, 0.00481532, 0.00479957", \
            "0.00621046, 0.00566475, 0.0054138, 0.0051639, 0.00507148, 0.00501134, 0.00495012, 0.00491434, 0.00488089, 0.00486416, 0.00484984, 0.00484165, 0.00481544", \
            "0.00683616, 0.00617059, 0.00584452, 0.00549814, 0.00535965, 0.00526327, 0.00515729, 0.00508911, 0.00501858, 0.00497666, 0.00493599, 0.00491111, 0.00485796", \
            "0.00747601, 0.00670368, 0.00630741, 0.00586923, 0.00568622, 0.00555408, 0.00540238, 0.00530036, 0.00518987, 0.00512036, 0.00504853, 0.00500336, 0.00491604", \
            "0.00812595, 0.00725729, 0.00679502, 0.006269, 0.00604242, 0.00587561, 0.00567867, 0.00554196, 0.00538875, 0.00528926, 0.00518267, 0.0051148, 0.00498848", \
            "0.00878353, 0.00782722, 0.00730279, 0.00669205, 0.00642359, 0.00622269, 0.00598087, 0.00580925, 0.00561164, 0.00548095, 0.00533721, 0.00524422, 0.0050729", \
            "0.0101141, 0.00900331, 0.00836428, 0.00759394, 0.00724461, 0.00697759, 0.00664805, 0.00640695, 0.00612102, 0.00592314, 0.00570027, 0.00555225, 0.00527765", \
            "0.0114606, 0.0102172, 0.0094745, 0.00855452, 0.00812814, 0.00779765, 0.00738302, 0.00707376, 0.0066988, 0.00643253, 0.00612571, 0.00591784, 0.00552789", \
            "0.0128183, 0.0114583, 0.0106219, 0.00956117, 0.00906112, 0.00866954, 0.00817224, 0.00779626, 0.00733177, 0.00699711, 0.00660515, 0.0063338, 0.00581883", \
            "0.0141844, 0.0127207, 0.0117985, 0.0106054, 0.0100347, 0.00958392, 0.00900633, 0.00856495, 0.00801395, 0.00760969, 0.00713017, 0.00679413, 0.00614448", \
            "0.0169347, 0.0152923, 0.0142184, 0.0127825, 0.0120786, 0.0115151, 0.0107834, 0.0102154, 0.0094935, 0.00895365, 0.00829659, 0.00782634, 0.00689632", \
            "0.0197019, 0.0179091, 0.0167043, 0.015051, 0.0142236, 0.0135545, 0.012676, 0.0119864, 0.0110991, 0.010426, 0.00959379, 0.00898807, 0.00776186", \
            "0.0224808, 0.0205581, 0.0192385, 0.0173892, 0.0164474, 0.0156786, 0.01466, 0.0138537, 0.0128054, 0.0120028, 0.0109978, 0.0102554, 0.00872674", \
            "0.0252684, 0.0232317, 0.0218094, 0.0197822, 0.0187341, 0.0178712, 0.0167191, 0.0158002, 0.0145958, 0.0136659, 0.0124917, 0.0116138, 0.00977901" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00122788, -0.000925253, -0.000829285, -0.000756894, -0.000734229, -0.000720046, -0.000705123, -0.000695891, -0.000686286, -0.000680301, -0.00067404, -0.000670041, -0.000665666, -0.000662681", \
            "-0.00126419, -0.00104751, -0.000932957, -0.000828702, -0.000792595, -0.000768993, -0.000743764, -0.000727728, -0.000710826, -0.000700231, -0.000689168, -0.000682201, -0.000674792, -0.00066998", \
            "-0.00123029, -0.00109289, -0.000988218, -0.000876021, -0.000833432, -0.000804533, -0.000772823, -0.000752166, -0.000730066, -0.000716034, -0.000701304, -0.000692011, -0.000682181, -0.000675838", \
            "-0.00115277, -0.00109178, -0.00100926, -0.000903726, -0.000859682, -0.000828625, -0.00079355, -0.000770159, -0.000744634, -0.000728221, -0.000710818, -0.000699778, -0.000688088, -0.000680587", \
            "-0.00105519, -0.00106138, -0.00100594, -0.000915617, -0.000873664, -0.000842838, -0.000806964, -0.000782387, -0.000755059, -0.000737216, -0.00071809, -0.000705864, -0.000692873, -0.000684511", \
            "-0.000942587, -0.00101103, -0.000983968, -0.000914035, -0.000876812, -0.00084811, -0.00081347, -0.000789051, -0.000761322, -0.000742958, -0.00072297, -0.000710072, -0.000696274, -0.00068737", \
            "-0.000822418, -0.000946246, -0.000947249, -0.00090099, -0.000870428, -0.000845309, -0.00081359, -0.000790466, -0.000763576, -0.000745354, -0.00072529, -0.000712203, -0.000698099, -0.000688942", \
            "-0.000694911, -0.000870338, -0.00089832, -0.000877828, -0.000855382, -0.000835011, -0.00080761, -0.000786815, -0.000761759, -0.000744398, -0.000724973, -0.000712141, -0.000698196, -0.000689078", \
            "-0.000562016, -0.000785771, -0.000840179, -0.000846566, -0.000833279, -0.000818578, -0.000796758, -0.00077901, -0.000756793, -0.000740934, -0.000722817, -0.00071066, -0.000697283, -0.000688466", \
            "-0.000283965, -0.000595477, -0.000700475, -0.000762107, -0.000769471, -0.000768256, -0.000760253, -0.000750866, -0.000736808, -0.000725628, -0.000711945, -0.000702303, -0.000691317, -0.000683865", \
            "6.61022e-06, -0.000384251, -0.000536644, -0.00065363, -0.000683436, -0.000697622, -0.000706314, -0.000707525, -0.000704389, -0.00069981, -0.000692705, -0.00068698, -0.000679879, -0.000674745", \
            "0.000305504, -0.000157613, -0.000354705, -0.000526086, -0.000579262, -0.000610072, -0.000637491, -0.000651021, -0.000661037, -0.000664674, -0.000666006, -0.000665448, -0.000663596, -0.000661659", \
            "0.000611404, 8.15067e-05, -0.000157941, -0.00038247, -0.000459378, -0.000507584, -0.000555134, -0.000582321, -0.000607291, -0.000620513, -0.000631902, -0.000637623, -0.000642261, -0.000644335", \
            "0.00123892, 0.000588983, 0.000270353, -5.65301e-05, -0.000180992, -0.00026517, -0.000355815, -0.000413197, -0.000472325, -0.00050808, -0.000543734, -0.000564954, -0.000585917, -0.000598257", \
            "0.00188055, 0.00112504, 0.000733453, 0.000309493, 0.000138272, 1.76993e-05, -0.000117999, -0.000208061, -0.000305372, -0.0003671, -0.000431471, -0.000471471, -0.000512611, -0.000537854", \
            "0.00253237, 0.00168269, 0.00122338, 0.000706915, 0.000490133, 0.00033343, 0.000151913, 2.77508e-05, -0.000110461, -0.000200699, -0.00029728, -0.000358754, -0.000423347, -0.000463805", \
            "0.00319173, 0.00225702, 0.00173456, 0.00112967, 0.000868609, 0.000676302, 0.000448853, 0.000289812, 0.000108888, -1.1738e-05, -0.000143292, -0.000228469, -0.000319316, -0.000377019", \
            "0.00452574, 0.00344244, 0.00280541, 0.00203462, 0.00168867, 0.00142719, 0.00110892, 0.000879375, 0.000609987, 0.000424839, 0.000217285, 7.94867e-05, -7.07196e-05, -0.000168045", \
            "0.0058754, 0.00466503, 0.00392633, 0.00300224, 0.00257579, 0.00224784, 0.00184085, 0.00154105, 0.00118136, 0.000928631, 0.000639446, 0.000443787, 0.000226941, 8.4282e-05", \
            "0.00723604, 0.00591465, 0.00508472, 0.00401847, 0.00351547, 0.00312358, 0.0026303, 0.00226123, 0.00181096, 0.00148911, 0.00111474, 0.000857518, 0.000568496, 0.000375946", \
            "0.0086048, 0.00718481, 0.0062722, 0.00507368, 0.0044978, 0.00404439, 0.00346724, 0.00303016, 0.00248982, 0.00209823, 0.00163649, 0.00131507, 0.000949635, 0.000703514", \
            "0.0113597, 0.00977046, 0.00871267, 0.00727506, 0.00656359, 0.00599383, 0.00525597, 0.00468695, 0.00396953, 0.00343853, 0.00279888, 0.00234411, 0.00181681, 0.00145512", \
            "0.0141308, 0.0123999, 0.0112175, 0.00956879, 0.00873387, 0.00805613, 0.00716649, 0.00647099, 0.00558142, 0.00491276, 0.00409411, 0.00350243, 0.00280545, 0.0023201", \
            "0.016913, 0.0150602, 0.0137687, 0.0119314, 0.0109837, 0.0102056, 0.00917265, 0.00835599, 0.00729951, 0.0064958, 0.0054992, 0.00476932, 0.00389816, 0.00328372", \
            "0.0197034, 0.017744, 0.0163552, 0.0143475, 0.0132962, 0.0124247, 0.0112564, 0.0103238, 0.00910562, 0.0081698, 0.0069973, 0.00612918, 0.00508145, 0.00433434" );
        }
      }
    }
  }
}
