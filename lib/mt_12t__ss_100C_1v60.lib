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
          values ("0.02600861, 0.03174691, 0.04749638, 0.09173147, 0.2201916, 0.5983134, 1.714362", \
            "0.03163935, 0.03728936, 0.0532141, 0.09794469, 0.2268053, 0.6051196, 1.721241", \
            "0.04651905, 0.05182387, 0.06738222, 0.112204, 0.2415936, 0.6202894, 1.736579", \
            "0.07394405, 0.08256108, 0.1017238, 0.1460596, 0.2756053, 0.6548112, 1.771419", \
            "0.118069, 0.1327421, 0.1649466, 0.225393, 0.3549902, 0.7344378, 1.851511", \
            "0.1887662, 0.213624, 0.2684365, 0.3703749, 0.5400963, 0.9189437, 2.036261", \
            "0.3055805, 0.3457085, 0.4363474, 0.60839, 0.893346, 1.346703, 2.463098");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01542301, 0.0181474, 0.02546034, 0.04650836, 0.1080031, 0.2892733, 0.8244258", \
            "0.020711, 0.02345339, 0.03099913, 0.05224221, 0.1138503, 0.2951644, 0.8303332", \
            "0.02998273, 0.03419786, 0.04362881, 0.06509959, 0.1268834, 0.3082952, 0.8434994", \
            "0.04260402, 0.04941661, 0.06469339, 0.09418452, 0.1566208, 0.3381375, 0.8733955", \
            "0.05800765, 0.06920874, 0.09421475, 0.142091, 0.2252032, 0.4069102, 0.9421541", \
            "0.07028315, 0.0891153, 0.1308262, 0.2095594, 0.343846, 0.5663056, 1.100881", \
            "0.06100408, 0.09238634, 0.1621296, 0.2934332, 0.5139143, 0.8701453, 1.468355");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01883896, 0.02572698, 0.04632225, 0.1071883, 0.2871847, 0.8188306, 2.388724", \
            "0.01880301, 0.02567818, 0.04632494, 0.1071946, 0.287192, 0.8188327, 2.388724", \
            "0.02093721, 0.02665884, 0.04632895, 0.1071771, 0.2871895, 0.8188328, 2.388725", \
            "0.03439963, 0.03991125, 0.05350644, 0.1075052, 0.2871977, 0.8188327, 2.388725", \
            "0.05910392, 0.06730784, 0.08594817, 0.1271983, 0.2875411, 0.8188279, 2.388724", \
            "0.1031613, 0.1172634, 0.1473406, 0.2037494, 0.3272606, 0.8188333, 2.388725", \
            "0.1766509, 0.2013994, 0.2543169, 0.3480369, 0.5042511, 0.883913, 2.388725");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.008767423, 0.01198253, 0.02121472, 0.048733, 0.1304367, 0.3720471, 1.085671", \
            "0.009480386, 0.01220972, 0.02117392, 0.048731, 0.1304368, 0.372047, 1.085671", \
            "0.01497349, 0.01759676, 0.02410881, 0.04880173, 0.1304204, 0.3720555, 1.085674", \
            "0.02490836, 0.02894226, 0.03808048, 0.05805613, 0.1307691, 0.372046, 1.085671", \
            "0.04394171, 0.05024426, 0.06414008, 0.09203351, 0.1508155, 0.3720448, 1.085672", \
            "0.08034498, 0.09061917, 0.1127043, 0.1548439, 0.232103, 0.4076494, 1.085674", \
            "0.1476784, 0.1652235, 0.2023839, 0.2696158, 0.3858813, 0.5927182, 1.136045");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.009865781, 0.01007636, 0.01035425, 0.01057578, 0.01068632, 0.01072881, 0.01074394", \
            "0.009513744, 0.009684544, 0.01001746, 0.01038344, 0.01060856, 0.01070339, 0.01073945", \
            "0.009344169, 0.009470551, 0.009723171, 0.01013395, 0.01051198, 0.0107143, 0.01079697", \
            "0.009324794, 0.009378751, 0.009507322, 0.009816828, 0.01026027, 0.01060963, 0.01078201", \
            "0.0093822, 0.009398218, 0.009455957, 0.009600572, 0.009935282, 0.01037692, 0.01068376", \
            "0.009734238, 0.009703597, 0.009657574, 0.009641062, 0.00974717, 0.01007574, 0.01048501", \
            "0.0108281, 0.01071911, 0.01052009, 0.01025004, 0.01000976, 0.00997477, 0.01024642");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002381223, -0.002149361, -0.001908101, -0.0017278, -0.001647905, -0.001618522, -0.001608093", \
            "-0.002740766, -0.002486859, -0.002111727, -0.001821288, -0.001682303, -0.001631084, -0.001613313", \
            "-0.002915257, -0.002790312, -0.002460571, -0.00203702, -0.00178072, -0.001673427, -0.001634577", \
            "-0.003217426, -0.003100289, -0.002830872, -0.002375382, -0.001960053, -0.001746615, -0.001662523", \
            "-0.003245479, -0.003203654, -0.003074629, -0.002745043, -0.002254721, -0.001887903, -0.001717165", \
            "-0.002917231, -0.002942522, -0.002961822, -0.002882152, -0.002562402, -0.002112506, -0.001818144", \
            "-0.001761466, -0.001874468, -0.002088843, -0.00235616, -0.00248077, -0.002278715, -0.001946595");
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
      capacitance : 0.009520625;
      rise_capacitance : 0.009509813;
      fall_capacitance : 0.009520625;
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
          values ("0.07204737, 0.07449248, 0.082859, 0.1098224, 0.2011603, 0.5336253, 1.767717", \
            "0.07766657, 0.08011458, 0.08846148, 0.1153935, 0.2067957, 0.5392816, 1.773355", \
            "0.09034952, 0.09280032, 0.1010638, 0.1278412, 0.2193228, 0.5519875, 1.786101", \
            "0.1188877, 0.1213293, 0.1295141, 0.1561075, 0.2476234, 0.5807082, 1.815009", \
            "0.1673301, 0.1700048, 0.1788989, 0.2063807, 0.2981625, 0.6315022, 1.866107", \
            "0.235912, 0.2392148, 0.2497054, 0.279433, 0.3718594, 0.7056679, 1.94039", \
            "0.31944, 0.3241389, 0.3385858, 0.3749807, 0.4702604, 0.8035286, 2.038629");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.1030326, 0.1051915, 0.1120907, 0.1311732, 0.1815764, 0.342889, 0.9348489", \
            "0.1089798, 0.1111378, 0.1180275, 0.137123, 0.18755, 0.3488648, 0.9408218", \
            "0.1231253, 0.1252531, 0.1321469, 0.1511835, 0.2016258, 0.3629579, 0.9549179", \
            "0.1570519, 0.1591948, 0.166004, 0.1849695, 0.2354555, 0.3968742, 0.9888668", \
            "0.2348476, 0.2370511, 0.2440244, 0.2632487, 0.3140772, 0.475733, 1.067821", \
            "0.3722196, 0.3751762, 0.3842585, 0.407576, 0.4631393, 0.6269057, 1.218718", \
            "0.5936563, 0.5977744, 0.6104617, 0.6421606, 0.7086391, 0.877561, 1.470368");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.02182064, 0.02406642, 0.03234703, 0.06460028, 0.1892125, 0.6557195, 2.391471", \
            "0.021818, 0.0240426, 0.03237861, 0.06461986, 0.1892102, 0.6557204, 2.391472", \
            "0.02159449, 0.02395755, 0.03246758, 0.06471235, 0.1892143, 0.6557251, 2.391473", \
            "0.02220384, 0.02429488, 0.03280959, 0.06485324, 0.1892139, 0.6557245, 2.391473", \
            "0.02623955, 0.02840867, 0.03628601, 0.06716221, 0.1897131, 0.6557226, 2.391472", \
            "0.03492922, 0.03688486, 0.04429779, 0.07259349, 0.1918209, 0.6564386, 2.391472", \
            "0.05244886, 0.05489318, 0.06251218, 0.0873043, 0.1967734, 0.6582686, 2.392047");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.02064494, 0.02176091, 0.02651335, 0.04177769, 0.09503205, 0.3021038, 1.090507", \
            "0.02064769, 0.02175128, 0.02650906, 0.04177886, 0.09503369, 0.3021025, 1.090507", \
            "0.02055593, 0.0218773, 0.02657899, 0.041745, 0.09507398, 0.3021116, 1.090507", \
            "0.02067866, 0.02177823, 0.02657105, 0.04190064, 0.09507419, 0.3021031, 1.090507", \
            "0.02263571, 0.02381282, 0.02824718, 0.04303518, 0.09548224, 0.3021387, 1.090506", \
            "0.03355668, 0.03493052, 0.03963135, 0.0535867, 0.1028895, 0.3040022, 1.090508", \
            "0.05324143, 0.05500751, 0.06076123, 0.07612128, 0.1206679, 0.3111532, 1.092408");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03391167, 0.03419534, 0.03502638, 0.036941, 0.03875423, 0.03942669, 0.03960419", \
            "0.03373945, 0.03399326, 0.03482825, 0.03668249, 0.03856107, 0.03925208, 0.03940622", \
            "0.03322835, 0.03348459, 0.03422188, 0.03587922, 0.03784009, 0.03873717, 0.03893091", \
            "0.03204111, 0.03224724, 0.0328308, 0.03422386, 0.0362478, 0.03760586, 0.03801483", \
            "0.03115764, 0.03129472, 0.03173923, 0.03282512, 0.0347186, 0.03649102, 0.03725212", \
            "0.0310186, 0.03111247, 0.03139265, 0.03219093, 0.0337927, 0.03575064, 0.03696627", \
            "0.03263177, 0.03266319, 0.03279029, 0.03325904, 0.03444724, 0.03633302, 0.03795786");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05698173, 0.05723003, 0.05805508, 0.06004418, 0.06190868, 0.06261801, 0.06281679", \
            "0.05639632, 0.05667869, 0.0575356, 0.05951054, 0.06138264, 0.0620898, 0.06227645", \
            "0.05580355, 0.05605648, 0.05686089, 0.05877634, 0.06070881, 0.06144301, 0.06163261", \
            "0.05504942, 0.0552598, 0.05602786, 0.05776173, 0.0597468, 0.0607033, 0.0609779", \
            "0.05420759, 0.05441218, 0.05496961, 0.05638957, 0.05859676, 0.06003216, 0.0605446", \
            "0.05425455, 0.05434841, 0.05468039, 0.05575781, 0.05778457, 0.05970191, 0.06057722", \
            "0.05602121, 0.05603043, 0.05611496, 0.0566845, 0.05829411, 0.0604235, 0.06173021");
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
