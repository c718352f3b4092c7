/*
 * mt_dense at ss_100C_1v60: written by magtrack.characterise from ngspice runs; do not edit.
 * Netlists: build/extracted/mt_dense, as signoff extract writes them. Models: the kit's combined library,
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
library ("mt_dense__ss_100C_1v60") {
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

  cell ("mt_dense__inv_2") {
    area : 3.7536;
    cell_leakage_power : 0.0067915;
    leakage_power () {
      when : "!A";
      value : 0.010433;
    }
    leakage_power () {
      when : "A";
      value : 0.00315;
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
      capacitance : 0.004537144;
      rise_capacitance : 0.004537144;
      fall_capacitance : 0.004535856;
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
          values ("0.02481858, 0.03050087, 0.04624606, 0.09046787, 0.2189137, 0.5970239, 1.71307", \
            "0.03053765, 0.03612239, 0.05200852, 0.09670442, 0.2255408, 0.6038355, 1.719951", \
            "0.04543193, 0.05074954, 0.0662492, 0.1110221, 0.2403566, 0.6190169, 1.735292", \
            "0.07210101, 0.08101775, 0.1005488, 0.1449248, 0.2744087, 0.6535622, 1.770142", \
            "0.1150913, 0.1302565, 0.1631629, 0.2242049, 0.3538505, 0.7332285, 1.850252", \
            "0.1839954, 0.2096574, 0.265603, 0.3685687, 0.5389757, 0.9177912, 2.035038", \
            "0.2982432, 0.3395058, 0.4318406, 0.6055543, 0.8916754, 1.345599, 2.461928");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01483655, 0.0175467, 0.02486211, 0.04588449, 0.1073804, 0.2886493, 0.8238009", \
            "0.02012046, 0.02282043, 0.03040839, 0.05162524, 0.1132297, 0.2945412, 0.8297084", \
            "0.02908918, 0.03341576, 0.04299021, 0.06450104, 0.1262703, 0.3076732, 0.8428751", \
            "0.04123966, 0.04820979, 0.06377038, 0.09353554, 0.1560163, 0.3375206, 0.872773", \
            "0.05580615, 0.06739816, 0.09287295, 0.141162, 0.2245871, 0.4063029, 0.9415352", \
            "0.06671517, 0.08616929, 0.1287056, 0.2081895, 0.3429759, 0.5657146, 1.100269", \
            "0.05527719, 0.08763029, 0.1587411, 0.2913181, 0.5126446, 0.869348, 1.467758");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01773331, 0.02471145, 0.04524092, 0.10611, 0.2861323, 0.8177705, 2.387665", \
            "0.01776721, 0.02472796, 0.04523586, 0.1060998, 0.286127, 0.8177671, 2.387664", \
            "0.02032504, 0.02596113, 0.04518042, 0.1061192, 0.2861291, 0.8177666, 2.387664", \
            "0.03381237, 0.03925185, 0.05285717, 0.1064863, 0.2861235, 0.817772, 2.387664", \
            "0.05776214, 0.06635882, 0.08525846, 0.1265374, 0.286515, 0.8177723, 2.387665", \
            "0.1008604, 0.1154544, 0.1462078, 0.2031153, 0.3265452, 0.8177695, 2.387664", \
            "0.1724633, 0.1980688, 0.2521835, 0.3469239, 0.5036637, 0.8831218, 2.387663");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.008514136, 0.01161498, 0.02062576, 0.0482306, 0.1299526, 0.3715699, 1.08519", \
            "0.009195595, 0.01193283, 0.02055724, 0.04822481, 0.1299524, 0.3715698, 1.08519", \
            "0.01477394, 0.01737524, 0.02383001, 0.0484222, 0.1299273, 0.3715717, 1.085192", \
            "0.02438818, 0.028344, 0.03766714, 0.05773783, 0.1303042, 0.3715692, 1.08519", \
            "0.04302449, 0.04951729, 0.06366249, 0.09175223, 0.150528, 0.3715674, 1.085188", \
            "0.07869193, 0.0892874, 0.1118705, 0.1543726, 0.2318527, 0.4073208, 1.085191", \
            "0.1447131, 0.1629439, 0.2009179, 0.2688357, 0.3854748, 0.5924948, 1.135669");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.009231376, 0.009442082, 0.009717946, 0.009934535, 0.01004099, 0.01008066, 0.01009739", \
            "0.008899931, 0.009066613, 0.009394989, 0.009750332, 0.009967032, 0.01005759, 0.01009364", \
            "0.00874619, 0.008869798, 0.009117048, 0.009514436, 0.009878249, 0.01007194, 0.0101514", \
            "0.008743402, 0.008795344, 0.008914567, 0.009213449, 0.009639143, 0.009973778, 0.01013815", \
            "0.008806541, 0.008820802, 0.008874197, 0.00901022, 0.009330205, 0.009752328, 0.01004635", \
            "0.009167604, 0.009134005, 0.009083502, 0.009060315, 0.009155724, 0.009465572, 0.009857216", \
            "0.01027722, 0.01016173, 0.009954566, 0.009676824, 0.009428073, 0.009380608, 0.00963304");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002282593, -0.002033777, -0.001783922, -0.001604075, -0.001526001, -0.001497499, -0.001487393", \
            "-0.002611393, -0.002359955, -0.001979607, -0.001694141, -0.001558865, -0.001509269, -0.001492088", \
            "-0.002765414, -0.002639427, -0.002320955, -0.001904461, -0.001654663, -0.001550514, -0.001512854", \
            "-0.003051944, -0.002943332, -0.002677626, -0.002233136, -0.001828155, -0.001621263, -0.001539871", \
            "-0.003070815, -0.003032119, -0.002907192, -0.002588336, -0.002113124, -0.001757707, -0.001592615", \
            "-0.002729118, -0.002757535, -0.002782718, -0.002712535, -0.002406726, -0.001973476, -0.001689634", \
            "-0.001556864, -0.00167542, -0.001898317, -0.002175347, -0.00231168, -0.00212634, -0.001810351");
        }
      }
    }
  }

  cell ("mt_dense__clkbuf_8") {
    area : 16.2656;
    cell_leakage_power : 0.040748;
    leakage_power () {
      when : "!A";
      value : 0.033465;
    }
    leakage_power () {
      when : "A";
      value : 0.048031;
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
      capacitance : 0.00908775;
      rise_capacitance : 0.009076562;
      fall_capacitance : 0.00908775;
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
          values ("0.06883194, 0.07132196, 0.07972802, 0.1066675, 0.1979018, 0.5303049, 1.764382", \
            "0.07446292, 0.07694142, 0.08533923, 0.1122341, 0.2035392, 0.5359636, 1.770024", \
            "0.08716977, 0.08965031, 0.09797515, 0.124709, 0.2160845, 0.5486983, 1.782797", \
            "0.1155676, 0.1180251, 0.1263101, 0.1528668, 0.2442853, 0.5773077, 1.811588", \
            "0.1629739, 0.1657146, 0.1747314, 0.2022454, 0.2939709, 0.6272264, 1.861796", \
            "0.2297187, 0.233144, 0.2438838, 0.2737691, 0.3661097, 0.6998446, 1.934527", \
            "0.3099896, 0.3149004, 0.3297987, 0.3666258, 0.4618905, 0.7950993, 2.030164");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.09883143, 0.1010484, 0.1079964, 0.1270409, 0.1771635, 0.3382788, 0.9302095", \
            "0.104821, 0.1070336, 0.1139788, 0.1330306, 0.1831758, 0.344293, 0.936221", \
            "0.1190317, 0.121223, 0.1281541, 0.1471617, 0.1973188, 0.3584533, 0.9503843", \
            "0.153037, 0.1552207, 0.1620936, 0.1810134, 0.2312266, 0.3924492, 0.9844134", \
            "0.2303523, 0.2326694, 0.2397995, 0.2590614, 0.309665, 0.4711217, 1.063178", \
            "0.3655854, 0.3686008, 0.3779418, 0.4014641, 0.4568774, 0.62048, 1.212259", \
            "0.5832909, 0.5875793, 0.6006348, 0.6326853, 0.6990534, 0.8676408, 1.460443");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.02034251, 0.02263666, 0.03091976, 0.06320853, 0.1878048, 0.6543182, 2.39007", \
            "0.02038186, 0.02262654, 0.0309048, 0.06320014, 0.1878039, 0.6543174, 2.39007", \
            "0.02035799, 0.0224368, 0.03106835, 0.06324169, 0.1877853, 0.6543214, 2.390071", \
            "0.02093537, 0.02307765, 0.0314597, 0.06338871, 0.187783, 0.6543199, 2.39007", \
            "0.02488857, 0.02702769, 0.03492887, 0.06568209, 0.1883092, 0.6543182, 2.39007", \
            "0.03327797, 0.03531735, 0.04282133, 0.07103682, 0.1902977, 0.6550181, 2.390071", \
            "0.05034703, 0.05297165, 0.0607341, 0.0855895, 0.1950922, 0.6567337, 2.390627");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01940597, 0.02040783, 0.02522566, 0.04056569, 0.09381737, 0.3011134, 1.089599", \
            "0.01940203, 0.02043013, 0.02520922, 0.04057354, 0.09382128, 0.3011117, 1.089599", \
            "0.01937992, 0.02056161, 0.02534754, 0.04050835, 0.09383463, 0.3011204, 1.089598", \
            "0.01940232, 0.02053387, 0.02524147, 0.04070232, 0.09386709, 0.3011127, 1.089598", \
            "0.02151476, 0.02276502, 0.02722209, 0.04194258, 0.09431163, 0.301148, 1.089598", \
            "0.03202449, 0.03351306, 0.03824344, 0.05229497, 0.1016507, 0.3030329, 1.089598", \
            "0.05103665, 0.05293426, 0.05883386, 0.07438475, 0.1189499, 0.3097972, 1.091471");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.0319462, 0.03222039, 0.03307957, 0.03498325, 0.03672288, 0.03735341, 0.03752289", \
            "0.03179028, 0.03204188, 0.03289496, 0.03472496, 0.036537, 0.03718803, 0.03733562", \
            "0.03130055, 0.03153029, 0.03230395, 0.03394043, 0.03584656, 0.03670235, 0.0369009", \
            "0.03015562, 0.03033237, 0.03094004, 0.03231185, 0.03428308, 0.03558656, 0.03597463", \
            "0.029359, 0.02947759, 0.02993051, 0.03100384, 0.0328347, 0.03453961, 0.03527533", \
            "0.02926861, 0.02934381, 0.02962892, 0.0304211, 0.03198205, 0.03387217, 0.03504282", \
            "0.03094557, 0.0309688, 0.03109126, 0.0315486, 0.03270386, 0.03452933, 0.03608223");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05434719, 0.05463582, 0.05549728, 0.05744339, 0.05926231, 0.0599458, 0.06013413", \
            "0.05381096, 0.05405875, 0.05497313, 0.05696456, 0.05875922, 0.05943253, 0.05961337", \
            "0.05322066, 0.05350689, 0.05435515, 0.0562428, 0.05811437, 0.05882665, 0.05900824", \
            "0.05259786, 0.05280329, 0.05351001, 0.05525498, 0.05720896, 0.05813193, 0.05839694", \
            "0.05168353, 0.05189855, 0.05253474, 0.05397014, 0.05608863, 0.05750927, 0.0580056", \
            "0.05188519, 0.05196685, 0.05230127, 0.05334864, 0.05536099, 0.05721789, 0.05806681", \
            "0.05370804, 0.05370529, 0.053782, 0.05433382, 0.05591808, 0.05799747, 0.05925886");
        }
      }
    }
  }

  cell ("mt_dense__conb_1") {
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

  cell ("mt_dense__tap_1") {
    area : 2.5024;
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

  cell ("mt_dense__fill_1") {
    area : 1.2512;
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

  cell ("mt_dense__fill_2") {
    area : 2.5024;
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
