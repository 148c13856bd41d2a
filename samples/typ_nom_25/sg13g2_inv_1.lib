library ("egcarry_sg13g2_inv_1_typ_nom_25") {
  comment : "egcarry: sg13g2_inv_1 at corner typ_nom_25 (1.2 V, 25 C), ngspice runs of the extracted view";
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
      capacitance : 0.00220574;
      rise_capacitance : 0.0021954;
      fall_capacitance : 0.00221608;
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
            "0.0216728, 0.0288446, 0.0351345, 0.0469356, 0.0684848, 0.0891773, 0.132225, 0.203304, 0.32224, 0.520418, 0.850684", \
            "0.0319463, 0.0415741, 0.0499777, 0.0652243, 0.0918231, 0.115782, 0.162849, 0.235093, 0.354169, 0.552413, 0.882717", \
            "0.0390483, 0.0507955, 0.0607187, 0.0781346, 0.108528, 0.135707, 0.186584, 0.264767, 0.385991, 0.584365, 0.914746", \
            "0.0443937, 0.0581905, 0.0695402, 0.0889758, 0.122022, 0.151688, 0.207036, 0.289051, 0.416263, 0.616008, 0.946499", \
            "0.048805, 0.0643752, 0.0770923, 0.0985033, 0.134183, 0.165546, 0.224803, 0.310744, 0.443446, 0.647506, 0.978229", \
            "0.0561403, 0.0744026, 0.0896622, 0.114785, 0.155344, 0.190274, 0.254956, 0.349888, 0.490026, 0.70664, 1.04179", \
            "0.0619791, 0.0826163, 0.0998103, 0.128508, 0.173746, 0.211798, 0.281225, 0.382911, 0.532075, 0.757349, 1.10394", \
            "0.070994, 0.095959, 0.11631, 0.150506, 0.204683, 0.248923, 0.327533, 0.439124, 0.604791, 0.846055, 1.21541", \
            "0.0778409, 0.106362, 0.129731, 0.168275, 0.230118, 0.280192, 0.367361, 0.488771, 0.665682, 0.925906, 1.31005", \
            "0.0878837, 0.122146, 0.150414, 0.19709, 0.27059, 0.33134, 0.434712, 0.573843, 0.770663, 1.05838, 1.47893", \
            "0.0950369, 0.133965, 0.166214, 0.219724, 0.303389, 0.372213, 0.490909, 0.647003, 0.862813, 1.17065, 1.62469", \
            "0.104529, 0.150952, 0.189635, 0.25418, 0.355938, 0.438056, 0.580333, 0.768641, 1.01976, 1.36742, 1.86692", \
            "0.110261, 0.162701, 0.206586, 0.280097, 0.396598, 0.491153, 0.652143, 0.867612, 1.15222, 1.53626, 2.07622" \
          );
        }
        rise_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156856, 0.0232263, 0.0305902, 0.0445954, 0.0729674, 0.101838, 0.16338, 0.26639, 0.439012, 0.726747, 1.2063", \
            "0.0228557, 0.0315027, 0.0399683, 0.0558403, 0.0856736, 0.114254, 0.172475, 0.271139, 0.439918, 0.726779, 1.20628", \
            "0.0293043, 0.0386305, 0.0472614, 0.0643276, 0.0960324, 0.125928, 0.186366, 0.282608, 0.447551, 0.728442, 1.20634", \
            "0.0349933, 0.0451449, 0.0543563, 0.0715958, 0.105058, 0.136177, 0.19836, 0.29647, 0.458279, 0.735245, 1.20724", \
            "0.0402206, 0.0511857, 0.0609348, 0.078856, 0.11285, 0.145505, 0.208827, 0.310079, 0.471127, 0.744756, 1.21089", \
            "0.0494196, 0.0623509, 0.0731261, 0.0924905, 0.127515, 0.16146, 0.228906, 0.332581, 0.499298, 0.767874, 1.22676", \
            "0.0577146, 0.072219, 0.0843478, 0.105165, 0.142017, 0.176223, 0.246143, 0.353382, 0.524384, 0.795703, 1.24756", \
            "0.0729253, 0.0897305, 0.104131, 0.128306, 0.168605, 0.205171, 0.276641, 0.390924, 0.56759, 0.850411, 1.2979", \
            "0.0865346, 0.105651, 0.121649, 0.149077, 0.193206, 0.231903, 0.306034, 0.42303, 0.608133, 0.895953, 1.35495", \
            "0.11086, 0.134406, 0.153398, 0.185382, 0.237741, 0.281016, 0.361538, 0.482238, 0.677101, 0.979124, 1.45625", \
            "0.13288, 0.160072, 0.18212, 0.218034, 0.277017, 0.325889, 0.412608, 0.539909, 0.737617, 1.05473, 1.54173", \
            "0.17303, 0.206184, 0.233249, 0.277439, 0.346284, 0.40454, 0.505551, 0.645528, 0.854946, 1.18223, 1.70238", \
            "0.210141, 0.248101, 0.279293, 0.33046, 0.409304, 0.474045, 0.588952, 0.742533, 0.964919, 1.30023, 1.83921" \
          );
        }
        cell_fall (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199559, 0.0260223, 0.0312898, 0.0409446, 0.0586265, 0.0752066, 0.109435, 0.165991, 0.260647, 0.418385, 0.681269", \
            "0.0306033, 0.0390009, 0.0462674, 0.0591806, 0.0817203, 0.101549, 0.14029, 0.199224, 0.294018, 0.451756, 0.714634", \
            "0.0381988, 0.0486107, 0.0573153, 0.0724041, 0.0981894, 0.121246, 0.16378, 0.228094, 0.327148, 0.485177, 0.748036", \
            "0.0440984, 0.0564727, 0.0665108, 0.0835052, 0.111934, 0.137057, 0.184019, 0.251912, 0.357077, 0.518358, 0.781214", \
            "0.0490815, 0.0631422, 0.0745314, 0.0934141, 0.124371, 0.151103, 0.201359, 0.273867, 0.38286, 0.550416, 0.814424", \
            "0.0575886, 0.0742526, 0.0880428, 0.110517, 0.146163, 0.176396, 0.231467, 0.312027, 0.429133, 0.607568, 0.880726", \
            "0.0646588, 0.0835878, 0.0992509, 0.125129, 0.165269, 0.198496, 0.258408, 0.344533, 0.471167, 0.656713, 0.943012", \
            "0.0761304, 0.0992924, 0.117969, 0.149148, 0.197904, 0.237039, 0.30563, 0.401413, 0.54189, 0.745966, 1.04938", \
            "0.0854262, 0.112114, 0.133738, 0.169091, 0.22516, 0.270074, 0.346936, 0.452162, 0.602565, 0.82345, 1.14304", \
            "0.100291, 0.132726, 0.159211, 0.202454, 0.269769, 0.324805, 0.417313, 0.539707, 0.709958, 0.953827, 1.31093", \
            "0.112214, 0.149344, 0.179808, 0.229822, 0.306931, 0.369792, 0.476975, 0.615517, 0.803658, 1.06746, 1.45261", \
            "0.131157, 0.175852, 0.21278, 0.273813, 0.368716, 0.444316, 0.574245, 0.743976, 0.966176, 1.2682, 1.69431", \
            "0.146268, 0.197047, 0.239221, 0.309254, 0.418828, 0.506643, 0.654553, 0.850217, 1.10489, 1.44225, 1.90897" \
          );
        }
        fall_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125669, 0.0183717, 0.0239599, 0.0345752, 0.0552929, 0.0764601, 0.121575, 0.197846, 0.326066, 0.539755, 0.895923", \
            "0.0192382, 0.0260424, 0.0327163, 0.0452206, 0.0678297, 0.0896312, 0.132835, 0.204685, 0.328274, 0.539858, 0.895935", \
            "0.0253777, 0.0328332, 0.0397044, 0.0529497, 0.0779167, 0.100666, 0.146529, 0.217971, 0.337963, 0.543784, 0.896125", \
            "0.0308308, 0.03912, 0.0463866, 0.0599653, 0.0860898, 0.110553, 0.157617, 0.232468, 0.350758, 0.552937, 0.898687", \
            "0.0358351, 0.0448459, 0.0527463, 0.0669272, 0.0933834, 0.119048, 0.16801, 0.24464, 0.365553, 0.563975, 0.905628", \
            "0.0448016, 0.055579, 0.0643985, 0.0800125, 0.107616, 0.133839, 0.186782, 0.266223, 0.392739, 0.591598, 0.925555", \
            "0.0529637, 0.0651672, 0.0752385, 0.0921314, 0.12143, 0.148227, 0.202767, 0.286743, 0.415642, 0.620861, 0.949463", \
            "0.0681047, 0.0823686, 0.0944578, 0.114482, 0.147156, 0.17592, 0.231739, 0.321065, 0.458248, 0.671624, 1.00797", \
            "0.0818036, 0.0981479, 0.111681, 0.134587, 0.170628, 0.201825, 0.260346, 0.350958, 0.496216, 0.715467, 1.0647", \
            "0.106472, 0.127013, 0.14319, 0.170205, 0.213744, 0.248958, 0.313512, 0.408657, 0.559624, 0.796516, 1.15671", \
            "0.128951, 0.15298, 0.172053, 0.202544, 0.251992, 0.292442, 0.362738, 0.463645, 0.617569, 0.865445, 1.24144", \
            "0.17022, 0.199972, 0.223828, 0.262029, 0.320282, 0.369059, 0.452565, 0.565716, 0.731183, 0.985149, 1.39269", \
            "0.208601, 0.242975, 0.270787, 0.315623, 0.382948, 0.437583, 0.533386, 0.658746, 0.836856, 1.10066, 1.5183" \
          );
        }
      }
    }
  }
}
