library ("egcarry_sg13g2_inv_1_typ_nom_25") {
  comment : "egcarry: sg13g2_inv_1 at corner typ_nom_25 (1.2 V, 25 C), ngspice runs of the extracted view, driver shape signoff/waveform_typ_nom_25.toml";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions ("typ_nom_25") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "typ_nom_25";
  lu_table_template (delay_0_13x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_0_13x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 57.9978;
    leakage_power () {
      related_pg_pin : VDD;
      when : "!A";
      value : 37.4812;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A";
      value : 78.5144;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00228065;
      rise_capacitance : 0.00230071;
      fall_capacitance : 0.00226058;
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
        cell_rise (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216749, 0.0288471, 0.0351342, 0.0469356, 0.0684827, 0.0891746, 0.132238, 0.20335, 0.322287, 0.52056, 0.850824", \
            "0.0319468, 0.0415752, 0.0499795, 0.0652303, 0.0918316, 0.115781, 0.162846, 0.235114, 0.354236, 0.552528, 0.88287", \
            "0.0390489, 0.0507953, 0.0607193, 0.0781397, 0.108537, 0.135723, 0.186597, 0.26478, 0.385991, 0.584454, 0.914955", \
            "0.0443922, 0.0581905, 0.0695435, 0.0889783, 0.122027, 0.151702, 0.207061, 0.289031, 0.416264, 0.616083, 0.946696", \
            "0.0488053, 0.0643707, 0.0770919, 0.0985037, 0.134188, 0.165556, 0.224823, 0.310743, 0.443447, 0.647504, 0.978412", \
            "0.0561337, 0.0743979, 0.0896588, 0.114784, 0.155347, 0.190283, 0.254976, 0.349931, 0.490058, 0.706637, 1.04181", \
            "0.061968, 0.0826154, 0.0998089, 0.128502, 0.173748, 0.211805, 0.281235, 0.382945, 0.53211, 0.757362, 1.10401", \
            "0.0709825, 0.0959493, 0.116307, 0.150494, 0.204678, 0.248916, 0.327538, 0.439133, 0.604838, 0.846106, 1.21542", \
            "0.0778178, 0.106356, 0.129722, 0.168262, 0.230111, 0.280188, 0.367361, 0.488779, 0.66572, 0.925997, 1.31012", \
            "0.0878611, 0.122126, 0.150396, 0.197079, 0.270569, 0.331326, 0.434689, 0.573841, 0.770679, 1.05843, 1.479", \
            "0.0950069, 0.133932, 0.166184, 0.219689, 0.303367, 0.372207, 0.490878, 0.646964, 0.86281, 1.17067, 1.62474", \
            "0.104495, 0.150944, 0.189602, 0.254127, 0.355884, 0.438029, 0.580279, 0.768595, 1.01975, 1.36736, 1.86692", \
            "0.110213, 0.162652, 0.206547, 0.280053, 0.396535, 0.491066, 0.652063, 0.867527, 1.15214, 1.53619, 2.07617" \
          );
        }
        rise_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156767, 0.0232065, 0.0305717, 0.0445891, 0.0729934, 0.101853, 0.163411, 0.266424, 0.439223, 0.726826, 1.20691", \
            "0.0228562, 0.03149, 0.0399577, 0.0558233, 0.0856028, 0.114201, 0.172427, 0.271262, 0.440068, 0.726879, 1.20689", \
            "0.0293025, 0.0386245, 0.0472623, 0.0643088, 0.0960141, 0.125837, 0.186298, 0.282467, 0.447705, 0.728482, 1.20678", \
            "0.0349992, 0.045144, 0.0543454, 0.0715777, 0.105003, 0.136127, 0.198244, 0.29636, 0.458186, 0.735459, 1.20782", \
            "0.0402283, 0.0511944, 0.0609368, 0.0788425, 0.112839, 0.145436, 0.208817, 0.309992, 0.470932, 0.744696, 1.21149", \
            "0.0494449, 0.06236, 0.0731189, 0.0925004, 0.12753, 0.161465, 0.228874, 0.332465, 0.499066, 0.767629, 1.22741", \
            "0.0577506, 0.0722503, 0.0843761, 0.105186, 0.142017, 0.176143, 0.246122, 0.353167, 0.524231, 0.795197, 1.24759", \
            "0.0729959, 0.0897618, 0.104169, 0.12833, 0.16863, 0.205177, 0.276581, 0.39086, 0.567325, 0.850087, 1.29781", \
            "0.0866307, 0.105717, 0.121695, 0.14914, 0.193246, 0.231948, 0.306034, 0.422985, 0.607944, 0.895442, 1.35475", \
            "0.11097, 0.134519, 0.153451, 0.185481, 0.237837, 0.281135, 0.361491, 0.482294, 0.677056, 0.978872, 1.45571", \
            "0.133028, 0.160212, 0.182202, 0.218161, 0.27708, 0.326043, 0.412723, 0.540061, 0.737696, 1.0543, 1.54172", \
            "0.17322, 0.2064, 0.233501, 0.277564, 0.346493, 0.404735, 0.505611, 0.645743, 0.855019, 1.18245, 1.7024", \
            "0.210321, 0.248297, 0.279617, 0.330722, 0.409539, 0.474325, 0.589238, 0.742885, 0.965222, 1.3007, 1.83991" \
          );
        }
        cell_fall (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199591, 0.0260263, 0.0312947, 0.0409454, 0.0586273, 0.0752106, 0.109446, 0.166014, 0.260671, 0.418489, 0.681326", \
            "0.0306054, 0.0390037, 0.0462715, 0.0591909, 0.0817354, 0.101567, 0.140293, 0.199233, 0.294042, 0.451788, 0.71481", \
            "0.0381975, 0.0486131, 0.0573188, 0.0724147, 0.0982038, 0.121266, 0.163801, 0.228099, 0.327173, 0.485203, 0.748152", \
            "0.0440929, 0.056473, 0.0665116, 0.0835131, 0.111945, 0.13708, 0.184048, 0.251941, 0.357076, 0.518361, 0.781302", \
            "0.0490771, 0.0631425, 0.0745312, 0.093413, 0.124379, 0.151118, 0.20139, 0.273888, 0.382848, 0.550412, 0.814429", \
            "0.0575818, 0.074245, 0.0880394, 0.110512, 0.146165, 0.176405, 0.231493, 0.312077, 0.429201, 0.607563, 0.880784", \
            "0.0646406, 0.0835763, 0.0992482, 0.125125, 0.165266, 0.198499, 0.258422, 0.344585, 0.471232, 0.656758, 0.942985", \
            "0.0761032, 0.0992727, 0.117958, 0.149142, 0.197902, 0.237038, 0.305623, 0.401438, 0.541961, 0.746027, 1.04943", \
            "0.0853914, 0.112084, 0.13371, 0.169077, 0.225155, 0.270068, 0.346936, 0.452151, 0.60263, 0.823578, 1.14321", \
            "0.100259, 0.132698, 0.159164, 0.20243, 0.26976, 0.324776, 0.417302, 0.539705, 0.709993, 0.953929, 1.31103", \
            "0.112163, 0.149286, 0.179768, 0.229776, 0.306922, 0.369752, 0.476955, 0.615538, 0.803651, 1.06749, 1.45272", \
            "0.131108, 0.175793, 0.212714, 0.273764, 0.368664, 0.444304, 0.574148, 0.743897, 0.966129, 1.26823, 1.6943", \
            "0.146255, 0.197005, 0.239132, 0.309161, 0.418752, 0.506581, 0.654452, 0.850182, 1.1048, 1.44217, 1.9087" \
          );
        }
        fall_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125461, 0.018343, 0.0239198, 0.0345521, 0.0552985, 0.0764961, 0.121631, 0.197958, 0.326285, 0.540118, 0.896596", \
            "0.0192381, 0.0260366, 0.0326843, 0.0451881, 0.0677884, 0.0896004, 0.132722, 0.204695, 0.328453, 0.540025, 0.896788", \
            "0.0253793, 0.0328211, 0.0396937, 0.052934, 0.0778943, 0.100579, 0.146454, 0.218027, 0.338232, 0.544001, 0.896746", \
            "0.030831, 0.0391213, 0.0463795, 0.0599557, 0.0860568, 0.110536, 0.157512, 0.232244, 0.350682, 0.553303, 0.899454", \
            "0.0358518, 0.0448456, 0.0527489, 0.0669138, 0.0933642, 0.118952, 0.168032, 0.244416, 0.365243, 0.564282, 0.906121", \
            "0.0448174, 0.0555906, 0.0644019, 0.0800019, 0.10764, 0.133821, 0.186813, 0.265991, 0.392546, 0.591338, 0.925531", \
            "0.0529982, 0.0651976, 0.0752369, 0.0921534, 0.12142, 0.148186, 0.202604, 0.286601, 0.415428, 0.620489, 0.949967", \
            "0.0681638, 0.082416, 0.0944838, 0.114534, 0.147166, 0.175939, 0.231692, 0.320934, 0.45798, 0.670942, 1.0078", \
            "0.0818802, 0.0982032, 0.111748, 0.134659, 0.170648, 0.201849, 0.260347, 0.350759, 0.495838, 0.714616, 1.06399", \
            "0.106563, 0.127073, 0.143238, 0.170296, 0.213853, 0.249054, 0.313529, 0.408704, 0.559416, 0.796784, 1.15623", \
            "0.129096, 0.1531, 0.172139, 0.202695, 0.252108, 0.292578, 0.362805, 0.463812, 0.617531, 0.865476, 1.24109", \
            "0.170473, 0.200151, 0.224048, 0.262155, 0.320443, 0.369288, 0.452783, 0.565967, 0.731235, 0.98462, 1.39274", \
            "0.208944, 0.243265, 0.270958, 0.31587, 0.383173, 0.437816, 0.533624, 0.659008, 0.836724, 1.10105, 1.51905" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00377886, 0.00386915, 0.00393385, 0.00400439, 0.00407182, 0.00410457, 0.00413828, 0.00415626, 0.00416991, 0.00417826, 0.00418297", \
            "0.00370492, 0.00374708, 0.00378552, 0.0038503, 0.00393609, 0.00398925, 0.00405163, 0.00409685, 0.0041327, 0.00415665, 0.00416736", \
            "0.00374549, 0.00375529, 0.00377313, 0.00380949, 0.00387656, 0.00392288, 0.0039915, 0.00405256, 0.00410389, 0.00413144, 0.00415654", \
            "0.00381545, 0.00380167, 0.00380216, 0.00381596, 0.00385831, 0.00389755, 0.00395646, 0.00402016, 0.00407628, 0.00411703, 0.00414573", \
            "0.00390147, 0.00386709, 0.00385193, 0.00384619, 0.00386287, 0.00388878, 0.00394133, 0.00399831, 0.00405587, 0.00410022, 0.00413612", \
            "0.00409951, 0.00402985, 0.00398928, 0.00394649, 0.00391805, 0.0039178, 0.00393843, 0.00397945, 0.00403545, 0.0040798, 0.0041205", \
            "0.00431973, 0.0042186, 0.00415548, 0.00407932, 0.00401019, 0.00398342, 0.00397309, 0.00399023, 0.00402463, 0.00406897, 0.00411088", \
            "0.00480073, 0.0046442, 0.00454011, 0.00440412, 0.00425747, 0.00417959, 0.0041023, 0.00405955, 0.0040582, 0.00407853, 0.00410723", \
            "0.00531482, 0.00510949, 0.00496845, 0.00477789, 0.00455852, 0.00443227, 0.00428922, 0.0041866, 0.00412776, 0.00411089, 0.00412399", \
            "0.00639575, 0.00611019, 0.00590402, 0.00561422, 0.00526261, 0.00504504, 0.00477227, 0.00454016, 0.00436648, 0.00425601, 0.0042055", \
            "0.00751907, 0.00716854, 0.00690715, 0.00652903, 0.00605358, 0.00575009, 0.00535396, 0.00499369, 0.0046976, 0.00447793, 0.0043398", \
            "0.00983346, 0.0093806, 0.00903044, 0.00850157, 0.0078034, 0.00733899, 0.00670741, 0.00609706, 0.00554585, 0.00509097, 0.00475722", \
            "0.0121972, 0.0116668, 0.0112453, 0.0105933, 0.0096983, 0.00908665, 0.00823343, 0.00738271, 0.0065753, 0.0058744, 0.00531504" \
          );
        }
        fall_power (energy_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000531414, -0.000429357, -0.000369434, -0.000303858, -0.000246911, -0.00022224, -0.000198341, -0.000182964, -0.000173159, -0.000167155, -0.000163457", \
            "-0.000639533, -0.00058118, -0.000531341, -0.000456337, -0.000367107, -0.000318351, -0.000265366, -0.000227294, -0.000201285, -0.000184652, -0.000174174", \
            "-0.000613913, -0.000590392, -0.000562681, -0.000509738, -0.000429791, -0.000376754, -0.000312422, -0.000261629, -0.000224459, -0.000199371, -0.000183556", \
            "-0.00055174, -0.000555007, -0.000545496, -0.000516182, -0.000456063, -0.000408857, -0.000343572, -0.000286956, -0.000242571, -0.000212964, -0.000192638", \
            "-0.00047146, -0.000497048, -0.000503908, -0.000496129, -0.000458928, -0.00042143, -0.000362411, -0.00030446, -0.000256726, -0.000223037, -0.000199418", \
            "-0.000279528, -0.000344072, -0.000378519, -0.000410211, -0.000418872, -0.000405981, -0.00036927, -0.000320686, -0.000273431, -0.00023628, -0.000209549", \
            "-6.2483e-05, -0.000160884, -0.000220265, -0.000287142, -0.000339525, -0.000352786, -0.000345349, -0.00031562, -0.000276223, -0.000240119, -0.000213514", \
            "0.000416103, 0.000258529, 0.000154933, 2.36563e-05, -0.000110351, -0.000175924, -0.000233654, -0.000254565, -0.000247965, -0.000227919, -0.000206949", \
            "0.000930434, 0.000721739, 0.000578649, 0.000388861, 0.000178305, 6.22823e-05, -6.22808e-05, -0.000143014, -0.000181259, -0.000190301, -0.0001864", \
            "0.00201649, 0.00172363, 0.00151214, 0.00121692, 0.000863505, 0.000651692, 0.000394574, 0.000186979, 3.89821e-05, -5.0921e-05, -9.99076e-05", \
            "0.00314826, 0.00278679, 0.00251777, 0.00212954, 0.00164474, 0.00134097, 0.00095488, 0.000617462, 0.000348415, 0.00015845, 3.80834e-05", \
            "0.00548334, 0.00501563, 0.00465278, 0.00410669, 0.00338724, 0.00291137, 0.00227634, 0.0016808, 0.00115733, 0.000739713, 0.000433979", \
            "0.00787142, 0.00732211, 0.00688528, 0.00620954, 0.00528543, 0.00465349, 0.00378112, 0.00293232, 0.00215013, 0.00148693, 0.000968799" \
          );
        }
      }
    }
  }
}
