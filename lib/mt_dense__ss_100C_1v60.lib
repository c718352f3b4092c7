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
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point.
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
    cell_leakage_power : 0.01190622;
    leakage_power () {
      when : "!A";
      value : 0.01554761;
    }
    leakage_power () {
      when : "A";
      value : 0.008264825;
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
          values ("0.009231373, 0.009442078, 0.009717941, 0.009934526, 0.01004096, 0.01008059, 0.01009721", \
            "0.008899928, 0.009066609, 0.009394984, 0.009750322, 0.009967009, 0.01005753, 0.01009346", \
            "0.008746187, 0.008869794, 0.009117042, 0.009514425, 0.009878226, 0.01007188, 0.01015122", \
            "0.008743398, 0.00879534, 0.008914561, 0.009213439, 0.009639119, 0.009973713, 0.01013797", \
            "0.008806536, 0.008820796, 0.00887419, 0.009010208, 0.009330179, 0.009752261, 0.01004616", \
            "0.009167596, 0.009133996, 0.009083491, 0.0090603, 0.009155695, 0.009465502, 0.009857028", \
            "0.01027721, 0.01016172, 0.009954548, 0.009676802, 0.009428037, 0.009380532, 0.009632845");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002282596, -0.002033781, -0.001783927, -0.001604085, -0.001526024, -0.001497563, -0.001487576", \
            "-0.002611396, -0.002359959, -0.001979612, -0.001694151, -0.001558888, -0.001509333, -0.001492271", \
            "-0.002765418, -0.002639431, -0.00232096, -0.001904472, -0.001654687, -0.001550578, -0.001513038", \
            "-0.003051949, -0.002943337, -0.002677632, -0.002233147, -0.00182818, -0.001621328, -0.001540055", \
            "-0.003070821, -0.003032125, -0.0029072, -0.002588348, -0.00211315, -0.001757773, -0.001592801", \
            "-0.002729127, -0.002757544, -0.002782729, -0.002712551, -0.002406755, -0.001973545, -0.001689823", \
            "-0.00155688, -0.001675436, -0.001898335, -0.002175369, -0.002311716, -0.002126416, -0.001810547");
        }
      }
    }
  }

  cell ("mt_dense__clkbuf_8") {
    area : 16.2656;
    cell_leakage_power : 0.0714372;
    leakage_power () {
      when : "!A";
      value : 0.06415457;
    }
    leakage_power () {
      when : "A";
      value : 0.07871983;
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
          values ("0.03194618, 0.03222037, 0.03307955, 0.03498321, 0.03672279, 0.0373531, 0.03752179", \
            "0.03179026, 0.03204186, 0.03289494, 0.03472492, 0.0365369, 0.03718772, 0.03733452", \
            "0.03130053, 0.03153027, 0.03230393, 0.03394039, 0.03584646, 0.03670204, 0.03689979", \
            "0.03015559, 0.03033235, 0.03094001, 0.0323118, 0.03428298, 0.03558625, 0.03597352", \
            "0.02935897, 0.02947756, 0.02993048, 0.03100379, 0.0328346, 0.03453929, 0.03527421", \
            "0.02926856, 0.02934376, 0.02962887, 0.03042103, 0.03198192, 0.03387183, 0.03504169", \
            "0.03094547, 0.0309687, 0.03109116, 0.03154848, 0.03270369, 0.03452894, 0.03608105");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05434717, 0.0546358, 0.05549725, 0.05744335, 0.05926221, 0.05994549, 0.06013303", \
            "0.05381094, 0.05405873, 0.0549731, 0.05696452, 0.05875913, 0.05943222, 0.05961227", \
            "0.05322064, 0.05350686, 0.05435513, 0.05624276, 0.05811428, 0.05882634, 0.05900714", \
            "0.05259784, 0.05280327, 0.05350999, 0.05525494, 0.05720886, 0.05813162, 0.05839583", \
            "0.0516835, 0.05189851, 0.05253471, 0.05397009, 0.05608853, 0.05750895, 0.05800449", \
            "0.05188514, 0.0519668, 0.05230122, 0.05334857, 0.05536086, 0.05721755, 0.05806568", \
            "0.05370795, 0.0537052, 0.0537819, 0.05433371, 0.0559179, 0.05799708, 0.05925768");
        }
      }
    }
  }

  cell ("mt_dense__conb_1") {
    area : 3.7536;
    cell_leakage_power : 2.220446e-08;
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
