library (sg13g2_haste_typ_1p20V_25C) {
  comment : "Written by haste liberty sg13g2_inv_1 --corner typ_1p20V_25C at commit 9e4a4f0, with BTI coefficients from config/bti_coefficients.toml.";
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
    cell_leakage_power : 47.3767;
    leakage_power () {
      when : "A";
      value : 54.0947;
    }
    leakage_power () {
      when : "!A";
      value : 40.6588;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00369765;
      rise_capacitance : 0.00368321;
      fall_capacitance : 0.0037121;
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
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0193417, 0.0357009, 0.0514362, 0.0825179, 0.104076, 0.125601, 0.161159, 0.196695, 0.256177, 0.315645, 0.414742, 0.513829, 0.678967, 0.844099", \
            "0.0267321, 0.0438324, 0.0596159, 0.0908245, 0.112427, 0.133977, 0.16958, 0.205148, 0.264659, 0.324145, 0.423265, 0.522367, 0.687518, 0.852657", \
            "0.0317792, 0.0521966, 0.0679438, 0.0991483, 0.120768, 0.142355, 0.177984, 0.213569, 0.273105, 0.332607, 0.431742, 0.530853, 0.696016, 0.861164", \
            "0.0358422, 0.0602134, 0.0763173, 0.107517, 0.129158, 0.150743, 0.186386, 0.221986, 0.281541, 0.341058, 0.440209, 0.539332, 0.704505, 0.869658", \
            "0.0392556, 0.0671197, 0.0847634, 0.115937, 0.13756, 0.159158, 0.194814, 0.230423, 0.28999, 0.349515, 0.448676, 0.547806, 0.712988, 0.878148", \
            "0.0421981, 0.073186, 0.0929042, 0.124303, 0.145939, 0.167529, 0.203185, 0.238797, 0.298375, 0.35791, 0.457082, 0.556219, 0.721409, 0.886574", \
            "0.0448218, 0.0787042, 0.100307, 0.132717, 0.154327, 0.175914, 0.211573, 0.247191, 0.306772, 0.36631, 0.465488, 0.564632, 0.729829, 0.894998", \
            "0.047118, 0.0837675, 0.10713, 0.141119, 0.162739, 0.184322, 0.219973, 0.255588, 0.315174, 0.374717, 0.473902, 0.573049, 0.738252, 0.903426", \
            "0.0492433, 0.0884216, 0.113497, 0.149544, 0.171158, 0.192731, 0.228383, 0.263999, 0.323583, 0.383127, 0.482315, 0.581468, 0.746675, 0.911852", \
            "0.0530199, 0.0968562, 0.125133, 0.165731, 0.188085, 0.209654, 0.245296, 0.280906, 0.340486, 0.40003, 0.499224, 0.598381, 0.763595, 0.928777", \
            "0.0563088, 0.104331, 0.135526, 0.180366, 0.204834, 0.2266, 0.262235, 0.29784, 0.357412, 0.416954, 0.516147, 0.615305, 0.780522, 0.945708", \
            "0.0592205, 0.111064, 0.144989, 0.193802, 0.220418, 0.243537, 0.279195, 0.314793, 0.374359, 0.433896, 0.533084, 0.63224, 0.797458, 0.962645", \
            "0.0618324, 0.117191, 0.153662, 0.206247, 0.234898, 0.259787, 0.296159, 0.331762, 0.391323, 0.450853, 0.550033, 0.649185, 0.814401, 0.979588", \
            "0.0663781, 0.128096, 0.169205, 0.228811, 0.261293, 0.289482, 0.329852, 0.36578, 0.425348, 0.484867, 0.584029, 0.683169, 0.848375, 1.01356", \
            "0.0702394, 0.137583, 0.182866, 0.24888, 0.284914, 0.316173, 0.360894, 0.399689, 0.459393, 0.518913, 0.61806, 0.717186, 0.882376, 1.04755", \
            "0.0736015, 0.146019, 0.195083, 0.267012, 0.306367, 0.340511, 0.389334, 0.431637, 0.493429, 0.552975, 0.652118, 0.751231, 0.916402, 1.08156", \
            "0.0765267, 0.153652, 0.206175, 0.283602, 0.326068, 0.36294, 0.415648, 0.461292, 0.527326, 0.587035, 0.686193, 0.785299, 0.950451, 1.1156", \
            "0.0814799, 0.16699, 0.225754, 0.313114, 0.361308, 0.403222, 0.463177, 0.515072, 0.59004, 0.654897, 0.754297, 0.853411, 1.01853, 1.18365", \
            "0.0855129, 0.178458, 0.242738, 0.338948, 0.392309, 0.438821, 0.505437, 0.56312, 0.646401, 0.718358, 0.822358, 0.921539, 1.08666, 1.25175", \
            "0.0888567, 0.188513, 0.257786, 0.362002, 0.420088, 0.470825, 0.543624, 0.60671, 0.697797, 0.776444, 0.889452, 0.98964, 1.15482, 1.31989", \
            "0.0916578, 0.197469, 0.271323, 0.382887, 0.445318, 0.499979, 0.578543, 0.646709, 0.745172, 0.830166, 0.952185, 1.05767, 1.22297, 1.38806", \
            "0.0960614, 0.212877, 0.294945, 0.419693, 0.48993, 0.551675, 0.640758, 0.71826, 0.830389, 0.927219, 1.06613, 1.18601, 1.35918, 1.5244", \
            "0.0992487, 0.225781, 0.315112, 0.451535, 0.528681, 0.596722, 0.695208, 0.781152, 0.90575, 1.01347, 1.16803, 1.30131, 1.49262, 1.66066", \
            "0.101566, 0.236816, 0.332715, 0.479677, 0.563075, 0.6368, 0.743817, 0.837466, 0.97355, 1.09139, 1.26056, 1.40644, 1.61562, 1.79625", \
            "0.103204, 0.246393, 0.348313, 0.504941, 0.594064, 0.673003, 0.787851, 0.888595, 1.03533, 1.16263, 1.34555, 1.50333, 1.72948, 1.92456" );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0115412, 0.0332436, 0.0555095, 0.10028, 0.131438, 0.162589, 0.214138, 0.265689, 0.352002, 0.438327, 0.582184, 0.726052, 0.965827, 1.2056", \
            "0.0159132, 0.0337109, 0.0555716, 0.100267, 0.131436, 0.162608, 0.214148, 0.265695, 0.352011, 0.438321, 0.58219, 0.726053, 0.965826, 1.2056", \
            "0.0209502, 0.0363013, 0.0561243, 0.10027, 0.13142, 0.162579, 0.214129, 0.265681, 0.352006, 0.438328, 0.582186, 0.72605, 0.965828, 1.2056", \
            "0.0247255, 0.0404225, 0.0583479, 0.100286, 0.131442, 0.162606, 0.214148, 0.265696, 0.352007, 0.438317, 0.582189, 0.726054, 0.965824, 1.2056", \
            "0.0283105, 0.045142, 0.0615526, 0.101138, 0.131418, 0.162592, 0.21414, 0.265686, 0.352009, 0.438327, 0.582188, 0.726048, 0.965828, 1.2056", \
            "0.0316611, 0.0504218, 0.0654174, 0.102985, 0.132106, 0.162603, 0.214145, 0.265694, 0.352003, 0.438321, 0.582187, 0.726054, 0.965825, 1.2056", \
            "0.0347483, 0.0553083, 0.0698595, 0.105359, 0.133476, 0.163087, 0.214145, 0.26569, 0.352011, 0.438326, 0.582189, 0.72605, 0.965828, 1.2056", \
            "0.0376863, 0.0599461, 0.0746319, 0.108436, 0.135482, 0.164207, 0.214168, 0.265693, 0.351999, 0.438324, 0.582185, 0.726054, 0.965826, 1.2056", \
            "0.0404294, 0.0642218, 0.0797834, 0.111864, 0.137966, 0.165905, 0.214702, 0.265694, 0.352012, 0.438324, 0.58219, 0.726051, 0.965827, 1.2056", \
            "0.0457608, 0.0725731, 0.0898759, 0.119851, 0.144188, 0.170569, 0.217163, 0.266327, 0.352012, 0.438322, 0.582191, 0.726052, 0.965827, 1.2056", \
            "0.0505245, 0.0803305, 0.0992896, 0.128917, 0.151663, 0.176598, 0.221168, 0.268575, 0.3521, 0.438319, 0.58219, 0.726053, 0.965826, 1.2056", \
            "0.0552046, 0.0875712, 0.108139, 0.138766, 0.160104, 0.183739, 0.226366, 0.272121, 0.353298, 0.438318, 0.582189, 0.726054, 0.965824, 1.2056", \
            "0.059472, 0.0944396, 0.116596, 0.149115, 0.169273, 0.19171, 0.232573, 0.276744, 0.355663, 0.438781, 0.582187, 0.726054, 0.965825, 1.2056", \
            "0.0677599, 0.107299, 0.132445, 0.168847, 0.189225, 0.209632, 0.247287, 0.288555, 0.36325, 0.442777, 0.582279, 0.726053, 0.965827, 1.2056", \
            "0.0754843, 0.119163, 0.147134, 0.187269, 0.209571, 0.22946, 0.264336, 0.303, 0.373844, 0.450006, 0.584745, 0.726051, 0.965828, 1.2056", \
            "0.0828584, 0.130251, 0.160876, 0.204635, 0.228724, 0.25002, 0.283113, 0.319476, 0.386735, 0.459753, 0.590006, 0.727486, 0.965828, 1.2056", \
            "0.0898937, 0.140726, 0.173848, 0.221131, 0.246976, 0.269701, 0.303124, 0.337477, 0.401482, 0.471554, 0.597548, 0.731392, 0.965827, 1.2056", \
            "0.103218, 0.160332, 0.197942, 0.251865, 0.281127, 0.306658, 0.343719, 0.376725, 0.435151, 0.499911, 0.618027, 0.745068, 0.969856, 1.2056", \
            "0.115829, 0.17851, 0.22017, 0.280244, 0.312786, 0.341031, 0.381732, 0.417582, 0.47292, 0.533111, 0.644131, 0.764894, 0.980695, 1.2088", \
            "0.127954, 0.195653, 0.240968, 0.30675, 0.342427, 0.373293, 0.417561, 0.456288, 0.51345, 0.569817, 0.674512, 0.789474, 0.996858, 1.21775", \
            "0.139681, 0.211964, 0.260666, 0.331752, 0.370398, 0.403807, 0.451542, 0.493109, 0.554116, 0.609114, 0.708224, 0.817857, 1.01733, 1.23139", \
            "0.162188, 0.242708, 0.297497, 0.378208, 0.422367, 0.460549, 0.514962, 0.562055, 0.630532, 0.690662, 0.782988, 0.883337, 1.06843, 1.26977", \
            "0.183843, 0.271548, 0.331773, 0.42104, 0.470196, 0.512814, 0.573515, 0.625895, 0.701635, 0.767632, 0.864307, 0.957298, 1.12986, 1.31968", \
            "0.204867, 0.298987, 0.364138, 0.461172, 0.514891, 0.561577, 0.628192, 0.685635, 0.768409, 0.840144, 0.944506, 1.03707, 1.19895, 1.37837", \
            "0.225431, 0.325317, 0.394989, 0.499191, 0.557089, 0.607571, 0.679738, 0.741993, 0.83157, 0.908922, 1.02083, 1.11914, 1.2738, 1.44394" );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0179711, 0.031109, 0.0436184, 0.0683431, 0.0854985, 0.102617, 0.130919, 0.1592, 0.206542, 0.253874, 0.332751, 0.411624, 0.54307, 0.674514", \
            "0.0252589, 0.0396996, 0.0523068, 0.077131, 0.0943081, 0.111469, 0.139793, 0.168098, 0.215461, 0.262807, 0.341699, 0.420578, 0.552034, 0.683482", \
            "0.0305752, 0.0484565, 0.0610392, 0.0859008, 0.103118, 0.120281, 0.148637, 0.176954, 0.224334, 0.271691, 0.350592, 0.429481, 0.560944, 0.692398", \
            "0.0349152, 0.0562668, 0.0698646, 0.0947193, 0.11193, 0.129117, 0.157478, 0.185807, 0.233201, 0.280566, 0.35948, 0.438373, 0.569843, 0.701299", \
            "0.0386562, 0.0631651, 0.0786099, 0.103557, 0.120781, 0.137957, 0.166334, 0.19467, 0.24207, 0.289444, 0.368363, 0.447262, 0.578738, 0.710199", \
            "0.0419456, 0.0693034, 0.086562, 0.11237, 0.129574, 0.146761, 0.175131, 0.203469, 0.250879, 0.298255, 0.377182, 0.456085, 0.587565, 0.719027", \
            "0.0449234, 0.074953, 0.0938745, 0.121198, 0.138398, 0.155568, 0.183942, 0.212283, 0.259691, 0.307073, 0.386002, 0.464908, 0.596392, 0.727858", \
            "0.0475778, 0.0801226, 0.10067, 0.130045, 0.147233, 0.164403, 0.192765, 0.221099, 0.268513, 0.315892, 0.394827, 0.473735, 0.605221, 0.736688", \
            "0.0500433, 0.0849609, 0.107068, 0.138582, 0.156089, 0.173243, 0.201598, 0.229932, 0.277337, 0.324721, 0.403654, 0.482562, 0.614051, 0.745521", \
            "0.0545706, 0.0938409, 0.118822, 0.154433, 0.173776, 0.191038, 0.219364, 0.247686, 0.295079, 0.342458, 0.421389, 0.500297, 0.631787, 0.763258", \
            "0.0585612, 0.101818, 0.129475, 0.168906, 0.190284, 0.208847, 0.237167, 0.265471, 0.312846, 0.360215, 0.439138, 0.518043, 0.649531, 0.781001", \
            "0.0621637, 0.109085, 0.139258, 0.182289, 0.205609, 0.225805, 0.255005, 0.283285, 0.330638, 0.377991, 0.456902, 0.535801, 0.667283, 0.79875", \
            "0.0654796, 0.115788, 0.148333, 0.19478, 0.219929, 0.241701, 0.272837, 0.301123, 0.34845, 0.395785, 0.47468, 0.553571, 0.685044, 0.816506", \
            "0.0714403, 0.127927, 0.164785, 0.217658, 0.246265, 0.271005, 0.306312, 0.336886, 0.384201, 0.431492, 0.510345, 0.58921, 0.720658, 0.852107", \
            "0.0766975, 0.138692, 0.17949, 0.238261, 0.270089, 0.297607, 0.336822, 0.370722, 0.420013, 0.46726, 0.546059, 0.624891, 0.756305, 0.887735", \
            "0.0814253, 0.148444, 0.192847, 0.25708, 0.291944, 0.322071, 0.364986, 0.40204, 0.455516, 0.50308, 0.581818, 0.66061, 0.791983, 0.923388", \
            "0.0857427, 0.157375, 0.205119, 0.274481, 0.3122, 0.344804, 0.391234, 0.431293, 0.489041, 0.538935, 0.61762, 0.696366, 0.827691, 0.959066", \
            "0.093442, 0.173395, 0.227171, 0.305887, 0.348895, 0.386102, 0.439116, 0.484815, 0.550589, 0.60729, 0.68925, 0.767906, 0.89912, 1.03042", \
            "0.100178, 0.187536, 0.24671, 0.333856, 0.381661, 0.423113, 0.482204, 0.533156, 0.606427, 0.669505, 0.759929, 0.839552, 0.970647, 1.10187", \
            "0.106214, 0.200291, 0.264369, 0.359199, 0.411434, 0.456809, 0.521578, 0.577452, 0.657788, 0.726886, 0.82581, 0.911133, 1.04226, 1.17339", \
            "0.111709, 0.211938, 0.280534, 0.382466, 0.43882, 0.487856, 0.557955, 0.618477, 0.705513, 0.780341, 0.887361, 0.979548, 1.11395, 1.24498", \
            "0.121467, 0.232731, 0.30946, 0.424237, 0.488052, 0.543773, 0.623663, 0.69279, 0.792304, 0.877864, 1.00011, 1.10522, 1.25577, 1.38834", \
            "0.129989, 0.251012, 0.334967, 0.461194, 0.531686, 0.593404, 0.682148, 0.759115, 0.870101, 0.965594, 1.10201, 1.21918, 1.38674, 1.53112", \
            "0.137622, 0.267413, 0.357919, 0.494534, 0.571101, 0.638295, 0.735139, 0.81933, 0.940953, 1.04572, 1.19543, 1.32398, 1.50762, 1.66561", \
            "0.144553, 0.282346, 0.378868, 0.525048, 0.607214, 0.679457, 0.783797, 0.87469, 1.00625, 1.11973, 1.282, 1.42135, 1.62027, 1.79124" );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.0086376, 0.0246856, 0.0412177, 0.0743927, 0.0975262, 0.120669, 0.158945, 0.197238, 0.261346, 0.325452, 0.432296, 0.539147, 0.717227, 0.895306", \
            "0.0130317, 0.0254324, 0.0411773, 0.0744048, 0.0975422, 0.120684, 0.158963, 0.197243, 0.261343, 0.325452, 0.432298, 0.539143, 0.717224, 0.895309", \
            "0.0171424, 0.0282958, 0.0423032, 0.0743984, 0.0975295, 0.120672, 0.15894, 0.197236, 0.261347, 0.32545, 0.432297, 0.539147, 0.717228, 0.895307", \
            "0.0206486, 0.0323568, 0.0446996, 0.0747606, 0.097544, 0.120682, 0.158964, 0.197245, 0.261341, 0.325453, 0.432297, 0.539145, 0.717223, 0.895308", \
            "0.0241755, 0.0372806, 0.0482126, 0.0761135, 0.0978648, 0.120675, 0.158942, 0.197233, 0.261348, 0.325449, 0.432299, 0.539146, 0.717228, 0.895308", \
            "0.0272016, 0.0419396, 0.0523146, 0.0782827, 0.0990618, 0.121017, 0.158964, 0.197246, 0.261339, 0.325453, 0.432296, 0.539146, 0.717222, 0.895308", \
            "0.0301989, 0.0463036, 0.0569207, 0.0810886, 0.100895, 0.122047, 0.158994, 0.197228, 0.261348, 0.325446, 0.4323, 0.539145, 0.717228, 0.895308", \
            "0.0329049, 0.0505713, 0.0618749, 0.0843885, 0.103282, 0.123695, 0.159581, 0.197247, 0.261335, 0.325454, 0.432294, 0.539146, 0.717224, 0.895307", \
            "0.0356874, 0.0545876, 0.0666416, 0.0881254, 0.106135, 0.125795, 0.160632, 0.197454, 0.261348, 0.325443, 0.432301, 0.539143, 0.717227, 0.895309", \
            "0.0407425, 0.0622702, 0.0757255, 0.0966118, 0.112981, 0.131218, 0.16411, 0.199244, 0.261373, 0.325446, 0.432301, 0.539141, 0.717227, 0.895309", \
            "0.0454259, 0.0695096, 0.084356, 0.106134, 0.121013, 0.137927, 0.168953, 0.202523, 0.262437, 0.325449, 0.4323, 0.539141, 0.717226, 0.895309", \
            "0.050049, 0.0763486, 0.0925367, 0.116034, 0.129959, 0.145645, 0.174896, 0.206968, 0.264786, 0.326021, 0.432299, 0.539143, 0.717225, 0.895309", \
            "0.0543194, 0.0828823, 0.1004, 0.125494, 0.139601, 0.154166, 0.181732, 0.21239, 0.268161, 0.327726, 0.432298, 0.539144, 0.717223, 0.895308", \
            "0.0625237, 0.0951724, 0.115183, 0.143558, 0.159233, 0.173092, 0.197641, 0.225599, 0.277536, 0.33386, 0.433917, 0.539147, 0.717224, 0.895307", \
            "0.070238, 0.106664, 0.129069, 0.160543, 0.177721, 0.192865, 0.215784, 0.241277, 0.289631, 0.3429, 0.438694, 0.540367, 0.717226, 0.895305", \
            "0.0775473, 0.117478, 0.142145, 0.176644, 0.195333, 0.211682, 0.235537, 0.258844, 0.303882, 0.354248, 0.445998, 0.544253, 0.717263, 0.895307", \
            "0.0845828, 0.127742, 0.154576, 0.191995, 0.21216, 0.229695, 0.255165, 0.277902, 0.319849, 0.36747, 0.455344, 0.550331, 0.718784, 0.895308", \
            "0.0979328, 0.147037, 0.177827, 0.220867, 0.243879, 0.263749, 0.292322, 0.317412, 0.355756, 0.39839, 0.478979, 0.567779, 0.727582, 0.897192", \
            "0.110603, 0.165061, 0.199491, 0.247783, 0.273522, 0.295662, 0.327262, 0.354814, 0.395327, 0.433869, 0.507791, 0.590823, 0.742495, 0.905263", \
            "0.12273, 0.182089, 0.219897, 0.273122, 0.301489, 0.325811, 0.360379, 0.390347, 0.434101, 0.472712, 0.540628, 0.618242, 0.762222, 0.918493", \
            "0.134516, 0.198363, 0.239294, 0.297179, 0.328062, 0.354511, 0.391972, 0.424296, 0.471249, 0.512433, 0.576621, 0.649212, 0.785869, 0.935936", \
            "0.157111, 0.229127, 0.275788, 0.34225, 0.37785, 0.408328, 0.451369, 0.48828, 0.541463, 0.587684, 0.655179, 0.719382, 0.842543, 0.980927", \
            "0.178832, 0.258063, 0.309901, 0.384162, 0.424122, 0.458368, 0.5067, 0.548025, 0.607253, 0.658367, 0.732435, 0.7976, 0.908909, 1.03652", \
            "0.199926, 0.285635, 0.342204, 0.423664, 0.467662, 0.505451, 0.558794, 0.604359, 0.669444, 0.725334, 0.805825, 0.876178, 0.982553, 1.10031", \
            "0.220554, 0.312131, 0.373095, 0.461256, 0.509022, 0.550126, 0.608232, 0.657868, 0.728632, 0.789191, 0.875968, 0.951398, 1.06162, 1.17061" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "0.00420459, 0.00451024, 0.00461056, 0.00468902, 0.0047141, 0.00473017, 0.00474636, 0.00475667, 0.00476744, 0.00477338, 0.00478028, 0.0047831, 0.00478385, 0.00478125", \
            "0.00419488, 0.00439108, 0.00450639, 0.00461858, 0.0046589, 0.00468565, 0.00471468, 0.00473302, 0.00475304, 0.00476498, 0.00477669, 0.00478432, 0.0047887, 0.00478734", \
            "0.00421964, 0.00433456, 0.00444147, 0.00456302, 0.00461161, 0.00464545, 0.004683, 0.00470782, 0.00473504, 0.00475178, 0.00476949, 0.00477953, 0.00478755, 0.00478863", \
            "0.00422813, 0.00431284, 0.00440163, 0.00451934, 0.00457105, 0.00460861, 0.00465191, 0.0046813, 0.00471344, 0.00473498, 0.0047563, 0.00476995, 0.0047816, 0.00478512", \
            "0.00426476, 0.00430959, 0.00437895, 0.00448742, 0.00453925, 0.00457836, 0.00462503, 0.00465754, 0.00469423, 0.00471818, 0.0047443, 0.00476037, 0.00477445, 0.00477921", \
            "0.00430661, 0.00432147, 0.00436971, 0.00446558, 0.00451537, 0.00455436, 0.00460247, 0.0046369, 0.00467623, 0.00470378, 0.00473231, 0.00475078, 0.0047673, 0.0047745", \
            "0.00435342, 0.00434151, 0.00436995, 0.00445142, 0.00449773, 0.0045354, 0.00458351, 0.0046189, 0.00466063, 0.00468938, 0.00472031, 0.0047412, 0.00476014, 0.00476859", \
            "0.00440641, 0.00436503, 0.00438123, 0.00444505, 0.00448645, 0.00452196, 0.00456863, 0.00460414, 0.00464743, 0.00467738, 0.00471072, 0.00473162, 0.00475299, 0.00476267", \
            "0.00446087, 0.00439275, 0.00439574, 0.00444361, 0.00447997, 0.0045126, 0.00455723, 0.00459213, 0.00463543, 0.00466658, 0.00470112, 0.00472323, 0.00474704, 0.00475796", \
            "0.00457875, 0.00445923, 0.0044387, 0.00445477, 0.00447972, 0.00450516, 0.00454354, 0.00457569, 0.00461743, 0.00464858, 0.00468553, 0.00471006, 0.00473513, 0.00474733", \
            "0.00470342, 0.00453806, 0.00449366, 0.00448021, 0.00449292, 0.00451043, 0.00454054, 0.00456825, 0.00460662, 0.00463658, 0.00467354, 0.00469929, 0.00472561, 0.00474028", \
            "0.0048342, 0.00462566, 0.00455749, 0.00451776, 0.00451788, 0.00452639, 0.00454702, 0.00456908, 0.00460302, 0.00463058, 0.00466515, 0.00469092, 0.0047185, 0.00473326", \
            "0.00496904, 0.00471998, 0.00462937, 0.00456348, 0.00455123, 0.00455075, 0.00456117, 0.00457676, 0.00460422, 0.00462817, 0.00466155, 0.00468495, 0.00471258, 0.00472862", \
            "0.00525044, 0.00492517, 0.00479245, 0.00467567, 0.00463955, 0.00462082, 0.00460965, 0.00461048, 0.00462221, 0.00463777, 0.00466277, 0.0046838, 0.00470795, 0.00472293", \
            "0.00554271, 0.0051468, 0.0049746, 0.00480863, 0.00474994, 0.00471321, 0.00467972, 0.00466471, 0.00465821, 0.00466297, 0.00467718, 0.00469105, 0.0047105, 0.00472443", \
            "0.00584315, 0.00538092, 0.00517115, 0.00495814, 0.00487713, 0.00482277, 0.00476684, 0.00473538, 0.0047098, 0.00470136, 0.00470239, 0.00470909, 0.00472144, 0.00473071", \
            "0.00614994, 0.00562511, 0.00537935, 0.00512074, 0.00501777, 0.00494636, 0.00486847, 0.0048201, 0.00477459, 0.00475176, 0.0047384, 0.00473553, 0.00473958, 0.00474299", \
            "0.00677711, 0.00613738, 0.00582285, 0.005477, 0.00533192, 0.00522667, 0.00510522, 0.00502312, 0.00493658, 0.00488375, 0.00483561, 0.0048112, 0.00479264, 0.00478431", \
            "0.00741819, 0.00667461, 0.00629516, 0.00586615, 0.00568026, 0.00554238, 0.00537796, 0.00526251, 0.00513217, 0.00504934, 0.00496402, 0.00491566, 0.00486966, 0.00484477", \
            "0.00806944, 0.0072314, 0.00679003, 0.00628098, 0.00605573, 0.0058858, 0.00567927, 0.00553082, 0.00535776, 0.00524253, 0.00511883, 0.00504291, 0.00496707, 0.00492322", \
            "0.00872838, 0.00780378, 0.0073035, 0.00671681, 0.00645328, 0.00625227, 0.00600446, 0.00582313, 0.00560855, 0.00545972, 0.00529643, 0.00519175, 0.00508365, 0.00501722", \
            "0.0100632, 0.0089848, 0.00837447, 0.00763922, 0.0073019, 0.00704077, 0.00671244, 0.00646678, 0.00616652, 0.0059541, 0.00570803, 0.00554341, 0.00536475, 0.00525073", \
            "0.0114142, 0.0102024, 0.00949165, 0.00861552, 0.00820739, 0.00788806, 0.00748209, 0.00717356, 0.0067905, 0.00651208, 0.00618322, 0.00595625, 0.00570219, 0.00553452", \
            "0.0127768, 0.011447, 0.0106443, 0.00963453, 0.00915801, 0.00878252, 0.00830083, 0.00793109, 0.00746607, 0.00712285, 0.00671, 0.00641947, 0.00608757, 0.00586381", \
            "0.0141478, 0.0127125, 0.0118254, 0.0106887, 0.0101458, 0.00971573, 0.00916024, 0.00873063, 0.00818485, 0.00777803, 0.00728118, 0.00692708, 0.00651492, 0.00623262" );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.15465, 0.174, 0.21285, 0.2517, 0.29055, 0.3294, 0.40725, 0.4851, 0.56295, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
          values ( "-0.00123868, -0.000920428, -0.000825987, -0.000756726, -0.000735356, -0.000722116, -0.000708317, -0.000699873, -0.000691221, -0.000685937, -0.00068059, -0.000677355, -0.000674106, -0.000672151", \
            "-0.00133153, -0.00107285, -0.00094907, -0.000840988, -0.000804316, -0.000780586, -0.000755608, -0.000739784, -0.000723379, -0.000713234, -0.000702879, -0.000696559, -0.000690159, -0.000686278", \
            "-0.00136746, -0.00116327, -0.00103661, -0.000909261, -0.000862558, -0.000831315, -0.000797484, -0.000775725, -0.000752689, -0.000738287, -0.000723434, -0.000714299, -0.000704992, -0.000699323", \
            "-0.00136394, -0.00121014, -0.00109276, -0.000959402, -0.000906688, -0.000870322, -0.000829999, -0.000803507, -0.00077501, -0.000756963, -0.000738162, -0.000726507, -0.000714559, -0.000707261", \
            "-0.00134065, -0.00123245, -0.00113023, -0.000999002, -0.000943302, -0.000903669, -0.000858676, -0.000828488, -0.000795528, -0.000774373, -0.000752115, -0.000738205, -0.00072386, -0.000715041", \
            "-0.00130497, -0.00123829, -0.001153, -0.0010288, -0.000972373, -0.000931014, -0.000882919, -0.000850009, -0.000813498, -0.000789764, -0.000764546, -0.000748656, -0.000732168, -0.000721981", \
            "-0.00126482, -0.001233, -0.00116451, -0.00105053, -0.000995063, -0.000953181, -0.00090328, -0.000868451, -0.000829185, -0.000803326, -0.000775569, -0.000757939, -0.000739532, -0.000728086", \
            "-0.0012172, -0.00121984, -0.00116698, -0.00106547, -0.00101228, -0.000970853, -0.000920249, -0.000884229, -0.000842924, -0.000815364, -0.000785477, -0.000766335, -0.000746222, -0.000733668", \
            "-0.00116742, -0.00120006, -0.0011628, -0.00107491, -0.00102494, -0.000984755, -0.000934418, -0.000897799, -0.000855123, -0.000826254, -0.00079462, -0.000774186, -0.000752575, -0.000739016", \
            "-0.00105772, -0.00114578, -0.00113819, -0.00107927, -0.00103788, -0.00100203, -0.000954451, -0.000918254, -0.000874535, -0.000844105, -0.000810017, -0.000787606, -0.000763587, -0.000748357", \
            "-0.000939327, -0.00107721, -0.00109708, -0.00106777, -0.00103667, -0.00100687, -0.00096443, -0.000930379, -0.000887594, -0.000856867, -0.00082162, -0.000798006, -0.000772332, -0.000755861", \
            "-0.000813574, -0.000998335, -0.00104392, -0.00104383, -0.00102403, -0.00100141, -0.000965805, -0.000935276, -0.000895047, -0.000865112, -0.000829848, -0.000805731, -0.0007791, -0.000761806", \
            "-0.000682621, -0.000911248, -0.000981041, -0.00100962, -0.00100161, -0.000986898, -0.000959379, -0.000933437, -0.00089712, -0.000868913, -0.000834652, -0.000810671, -0.000783732, -0.000766005", \
            "-0.000407811, -0.000718587, -0.000833719, -0.000917533, -0.000933566, -0.000935965, -0.000927162, -0.00091278, -0.000887509, -0.000865115, -0.000835521, -0.000813529, -0.000787759, -0.000770246", \
            "-0.000120678, -0.000507358, -0.000664875, -0.00080112, -0.000841098, -0.000861319, -0.000873202, -0.000872535, -0.00086149, -0.0008474, -0.000825429, -0.000807415, -0.00078494, -0.000768973", \
            "0.000175514, -0.000282015, -0.000479834, -0.000666219, -0.000729691, -0.00076789, -0.000801442, -0.000815833, -0.000821248, -0.000817361, -0.000805405, -0.000793049, -0.000775734, -0.000762515", \
            "0.000478743, -4.52337e-05, -0.000281784, -0.000516545, -0.000602966, -0.000659033, -0.0007147, -0.000744969, -0.000768422, -0.000776193, -0.000776196, -0.000770933, -0.000760417, -0.000751027", \
            "0.0011003, 0.000454651, 0.000144378, -0.000182909, -0.000313701, -0.000404847, -0.000504982, -0.000568259, -0.000630749, -0.000664916, -0.000693288, -0.00070569, -0.000712933, -0.000714025", \
            "0.00173715, 0.000982286, 0.000602363, 0.000186592, 1.30927e-05, -0.00011219, -0.000256433, -0.000353376, -0.000457153, -0.00052044, -0.00058151, -0.000615191, -0.000644742, -0.000659576", \
            "0.00238498, 0.00153116, 0.00108518, 0.000584014, 0.000369102, 0.000210549, 2.2846e-05, -0.000107818, -0.000253948, -0.00034799, -0.000444715, -0.000502368, -0.000557861, -0.000589141", \
            "0.00304112, 0.00209683, 0.0015882, 0.00100424, 0.000748962, 0.000557871, 0.000327409, 0.000163208, -2.57203e-05, -0.000151496, -0.000285916, -0.000369574, -0.00045389, -0.000503871", \
            "0.00437166, 0.00326698, 0.00264225, 0.00189967, 0.00156615, 0.00131179, 0.000997716, 0.000767328, 0.000492637, 0.000301914, 8.82957e-05, -5.1611e-05, -0.000200115, -0.000292915", \
            "0.00571959, 0.00447583, 0.00374598, 0.00285342, 0.0024444, 0.00212871, 0.00173324, 0.00143794, 0.00107809, 0.000821705, 0.000526084, 0.000326276, 0.00010737, -3.37856e-05", \
            "0.00707986, 0.00571335, 0.00488769, 0.00385344, 0.00337139, 0.00299599, 0.00252097, 0.00216194, 0.00171788, 0.00139583, 0.00101689, 0.000755007, 0.000461519, 0.000267964", \
            "0.00844928, 0.00697288, 0.00605937, 0.00489124, 0.00433857, 0.00390493, 0.00335195, 0.00293027, 0.00240302, 0.00201563, 0.00155285, 0.00122762, 0.000856706, 0.000607757" );
        }
      }
    }
  }
}
