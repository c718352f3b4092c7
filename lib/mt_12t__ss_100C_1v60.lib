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
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point.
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
    cell_leakage_power : 0.01199436;
    leakage_power () {
      when : "!A";
      value : 0.01565232;
    }
    leakage_power () {
      when : "A";
      value : 0.008336404;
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
          values ("0.009865778, 0.01007635, 0.01035424, 0.01057577, 0.01068629, 0.01072874, 0.01074375", \
            "0.009513741, 0.00968454, 0.01001745, 0.01038343, 0.01060853, 0.01070333, 0.01073927", \
            "0.009344166, 0.009470547, 0.009723166, 0.01013394, 0.01051196, 0.01071423, 0.01079678", \
            "0.00932479, 0.009378746, 0.009507316, 0.009816817, 0.01026025, 0.01060956, 0.01078182", \
            "0.009382195, 0.009398211, 0.00945595, 0.00960056, 0.009935256, 0.01037685, 0.01068357", \
            "0.009734229, 0.009703588, 0.009657563, 0.009641047, 0.009747141, 0.01007567, 0.01048482", \
            "0.01082808, 0.01071909, 0.01052007, 0.01025002, 0.01000973, 0.009974693, 0.01024622");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002381226, -0.002149365, -0.001908107, -0.00172781, -0.001647928, -0.001618586, -0.001608276", \
            "-0.002740769, -0.002486863, -0.002111732, -0.001821298, -0.001682327, -0.001631148, -0.001613496", \
            "-0.002915261, -0.002790316, -0.002460576, -0.00203703, -0.001780744, -0.001673491, -0.001634761", \
            "-0.00321743, -0.003100294, -0.002830878, -0.002375393, -0.001960078, -0.00174668, -0.001662708", \
            "-0.003245485, -0.00320366, -0.003074637, -0.002745056, -0.002254747, -0.001887969, -0.001717351", \
            "-0.002917239, -0.002942531, -0.002961833, -0.002882167, -0.002562431, -0.002112575, -0.001818332", \
            "-0.001761482, -0.001874484, -0.002088861, -0.002356182, -0.002480806, -0.002278792, -0.001946791");
        }
      }
    }
  }

  cell ("mt_12t__clkbuf_8") {
    area : 24.3984;
    cell_leakage_power : 0.07240737;
    leakage_power () {
      when : "!A";
      value : 0.06495917;
    }
    leakage_power () {
      when : "A";
      value : 0.07985557;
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
          values ("0.03391165, 0.03419532, 0.03502635, 0.03694096, 0.03875413, 0.03942639, 0.03960309", \
            "0.03373944, 0.03399324, 0.03482822, 0.03668245, 0.03856098, 0.03925177, 0.03940512", \
            "0.03322833, 0.03348457, 0.03422186, 0.03587918, 0.03784, 0.03873686, 0.03892981", \
            "0.03204109, 0.03224722, 0.03283077, 0.03422381, 0.0362477, 0.03760554, 0.03801373", \
            "0.0311576, 0.03129469, 0.03173919, 0.03282507, 0.03471849, 0.0364907, 0.03725101", \
            "0.03101855, 0.03111242, 0.03139259, 0.03219085, 0.03379257, 0.0357503, 0.03696514", \
            "0.03263168, 0.0326631, 0.03279019, 0.03325893, 0.03444707, 0.03633264, 0.03795668");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05698171, 0.05723001, 0.05805505, 0.06004414, 0.06190858, 0.0626177, 0.06281569", \
            "0.0563963, 0.05667867, 0.05753557, 0.0595105, 0.06138255, 0.06208949, 0.06227536", \
            "0.05580353, 0.05605645, 0.05686086, 0.0587763, 0.06070871, 0.0614427, 0.06163151", \
            "0.0550494, 0.05525978, 0.05602783, 0.05776168, 0.0597467, 0.06070298, 0.0609768", \
            "0.05420755, 0.05441214, 0.05496958, 0.05638952, 0.05859665, 0.06003184, 0.06054349", \
            "0.0542545, 0.05434836, 0.05468033, 0.05575774, 0.05778444, 0.05970157, 0.06057608", \
            "0.05602112, 0.05603034, 0.05611486, 0.05668439, 0.05829394, 0.06042312, 0.06172903");
        }
      }
    }
  }

  cell ("mt_12t__conb_1") {
    area : 7.5072;
    cell_leakage_power : 1.387779e-08;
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
