/*
 * mt_12t at ss_100C_1v60: written by magtrack.characterise from ngspice runs; do not edit.
 * Netlists: build/extracted/mt_12t, as signoff extract writes them. Models: the kit's combined library,
 * corner ss, 1.6 V, 100 C. Inputs: straight ramps from rail to rail.
 * Delay at 50 % of the swing; slew from 20 to 80 %, the thresholds of the FA topology study.
 * Loads: 0.5 fF to the drive times 0.165716 pF in 7 steps of equal ratio.
 * Tables hold the slowest side state of each point.
 * Pin capacitance: charge over swing at slew index 3 and load index 3 (from 0), greatest over arcs,
 * side states and edges for capacitance.
 * Energy: rise plus fall is the energy from VPWR and VPB, less leakage, less the load's CV2 on each
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point
 * with gmin 1e-15 S, to 1 fW.
 */
library ("mt_12t__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
  lu_table_template ("delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }

  cell ("mt_12t__inv_2") {
    area : 7.5072;
    cell_leakage_power : 0.0068795;
    leakage_power () {
      when : "!A";
      value : 0.010537;
    }
    leakage_power () {
      when : "A";
      value : 0.003222;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.004778794;
      rise_capacitance : 0.004778794;
      fall_capacitance : 0.004777044;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.331432;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.02653247, 0.03230969, 0.04819111, 0.09253617, 0.2210345, 0.5991696, 1.715224", \
            "0.03206929, 0.03769441, 0.05357059, 0.0983435, 0.227248, 0.6055811, 1.721712", \
            "0.04665906, 0.0520053, 0.06752122, 0.1122539, 0.241647, 0.6203453, 1.736636", \
            "0.07406006, 0.08266337, 0.1017627, 0.1460596, 0.2756053, 0.6548112, 1.771419", \
            "0.1181308, 0.1327942, 0.1649856, 0.225393, 0.3549902, 0.7344378, 1.851511", \
            "0.1888013, 0.2136587, 0.2684584, 0.3703749, 0.5400963, 0.9189437, 2.036261", \
            "0.3055961, 0.3457244, 0.4363568, 0.60839, 0.893346, 1.346703, 2.463098");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01591305, 0.01861823, 0.02608967, 0.04718806, 0.108706, 0.2899884, 0.8251451", \
            "0.0209714, 0.02370361, 0.03129032, 0.05258312, 0.1142172, 0.2955464, 0.8307204", \
            "0.03019474, 0.03436627, 0.04370731, 0.06512978, 0.126926, 0.3083376, 0.843543", \
            "0.04275796, 0.04954353, 0.06476503, 0.09418452, 0.1566208, 0.3381375, 0.8733955", \
            "0.05807989, 0.06929291, 0.09426622, 0.142091, 0.2252032, 0.4069102, 0.9421541", \
            "0.07030983, 0.08915623, 0.1308487, 0.2095594, 0.343846, 0.5663056, 1.100881", \
            "0.06102175, 0.09239745, 0.1621405, 0.2934332, 0.5139143, 0.8701453, 1.468355");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01847638, 0.0254644, 0.04612333, 0.1071051, 0.2871615, 0.81882, 2.388721", \
            "0.01846801, 0.02546849, 0.04613419, 0.1071124, 0.287166, 0.8188218, 2.38872", \
            "0.02045697, 0.0263011, 0.04618559, 0.107177, 0.2871883, 0.8188282, 2.388725", \
            "0.03394509, 0.03946724, 0.05332438, 0.1075052, 0.2871977, 0.8188327, 2.388725", \
            "0.05871417, 0.06702679, 0.08576382, 0.1271983, 0.2875411, 0.8188279, 2.388724", \
            "0.1030326, 0.1171195, 0.1472408, 0.2037494, 0.3272606, 0.8188333, 2.388725", \
            "0.1765869, 0.2013409, 0.2542676, 0.3480369, 0.5042511, 0.883913, 2.388725");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.008275635, 0.0114258, 0.02080252, 0.04850525, 0.1303456, 0.372022, 1.085662", \
            "0.008731289, 0.01154991, 0.02085625, 0.04853255, 0.1303555, 0.3720242, 1.085664", \
            "0.01410291, 0.01679447, 0.02377032, 0.04878313, 0.1303986, 0.3720474, 1.085672", \
            "0.02433087, 0.02833666, 0.03768907, 0.05805613, 0.1307691, 0.372046, 1.085671", \
            "0.0437368, 0.04999577, 0.06401993, 0.09203351, 0.1508155, 0.3720448, 1.085672", \
            "0.08023521, 0.09048722, 0.1126372, 0.1548439, 0.232103, 0.4076494, 1.085674", \
            "0.1476145, 0.1651773, 0.2023452, 0.2696158, 0.3858813, 0.5927182, 1.136045");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.009958533, 0.01016677, 0.01046878, 0.01070961, 0.01082749, 0.01087242, 0.01088883", \
            "0.009643719, 0.009816806, 0.01012737, 0.0104983, 0.01073137, 0.01083115, 0.01086869", \
            "0.009427691, 0.009539871, 0.009769955, 0.01014832, 0.01052642, 0.01072919, 0.0108119", \
            "0.00932753, 0.009388207, 0.009529055, 0.009816828, 0.01026027, 0.01060963, 0.01078201", \
            "0.00938353, 0.009399278, 0.009454505, 0.009600572, 0.009935282, 0.01037692, 0.01068376", \
            "0.009734903, 0.009704074, 0.009658056, 0.009641062, 0.00974717, 0.01007574, 0.01048501", \
            "0.01082828, 0.01071921, 0.01052018, 0.01025004, 0.01000976, 0.00997477, 0.01024642");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002211049, -0.002047561, -0.001840009, -0.001703565, -0.001645743, -0.001624343, -0.001617545", \
            "-0.002572441, -0.002379646, -0.002076084, -0.001815132, -0.001688515, -0.001640489, -0.001623054", \
            "-0.002953187, -0.002780842, -0.002442031, -0.00203174, -0.001779985, -0.001673886, -0.001635038", \
            "-0.003209634, -0.003100954, -0.002831994, -0.002375382, -0.001960053, -0.001746615, -0.001662523", \
            "-0.003243988, -0.003202619, -0.003073708, -0.002745043, -0.002254721, -0.001887903, -0.001717165", \
            "-0.002916352, -0.002941569, -0.002961457, -0.002882152, -0.002562402, -0.002112506, -0.001818144", \
            "-0.001761149, -0.001874197, -0.002088632, -0.00235616, -0.00248077, -0.002278715, -0.001946595");
        }
      }
    }
  }

  cell ("mt_12t__clkbuf_8") {
    area : 24.3984;
    cell_leakage_power : 0.041718;
    leakage_power () {
      when : "!A";
      value : 0.03427;
    }
    leakage_power () {
      when : "A";
      value : 0.049166;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.009520375;
      rise_capacitance : 0.009518812;
      fall_capacitance : 0.009520375;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 1.325728;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07253256, 0.0749917, 0.08335874, 0.1103943, 0.201816, 0.5342967, 1.768389", \
            "0.07785299, 0.0803115, 0.08866736, 0.1156554, 0.2071266, 0.5396152, 1.773686", \
            "0.09032005, 0.0927651, 0.101068, 0.1278558, 0.2193433, 0.5520126, 1.786124", \
            "0.1188133, 0.1212283, 0.1294334, 0.1561008, 0.2476234, 0.5807082, 1.815009", \
            "0.1672519, 0.169924, 0.1787817, 0.2063517, 0.2981625, 0.6315022, 1.866107", \
            "0.2359325, 0.2392388, 0.2496868, 0.2794132, 0.3718594, 0.7056679, 1.94039", \
            "0.3194748, 0.3241734, 0.3386167, 0.3749786, 0.4702604, 0.8035286, 2.038629");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.1038086, 0.1059529, 0.112847, 0.131906, 0.1823234, 0.3436693, 0.9356356", \
            "0.1094227, 0.1115657, 0.1184488, 0.1374736, 0.1879088, 0.3492525, 0.9412162", \
            "0.1233313, 0.1254665, 0.1323308, 0.1512297, 0.2016665, 0.363006, 0.9549666", \
            "0.1571234, 0.1592459, 0.1660648, 0.1849772, 0.2354555, 0.3968742, 0.9888668", \
            "0.2348678, 0.2370829, 0.2440862, 0.2632534, 0.3140772, 0.475733, 1.067821", \
            "0.3722644, 0.3751936, 0.3843036, 0.4075856, 0.4631393, 0.6269057, 1.218718", \
            "0.5936697, 0.5977801, 0.610498, 0.6421684, 0.7086391, 0.877561, 1.470368");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.02108979, 0.02343197, 0.03204265, 0.06456434, 0.1891771, 0.6557103, 2.391469", \
            "0.02110073, 0.0234347, 0.03205245, 0.06457929, 0.1891828, 0.655712, 2.391469", \
            "0.02109644, 0.02344583, 0.03207153, 0.0646755, 0.1891906, 0.6557181, 2.39147", \
            "0.02150098, 0.02381801, 0.03236885, 0.06480816, 0.1892139, 0.6557245, 2.391473", \
            "0.02539289, 0.02762532, 0.03580822, 0.06715226, 0.1897131, 0.6557226, 2.391472", \
            "0.03422939, 0.03630639, 0.04374641, 0.07253014, 0.1918209, 0.6564386, 2.391472", \
            "0.05210728, 0.05450083, 0.06219093, 0.0872344, 0.1967734, 0.6582686, 2.392047");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01996694, 0.02132306, 0.02599222, 0.04139564, 0.09493065, 0.3020875, 1.090496", \
            "0.01996504, 0.02131963, 0.02599686, 0.04144203, 0.09494119, 0.3020886, 1.090497", \
            "0.01996124, 0.02132495, 0.02600172, 0.0417316, 0.09504582, 0.3021065, 1.090503", \
            "0.01999051, 0.02136212, 0.02606764, 0.04179919, 0.09507419, 0.3021031, 1.090507", \
            "0.02209774, 0.02337787, 0.02779048, 0.04285653, 0.09548224, 0.3021387, 1.090506", \
            "0.03318352, 0.03461026, 0.03921309, 0.05345454, 0.1028895, 0.3040022, 1.090508", \
            "0.05308215, 0.0549003, 0.06061029, 0.07601889, 0.1206679, 0.3111532, 1.092408");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03426252, 0.03452694, 0.03536005, 0.03723445, 0.03906552, 0.03973695, 0.03990315", \
            "0.03391925, 0.03418205, 0.03500424, 0.03683934, 0.03873008, 0.03941272, 0.0395583", \
            "0.03328171, 0.03353026, 0.0342852, 0.03589372, 0.03784979, 0.03874176, 0.03893846", \
            "0.03212862, 0.03231927, 0.03290986, 0.03423904, 0.0362478, 0.03760586, 0.03801483", \
            "0.03115232, 0.03128935, 0.03172651, 0.03282931, 0.0347186, 0.03649102, 0.03725212", \
            "0.03101178, 0.03109638, 0.03138384, 0.03219242, 0.0337927, 0.03575064, 0.03696627", \
            "0.03262448, 0.03265557, 0.03278518, 0.03325763, 0.03444724, 0.03633302, 0.03795786");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05706734, 0.05732692, 0.05820372, 0.06020642, 0.06206961, 0.06278333, 0.06298097", \
            "0.056527, 0.0567911, 0.05765729, 0.05964998, 0.06154114, 0.06224724, 0.06243624", \
            "0.05582108, 0.05607792, 0.0569178, 0.05880514, 0.06071313, 0.06146171, 0.0616538", \
            "0.05507933, 0.05530831, 0.05604513, 0.05773287, 0.0597468, 0.0607033, 0.0609779", \
            "0.05425443, 0.05441851, 0.0549744, 0.05639746, 0.05859676, 0.06003216, 0.0605446", \
            "0.05424701, 0.05433677, 0.05468217, 0.05574782, 0.05778457, 0.05970191, 0.06057722", \
            "0.0560166, 0.05601904, 0.05610865, 0.05667828, 0.05829411, 0.0604235, 0.06173021");
        }
      }
    }
  }

  cell ("mt_12t__conb_1") {
    area : 7.5072;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("HI") {
      direction : "output";
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }

  cell ("mt_12t__tap_1") {
    area : 3.7536;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }

  cell ("mt_12t__fill_1") {
    area : 1.8768;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }

  cell ("mt_12t__fill_2") {
    area : 3.7536;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}
