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
          values ("0.02531391, 0.03109256, 0.04696082, 0.0912778, 0.2197549, 0.5978805, 1.713931", \
            "0.03091572, 0.03653391, 0.0523825, 0.09711228, 0.2259818, 0.6042971, 1.720421", \
            "0.04557214, 0.05090285, 0.06638528, 0.1110741, 0.2404085, 0.6190724, 1.73535", \
            "0.07221837, 0.08110335, 0.1005808, 0.1449248, 0.2744087, 0.6535622, 1.770142", \
            "0.1151679, 0.1303259, 0.1631991, 0.2242049, 0.3538505, 0.7332285, 1.850252", \
            "0.1840293, 0.2096849, 0.2656168, 0.3685687, 0.5389757, 0.9177912, 2.035038", \
            "0.2982543, 0.3395222, 0.4318495, 0.6055543, 0.8916754, 1.345599, 2.461928");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01529577, 0.01800528, 0.02547875, 0.04657094, 0.1080841, 0.2893642, 0.82452", \
            "0.02036864, 0.02310554, 0.03069003, 0.05197271, 0.1135981, 0.2949228, 0.8300957", \
            "0.02927432, 0.03356505, 0.0430683, 0.06452469, 0.1263095, 0.3077154, 0.8429191", \
            "0.04137037, 0.048356, 0.06385278, 0.09353554, 0.1560163, 0.3375206, 0.872773", \
            "0.05589143, 0.06745478, 0.09291177, 0.141162, 0.2245871, 0.4063029, 0.9415352", \
            "0.0667581, 0.08620855, 0.1287349, 0.2081895, 0.3429759, 0.5657146, 1.100269", \
            "0.05529642, 0.08764129, 0.1587547, 0.2913181, 0.5126446, 0.869348, 1.467758");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01741396, 0.02440701, 0.04506115, 0.1060449, 0.2861007, 0.8177592, 2.38766", \
            "0.01741423, 0.02440207, 0.0450758, 0.1060532, 0.2861049, 0.8177609, 2.38766", \
            "0.01972569, 0.02545969, 0.04509104, 0.1060939, 0.2861164, 0.8177694, 2.387663", \
            "0.03311129, 0.03877367, 0.05260487, 0.1064863, 0.2861235, 0.817772, 2.387664", \
            "0.05742131, 0.06600278, 0.08506922, 0.1265374, 0.286515, 0.8177723, 2.387665", \
            "0.1007051, 0.1153149, 0.1460902, 0.2031153, 0.3265452, 0.8177695, 2.387664", \
            "0.1724002, 0.1980079, 0.2521401, 0.3469239, 0.5036637, 0.8831218, 2.387663");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.007790847, 0.01095095, 0.02031812, 0.04802163, 0.1298629, 0.3715395, 1.08518", \
            "0.008351244, 0.01114655, 0.02037432, 0.04804297, 0.1298714, 0.3715434, 1.085181", \
            "0.01369695, 0.01645918, 0.02339906, 0.04828962, 0.1299159, 0.3715637, 1.085188", \
            "0.02372476, 0.02784889, 0.03740819, 0.05773783, 0.1303042, 0.3715692, 1.08519", \
            "0.04275879, 0.04922287, 0.06351786, 0.09175223, 0.150528, 0.3715674, 1.085188", \
            "0.07856661, 0.08919232, 0.1117932, 0.1543726, 0.2318527, 0.4073208, 1.085191", \
            "0.1446642, 0.1628823, 0.2008922, 0.2688357, 0.3854748, 0.5924948, 1.135669");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.009326242, 0.009535386, 0.009834481, 0.01006907, 0.01018243, 0.01022513, 0.01024159", \
            "0.009030239, 0.009201267, 0.009505452, 0.009865815, 0.01009026, 0.01018553, 0.01022148", \
            "0.008830374, 0.008940945, 0.009164102, 0.009528809, 0.009892707, 0.01008684, 0.01016634", \
            "0.008742793, 0.008801451, 0.008937111, 0.009213449, 0.009639143, 0.009973778, 0.01013815", \
            "0.00880798, 0.008821682, 0.008872577, 0.00901022, 0.009330205, 0.009752328, 0.01004635", \
            "0.009168412, 0.009134609, 0.009083901, 0.009060315, 0.009155724, 0.009465572, 0.009857216", \
            "0.01027735, 0.01016182, 0.009954635, 0.009676824, 0.009428073, 0.009380608, 0.00963304");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.002092657, -0.001924572, -0.00171481, -0.001580165, -0.001523807, -0.001503049, -0.001496473", \
            "-0.002445425, -0.002250544, -0.001946324, -0.001688618, -0.001565172, -0.001518618, -0.001501733", \
            "-0.002811036, -0.002638539, -0.002303027, -0.001899226, -0.001653769, -0.001550895, -0.001513331", \
            "-0.003048716, -0.002942367, -0.002679075, -0.002233136, -0.001828155, -0.001621263, -0.001539871", \
            "-0.003068684, -0.00303026, -0.00290704, -0.002588336, -0.002113124, -0.001757707, -0.001592615", \
            "-0.002728054, -0.002756733, -0.002782448, -0.002712535, -0.002406726, -0.001973476, -0.001689634", \
            "-0.001556483, -0.001675226, -0.001898264, -0.002175347, -0.00231168, -0.00212634, -0.001810351");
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
      capacitance : 0.00908725;
      rise_capacitance : 0.00908725;
      fall_capacitance : 0.00908575;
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
          values ("0.06932147, 0.07181384, 0.08023084, 0.1072381, 0.1985538, 0.5309771, 1.765053", \
            "0.07464772, 0.07714052, 0.08554591, 0.1125015, 0.2038673, 0.5362991, 1.770355", \
            "0.08713138, 0.08960982, 0.09795785, 0.1247234, 0.2161079, 0.5487191, 1.782816", \
            "0.1154943, 0.1179478, 0.1262087, 0.1528643, 0.2442853, 0.5773077, 1.811588", \
            "0.1629059, 0.1656445, 0.1746186, 0.2022216, 0.2939709, 0.6272264, 1.861796", \
            "0.2297468, 0.2331838, 0.2438784, 0.2737484, 0.3661097, 0.6998446, 1.934527", \
            "0.3100273, 0.3149412, 0.3298403, 0.3666213, 0.4618905, 0.7950993, 2.030164");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.09961885, 0.1018072, 0.108768, 0.1277801, 0.1779115, 0.3390615, 0.9309987", \
            "0.1052748, 0.1074602, 0.1144099, 0.1333869, 0.1835351, 0.3446825, 0.9366173", \
            "0.1192479, 0.1214264, 0.1283558, 0.1472067, 0.197359, 0.3585012, 0.9504332", \
            "0.1531118, 0.1552768, 0.1621597, 0.1810312, 0.2312266, 0.3924492, 0.9844134", \
            "0.2304108, 0.2326902, 0.2398518, 0.2590724, 0.309665, 0.4711217, 1.063178", \
            "0.3656066, 0.3686516, 0.3780043, 0.4014762, 0.4568774, 0.62048, 1.212259", \
            "0.5832982, 0.5875839, 0.6006714, 0.632682, 0.6990534, 0.8676408, 1.460443");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01963455, 0.02197538, 0.0305914, 0.06310781, 0.1877619, 0.6543069, 2.390067", \
            "0.01964077, 0.02198356, 0.03059939, 0.06312303, 0.1877675, 0.6543085, 2.390067", \
            "0.01963787, 0.02199217, 0.03062054, 0.06322038, 0.1877816, 0.6543155, 2.390069", \
            "0.02013188, 0.02243511, 0.03095339, 0.06336398, 0.187783, 0.6543199, 2.39007", \
            "0.02400338, 0.02624216, 0.03441882, 0.06564151, 0.1883092, 0.6543182, 2.39007", \
            "0.0327477, 0.0348608, 0.04231955, 0.07095447, 0.1902977, 0.6550181, 2.390071", \
            "0.05008597, 0.05258136, 0.06046516, 0.08554033, 0.1950922, 0.6567337, 2.390627");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01866205, 0.02005149, 0.0247449, 0.04016093, 0.09370001, 0.3010962, 1.089588", \
            "0.01866668, 0.0200502, 0.02475788, 0.04020969, 0.09371695, 0.3010992, 1.089589", \
            "0.01866924, 0.02005052, 0.02476064, 0.04048488, 0.09379665, 0.3011116, 1.089593", \
            "0.0186979, 0.02009025, 0.02483242, 0.04058849, 0.09386709, 0.3011127, 1.089598", \
            "0.0210324, 0.02234451, 0.02678184, 0.04179977, 0.09431163, 0.301148, 1.089598", \
            "0.03174559, 0.0332332, 0.03794237, 0.05223507, 0.1016507, 0.3030329, 1.089598", \
            "0.05085793, 0.05277232, 0.05867961, 0.07429006, 0.1189499, 0.3097972, 1.091471");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03229471, 0.03256516, 0.03341015, 0.03527463, 0.03703453, 0.03766441, 0.03781938", \
            "0.03195768, 0.03222625, 0.03306059, 0.03488159, 0.0367047, 0.0373438, 0.03749099", \
            "0.03133757, 0.03159073, 0.03234888, 0.03394722, 0.03584545, 0.03669762, 0.03689445", \
            "0.03022945, 0.03042407, 0.03101768, 0.03232819, 0.03428308, 0.03558656, 0.03597463", \
            "0.02932891, 0.02946695, 0.02990351, 0.03100006, 0.0328347, 0.03453961, 0.03527533", \
            "0.02925918, 0.02934267, 0.02962725, 0.03041906, 0.03198205, 0.03387217, 0.03504282", \
            "0.03093753, 0.03096615, 0.03108884, 0.03154821, 0.03270386, 0.03452933, 0.03608223");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05446715, 0.0547308, 0.05561571, 0.05762094, 0.05942843, 0.06011003, 0.06029807", \
            "0.05394764, 0.05421834, 0.05509121, 0.0570878, 0.05892438, 0.05959612, 0.05977492", \
            "0.05328055, 0.0535399, 0.0543887, 0.05629237, 0.05813735, 0.05884365, 0.05902805", \
            "0.05257993, 0.05280996, 0.05354821, 0.05525884, 0.05720896, 0.05813193, 0.05839694", \
            "0.05181182, 0.05197835, 0.05253436, 0.05396487, 0.05608863, 0.05750927, 0.0580056", \
            "0.05187102, 0.05196148, 0.05229604, 0.05335269, 0.05536099, 0.05721789, 0.05806681", \
            "0.05370029, 0.05369815, 0.05377658, 0.05433378, 0.05591808, 0.05799747, 0.05925886");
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
