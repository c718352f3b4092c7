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
      capacitance : 0.004777725;
      rise_capacitance : 0.004777725;
      fall_capacitance : 0.004777412;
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
            "0.03206929, 0.03769441, 0.05361989, 0.09839851, 0.2273091, 0.6056461, 1.721778", \
            "0.04665906, 0.0520053, 0.06757502, 0.1124204, 0.2418303, 0.6205397, 1.736836", \
            "0.07406006, 0.08266337, 0.1017792, 0.1461365, 0.2757036, 0.6549211, 1.771533", \
            "0.1181308, 0.1327942, 0.1650015, 0.2254253, 0.3550241, 0.7344826, 1.851559", \
            "0.1888013, 0.2136587, 0.2684682, 0.3703916, 0.5401049, 0.9189603, 2.036282", \
            "0.3055961, 0.3457244, 0.4363617, 0.608402, 0.8933543, 1.346707, 2.463106");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01591305, 0.01861823, 0.02608967, 0.04718806, 0.108706, 0.2899884, 0.8251451", \
            "0.0209714, 0.02370361, 0.03132484, 0.05262655, 0.1142659, 0.2955972, 0.8307715", \
            "0.03019474, 0.03436627, 0.04374582, 0.06524155, 0.127064, 0.308487, 0.8436964", \
            "0.04275796, 0.04954353, 0.06479045, 0.09425896, 0.1566855, 0.3382173, 0.8734803", \
            "0.05807989, 0.06929291, 0.09428691, 0.1421289, 0.2252371, 0.4069412, 0.9421898", \
            "0.07030983, 0.08915623, 0.1308587, 0.2095864, 0.3438675, 0.5663147, 1.100895", \
            "0.06102175, 0.09239745, 0.1621451, 0.2934494, 0.5139273, 0.8701545, 1.46836");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01847638, 0.0254644, 0.04612333, 0.1071051, 0.2871615, 0.81882, 2.388721", \
            "0.01846801, 0.02546849, 0.04612148, 0.107105, 0.2871616, 0.81882, 2.388721", \
            "0.02045697, 0.0263011, 0.04611927, 0.107105, 0.2871612, 0.8188199, 2.388721", \
            "0.03394509, 0.03946724, 0.05321358, 0.1073631, 0.2871614, 0.81882, 2.388721", \
            "0.05871417, 0.06702679, 0.08568312, 0.1270419, 0.2874887, 0.81882, 2.388721", \
            "0.1030326, 0.1171195, 0.1471944, 0.2036382, 0.3272011, 0.81882, 2.388721", \
            "0.1765869, 0.2013409, 0.2542519, 0.3479767, 0.5041981, 0.8838895, 2.388721");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.008275635, 0.0114258, 0.02080252, 0.04850525, 0.1303456, 0.372022, 1.085662", \
            "0.008731289, 0.01154991, 0.02079472, 0.04850442, 0.1303444, 0.372022, 1.085662", \
            "0.01410291, 0.01679447, 0.02357895, 0.04860336, 0.1303451, 0.3720222, 1.085662", \
            "0.02433087, 0.02833666, 0.03757028, 0.05774609, 0.1306452, 0.3720222, 1.085662", \
            "0.0437368, 0.04999577, 0.06394403, 0.09182131, 0.1506772, 0.3720223, 1.085662", \
            "0.08023521, 0.09048722, 0.1125965, 0.154743, 0.2320014, 0.4076019, 1.085662", \
            "0.1476145, 0.1651773, 0.2023271, 0.2695699, 0.3858359, 0.5926755, 1.136026");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.00995853, 0.01016677, 0.01046877, 0.0107096, 0.01082746, 0.01087236, 0.01088865", \
            "0.009643715, 0.009816802, 0.01014339, 0.01051443, 0.01074888, 0.01084918, 0.01088788", \
            "0.009427687, 0.009539867, 0.009790556, 0.01019859, 0.01057834, 0.01078234, 0.01086585", \
            "0.009327526, 0.009388202, 0.009537671, 0.009845553, 0.0102898, 0.01064021, 0.01081172", \
            "0.009383524, 0.009399272, 0.009454267, 0.009611654, 0.009947593, 0.01038982, 0.01069575", \
            "0.009734895, 0.009704065, 0.009658, 0.009640241, 0.00975128, 0.0100796, 0.01049118", \
            "0.01082827, 0.01071919, 0.01051993, 0.01024976, 0.01000946, 0.009977025, 0.01024791");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002211052, -0.002047565, -0.001840014, -0.001703575, -0.001645767, -0.001624407, -0.001617728", \
            "-0.002572444, -0.00237965, -0.002074676, -0.001815756, -0.001690041, -0.001641746, -0.001625506", \
            "-0.00295319, -0.002780846, -0.002434765, -0.002031329, -0.001781229, -0.001675494, -0.001637764", \
            "-0.003209638, -0.003100959, -0.002832019, -0.002373499, -0.001960737, -0.00174704, -0.001663504", \
            "-0.003243993, -0.003202625, -0.003073598, -0.002745595, -0.002254863, -0.001887804, -0.001717296", \
            "-0.002916361, -0.002941578, -0.002961375, -0.002882423, -0.002562725, -0.002113015, -0.001818496", \
            "-0.001761165, -0.001874214, -0.002088695, -0.002356264, -0.002481033, -0.002279038, -0.00194689");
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
      capacitance : 0.00952275;
      rise_capacitance : 0.00952275;
      fall_capacitance : 0.009521312;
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
            "0.07785299, 0.0803115, 0.08867002, 0.1156865, 0.2071665, 0.5396568, 1.773727", \
            "0.09032005, 0.0927651, 0.1010681, 0.1279181, 0.2194443, 0.5521101, 1.786216", \
            "0.1188133, 0.1212283, 0.1294307, 0.1560777, 0.2476554, 0.5807589, 1.815064", \
            "0.1672519, 0.169924, 0.1787798, 0.2062685, 0.298106, 0.6314613, 1.866071", \
            "0.2359325, 0.2392388, 0.2496865, 0.2793533, 0.371808, 0.7056363, 1.940364", \
            "0.3194748, 0.3241734, 0.3386176, 0.3749697, 0.4702143, 0.8035039, 2.038609");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.1038086, 0.1059529, 0.112847, 0.131906, 0.1823234, 0.3436693, 0.9356356", \
            "0.1094227, 0.1115657, 0.1184545, 0.1375215, 0.1879587, 0.3493065, 0.9412702", \
            "0.1233313, 0.1254665, 0.1323324, 0.1513592, 0.2018087, 0.3631712, 0.9551366", \
            "0.1571234, 0.1592459, 0.1660647, 0.1850028, 0.2354951, 0.3969453, 0.9889442", \
            "0.2348678, 0.2370829, 0.244086, 0.2632438, 0.3140577, 0.475745, 1.067841", \
            "0.3722644, 0.3751936, 0.3843052, 0.4076047, 0.463101, 0.6268772, 1.218699", \
            "0.5936697, 0.5977801, 0.610499, 0.6421899, 0.7086368, 0.8775415, 1.470356");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.02108979, 0.02343197, 0.03204265, 0.06456434, 0.1891771, 0.6557103, 2.391469", \
            "0.02110073, 0.0234347, 0.03205246, 0.06456434, 0.1891779, 0.6557101, 2.391469", \
            "0.02109644, 0.02344583, 0.03206909, 0.06458491, 0.1891784, 0.6557102, 2.391469", \
            "0.02150098, 0.02381801, 0.03236173, 0.06470777, 0.1891833, 0.6557102, 2.391469", \
            "0.02539289, 0.02762532, 0.03580606, 0.06699483, 0.1896766, 0.6557101, 2.391469", \
            "0.03422939, 0.03630639, 0.04374477, 0.07228418, 0.1917725, 0.6564238, 2.391469", \
            "0.05210728, 0.05450083, 0.06219176, 0.08701839, 0.1966938, 0.6582549, 2.392044");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01996694, 0.02132306, 0.02599222, 0.04139564, 0.09493065, 0.3020875, 1.090496", \
            "0.01996504, 0.02131963, 0.02598988, 0.04139331, 0.09492821, 0.3020873, 1.090496", \
            "0.01996124, 0.02132495, 0.02599248, 0.04141082, 0.09493124, 0.302087, 1.090496", \
            "0.01999051, 0.02136212, 0.02605651, 0.04150825, 0.09496459, 0.3020881, 1.090496", \
            "0.02209774, 0.02337787, 0.02777671, 0.04258032, 0.09534197, 0.3021164, 1.090496", \
            "0.03318352, 0.03461026, 0.03920983, 0.05316329, 0.1026793, 0.3039782, 1.090498", \
            "0.05308215, 0.0549003, 0.06060626, 0.07586517, 0.1204281, 0.3111071, 1.092397");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.0342625, 0.03452692, 0.03536002, 0.03723441, 0.03906542, 0.03973664, 0.03990205", \
            "0.03391924, 0.03418203, 0.03500516, 0.03685532, 0.03874915, 0.0394312, 0.03958368", \
            "0.03328169, 0.03353024, 0.03428635, 0.03594133, 0.03789472, 0.03877302, 0.03895583", \
            "0.0321286, 0.03231925, 0.03291001, 0.03429109, 0.03631353, 0.03767396, 0.03807135", \
            "0.03115229, 0.03128932, 0.03172718, 0.03282993, 0.03471808, 0.03649145, 0.03725308", \
            "0.03101173, 0.03109633, 0.03138428, 0.03218729, 0.03378602, 0.03574897, 0.03696492", \
            "0.03262438, 0.03265547, 0.03278502, 0.03325523, 0.03444465, 0.03633239, 0.03795621");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05706732, 0.0573269, 0.0582037, 0.06020639, 0.06206951, 0.06278302, 0.06297987", \
            "0.05652698, 0.05679108, 0.05765777, 0.05967566, 0.06156423, 0.0622721, 0.06245889", \
            "0.05582106, 0.0560779, 0.05691949, 0.05886543, 0.06079446, 0.06153985, 0.06172922", \
            "0.05507931, 0.05530828, 0.05604204, 0.05777699, 0.05978482, 0.06074858, 0.06101986", \
            "0.05425439, 0.05441848, 0.05497431, 0.05641999, 0.05859039, 0.06004479, 0.06055738", \
            "0.05424696, 0.05433672, 0.05467853, 0.05574122, 0.05778688, 0.05970226, 0.06057689", \
            "0.0560165, 0.05601894, 0.05610877, 0.0566754, 0.05829057, 0.06042466, 0.06172948");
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
