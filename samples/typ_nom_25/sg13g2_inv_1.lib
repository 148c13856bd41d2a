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
      capacitance : 0.0030901;
      rise_capacitance : 0.00309378;
      fall_capacitance : 0.00308641;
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
            "0.0191687, 0.0246165, 0.0299575, 0.0404837, 0.061269, 0.0819293, 0.124976, 0.196053, 0.314987, 0.513166, 0.843433", \
            "0.0319056, 0.0400529, 0.046445, 0.0570527, 0.0778544, 0.0985177, 0.141622, 0.212772, 0.331757, 0.529983, 0.860264", \
            "0.0397543, 0.0508278, 0.0595211, 0.0732933, 0.094721, 0.115404, 0.158495, 0.229572, 0.348576, 0.546827, 0.87712", \
            "0.0455792, 0.0590346, 0.069652, 0.0864688, 0.111496, 0.132235, 0.175365, 0.246371, 0.365325, 0.563567, 0.893861", \
            "0.0502996, 0.0657715, 0.0780666, 0.097592, 0.126624, 0.149109, 0.192239, 0.263327, 0.382109, 0.580333, 0.910604", \
            "0.0578082, 0.076631, 0.0917518, 0.115976, 0.152107, 0.180019, 0.226151, 0.297251, 0.416065, 0.61399, 0.944233", \
            "0.0637043, 0.0852764, 0.102744, 0.130945, 0.173278, 0.206015, 0.259343, 0.3313, 0.450098, 0.647907, 0.978044", \
            "0.0727299, 0.0988028, 0.120092, 0.154835, 0.207693, 0.248839, 0.315868, 0.399199, 0.518282, 0.716265, 1.04584", \
            "0.0795174, 0.109265, 0.133688, 0.173782, 0.23539, 0.283738, 0.362777, 0.460899, 0.586556, 0.78452, 1.1138", \
            "0.0893153, 0.125009, 0.154495, 0.203269, 0.27912, 0.339412, 0.438898, 0.562883, 0.717848, 0.921003, 1.25087", \
            "0.0961212, 0.136644, 0.170258, 0.226095, 0.313541, 0.383621, 0.50025, 0.646613, 0.829807, 1.05716, 1.38742", \
            "0.104761, 0.153029, 0.193301, 0.260577, 0.366813, 0.452699, 0.597336, 0.781356, 1.0133, 1.30077, 1.66027", \
            "0.109537, 0.163994, 0.209647, 0.286202, 0.407707, 0.506499, 0.673923, 0.889001, 1.1626, 1.50301, 1.92388" \
          );
        }
        rise_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118023, 0.0189082, 0.0263828, 0.0412965, 0.0711238, 0.100959, 0.163283, 0.266387, 0.439013, 0.726745, 1.2063", \
            "0.0210861, 0.0260135, 0.0311781, 0.043356, 0.0712405, 0.101063, 0.163314, 0.266455, 0.439051, 0.726757, 1.20628", \
            "0.0290365, 0.0357382, 0.0411627, 0.0509062, 0.0748751, 0.102029, 0.163475, 0.266529, 0.439114, 0.726817, 1.20634", \
            "0.035719, 0.0438987, 0.0503387, 0.0607897, 0.0816844, 0.106375, 0.163927, 0.266614, 0.439161, 0.726808, 1.20638", \
            "0.0416451, 0.0511658, 0.0586379, 0.070559, 0.0902873, 0.11282, 0.166919, 0.266469, 0.439391, 0.726898, 1.20644", \
            "0.0520987, 0.0640112, 0.073331, 0.088063, 0.110428, 0.129825, 0.17767, 0.269731, 0.439568, 0.72689, 1.2066", \
            "0.0613436, 0.0752642, 0.0862474, 0.103569, 0.129347, 0.149856, 0.192744, 0.277982, 0.44043, 0.727101, 1.2066", \
            "0.0777777, 0.0950149, 0.108779, 0.130681, 0.16302, 0.188102, 0.230401, 0.304109, 0.451874, 0.727096, 1.20668", \
            "0.0925116, 0.112483, 0.128548, 0.154331, 0.192627, 0.22209, 0.270682, 0.338677, 0.473049, 0.732912, 1.20767", \
            "0.119064, 0.143501, 0.163336, 0.195481, 0.243969, 0.281401, 0.342027, 0.418755, 0.534235, 0.767395, 1.21257", \
            "0.143357, 0.171411, 0.194332, 0.231715, 0.288694, 0.333069, 0.404903, 0.494289, 0.610597, 0.819723, 1.23426", \
            "0.18824, 0.222007, 0.249937, 0.295886, 0.366717, 0.422612, 0.514116, 0.627138, 0.769037, 0.959195, 1.32299", \
            "0.230347, 0.268535, 0.30046, 0.353395, 0.435627, 0.500973, 0.60905, 0.743286, 0.910184, 1.12111, 1.44682" \
          );
        }
        cell_fall (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177593, 0.0221306, 0.0263841, 0.0347352, 0.0512501, 0.0676858, 0.10193, 0.158492, 0.253156, 0.410898, 0.673784", \
            "0.0306295, 0.0377733, 0.043358, 0.052233, 0.0687844, 0.0852222, 0.119464, 0.176065, 0.270758, 0.428532, 0.691429", \
            "0.0389937, 0.0488031, 0.0564636, 0.0685172, 0.0865449, 0.102996, 0.137193, 0.193734, 0.288428, 0.44619, 0.709099", \
            "0.0454422, 0.0574534, 0.0668648, 0.0816822, 0.103564, 0.120697, 0.154907, 0.211388, 0.305944, 0.463714, 0.726633", \
            "0.0508232, 0.0647356, 0.0756952, 0.0929805, 0.118477, 0.138102, 0.17267, 0.22914, 0.323579, 0.481279, 0.744183", \
            "0.059697, 0.0768195, 0.0904339, 0.112052, 0.144015, 0.168497, 0.208331, 0.264824, 0.359145, 0.516602, 0.779423", \
            "0.0669646, 0.0867681, 0.102624, 0.127964, 0.165585, 0.194489, 0.241251, 0.300544, 0.39493, 0.552099, 0.814816", \
            "0.0787453, 0.10298, 0.122545, 0.154123, 0.201538, 0.238094, 0.297257, 0.370117, 0.466651, 0.623844, 0.885785", \
            "0.0882705, 0.116151, 0.1388, 0.175557, 0.23125, 0.274463, 0.344523, 0.430802, 0.538335, 0.69556, 0.957293", \
            "0.103476, 0.137306, 0.164975, 0.210256, 0.279653, 0.334095, 0.423018, 0.532796, 0.668846, 0.838885, 1.10052", \
            "0.115651, 0.154322, 0.186115, 0.238395, 0.31911, 0.382944, 0.487936, 0.618228, 0.779774, 0.978878, 1.24417", \
            "0.134961, 0.181417, 0.21988, 0.283565, 0.382826, 0.462064, 0.593818, 0.759101, 0.965304, 1.21862, 1.53", \
            "0.150347, 0.203043, 0.246908, 0.319887, 0.434329, 0.526254, 0.680105, 0.87491, 1.11951, 1.42073, 1.79008" \
          );
        }
        fall_transition (delay_0_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.002867, 0.004733, 0.008467, 0.015933, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090259, 0.0140548, 0.019584, 0.0306813, 0.0528387, 0.0749919, 0.12128, 0.197853, 0.326067, 0.539754, 0.895923", \
            "0.0176198, 0.0215915, 0.0249801, 0.0333525, 0.0532953, 0.0751436, 0.121367, 0.19794, 0.32612, 0.539786, 0.895943", \
            "0.0250146, 0.0302835, 0.0344834, 0.0413873, 0.0577547, 0.0770718, 0.121551, 0.198089, 0.326232, 0.53987, 0.895954", \
            "0.0313744, 0.0378808, 0.0429136, 0.0510401, 0.0650567, 0.0821141, 0.123237, 0.19815, 0.326168, 0.539887, 0.896045", \
            "0.037083, 0.0447352, 0.0506349, 0.0599212, 0.0742349, 0.0891131, 0.126825, 0.198459, 0.326453, 0.540037, 0.896002", \
            "0.0472971, 0.0570247, 0.0644948, 0.0761101, 0.0934198, 0.107139, 0.139167, 0.203822, 0.326809, 0.540236, 0.896257", \
            "0.0564266, 0.0679692, 0.0768636, 0.0906628, 0.110802, 0.126579, 0.15539, 0.213939, 0.329856, 0.540395, 0.89656", \
            "0.0727805, 0.0873987, 0.0987695, 0.116485, 0.142152, 0.161751, 0.194077, 0.242732, 0.344726, 0.541778, 0.897504", \
            "0.0875258, 0.104746, 0.118238, 0.139386, 0.170081, 0.193306, 0.231027, 0.279395, 0.369283, 0.552823, 0.897696", \
            "0.114199, 0.135756, 0.152814, 0.17978, 0.219334, 0.249217, 0.297059, 0.356164, 0.435813, 0.593239, 0.909882", \
            "0.138638, 0.163778, 0.183814, 0.215731, 0.262899, 0.298785, 0.355918, 0.425797, 0.514396, 0.652164, 0.939235", \
            "0.183804, 0.214727, 0.23969, 0.279817, 0.339869, 0.386009, 0.460013, 0.549568, 0.660221, 0.799851, 1.04093", \
            "0.226148, 0.261628, 0.290606, 0.337573, 0.408448, 0.463295, 0.551891, 0.659445, 0.790941, 0.953533, 1.1734" \
          );
        }
      }
    }
  }
}
