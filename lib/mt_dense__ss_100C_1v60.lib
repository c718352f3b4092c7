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
      capacitance : 0.00453665;
      rise_capacitance : 0.00453665;
      fall_capacitance : 0.004536231;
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
            "0.03091572, 0.03653391, 0.05243348, 0.09716864, 0.226043, 0.6043623, 1.720487", \
            "0.04557214, 0.05090285, 0.06644363, 0.1112367, 0.2405911, 0.6192672, 1.735549", \
            "0.07221837, 0.08110335, 0.1006016, 0.1450079, 0.2745093, 0.6536715, 1.770256", \
            "0.1151679, 0.1303259, 0.1632112, 0.2242378, 0.3538855, 0.733274, 1.850301", \
            "0.1840293, 0.2096849, 0.2656266, 0.368592, 0.5389872, 0.9178071, 2.035059", \
            "0.2982543, 0.3395222, 0.4318529, 0.6055684, 0.8916841, 1.345602, 2.461937");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01529577, 0.01800528, 0.02547875, 0.04657094, 0.1080841, 0.2893642, 0.82452", \
            "0.02036864, 0.02310554, 0.03072113, 0.05201524, 0.1136461, 0.2949738, 0.8301467", \
            "0.02927432, 0.03356505, 0.04311686, 0.06464075, 0.1264495, 0.3078655, 0.8430723", \
            "0.04137037, 0.048356, 0.06388388, 0.09361551, 0.1560818, 0.3376001, 0.8728577", \
            "0.05589143, 0.06745478, 0.09293118, 0.1412109, 0.224621, 0.4063332, 0.9415707", \
            "0.0667581, 0.08620855, 0.128745, 0.2082227, 0.3429987, 0.5657236, 1.100283", \
            "0.05529642, 0.08764129, 0.1587601, 0.2913352, 0.5126543, 0.8693571, 1.467764");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01741396, 0.02440701, 0.04506115, 0.1060449, 0.2861007, 0.8177592, 2.38766", \
            "0.01741423, 0.02440207, 0.04506191, 0.1060449, 0.2861006, 0.8177592, 2.38766", \
            "0.01972569, 0.02545969, 0.04506096, 0.1060449, 0.2861006, 0.8177591, 2.38766", \
            "0.03311129, 0.03877367, 0.05252152, 0.1063719, 0.2861007, 0.8177591, 2.38766", \
            "0.05742131, 0.06600278, 0.08498216, 0.1263834, 0.2864695, 0.8177592, 2.38766", \
            "0.1007051, 0.1153149, 0.1460486, 0.2029847, 0.3264922, 0.8177592, 2.38766", \
            "0.1724002, 0.1980079, 0.2521268, 0.346866, 0.5036153, 0.8830997, 2.38766");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.007790847, 0.01095095, 0.02031812, 0.04802163, 0.1298629, 0.3715395, 1.08518", \
            "0.008351244, 0.01114655, 0.02031448, 0.04802257, 0.1298623, 0.3715392, 1.08518", \
            "0.01369695, 0.01645918, 0.02325849, 0.04815206, 0.129862, 0.3715395, 1.08518", \
            "0.02372476, 0.02784889, 0.03722876, 0.05746336, 0.1301905, 0.3715395, 1.08518", \
            "0.04275879, 0.04922287, 0.063429, 0.09151805, 0.1503831, 0.3715397, 1.08518", \
            "0.07856661, 0.08919232, 0.1117603, 0.1542674, 0.2317425, 0.4072719, 1.08518", \
            "0.1446642, 0.1628823, 0.200874, 0.26878, 0.3854204, 0.5924526, 1.135653");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.009326239, 0.009535382, 0.009834475, 0.01006906, 0.0101824, 0.01022507, 0.01024141", \
            "0.009030235, 0.009201263, 0.009521598, 0.009882056, 0.01010782, 0.01020365, 0.0102408", \
            "0.008830371, 0.008940941, 0.009184702, 0.009579409, 0.009944709, 0.01014007, 0.01022043", \
            "0.008742789, 0.008801447, 0.008945916, 0.009242243, 0.009668691, 0.01000438, 0.01016794", \
            "0.008807974, 0.008821676, 0.008872422, 0.009021498, 0.009342351, 0.009765226, 0.0100584", \
            "0.009168404, 0.009134599, 0.009083813, 0.009059487, 0.009159932, 0.009470969, 0.009861789", \
            "0.01027733, 0.0101618, 0.009954414, 0.009676555, 0.009427914, 0.009382823, 0.009634549");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.00209266, -0.001924576, -0.001714815, -0.001580175, -0.001523831, -0.001503113, -0.001496656", \
            "-0.002445428, -0.002250547, -0.001944628, -0.001689386, -0.001566685, -0.001519867, -0.001504143", \
            "-0.00281104, -0.002638543, -0.002296184, -0.001898763, -0.001655131, -0.001552505, -0.001515984", \
            "-0.00304872, -0.002942372, -0.00267953, -0.002230713, -0.001829023, -0.001621714, -0.001540863", \
            "-0.003068689, -0.003030266, -0.002906218, -0.002589179, -0.002113078, -0.001757655, -0.001592761", \
            "-0.002728063, -0.002756742, -0.002782426, -0.002712396, -0.002407077, -0.001973798, -0.001689883", \
            "-0.001556499, -0.001675242, -0.001898371, -0.002175547, -0.002311948, -0.002126621, -0.001810681");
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
      capacitance : 0.009089188;
      rise_capacitance : 0.009089188;
      fall_capacitance : 0.00908875;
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
            "0.07464772, 0.07714052, 0.08554833, 0.1125342, 0.2039071, 0.5363407, 1.770396", \
            "0.08713138, 0.08960982, 0.09795724, 0.1247708, 0.2161977, 0.5488079, 1.782901", \
            "0.1154943, 0.1179478, 0.126206, 0.1528298, 0.2443164, 0.5773523, 1.811636", \
            "0.1629059, 0.1656445, 0.1746168, 0.202137, 0.2939107, 0.6271855, 1.861759", \
            "0.2297468, 0.2331838, 0.2438782, 0.2736875, 0.3660592, 0.6998133, 1.9345", \
            "0.3100273, 0.3149412, 0.3298405, 0.366614, 0.4618467, 0.7950737, 2.030144");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.09961885, 0.1018072, 0.108768, 0.1277801, 0.1779115, 0.3390615, 0.9309987", \
            "0.1052748, 0.1074602, 0.114416, 0.1334353, 0.1835856, 0.3447369, 0.9366717", \
            "0.1192479, 0.1214264, 0.1283579, 0.1473364, 0.1974999, 0.3586664, 0.9506032", \
            "0.1531118, 0.1552768, 0.1621597, 0.1810494, 0.2312619, 0.3925173, 0.984488", \
            "0.2304108, 0.2326902, 0.2398526, 0.2590639, 0.3096424, 0.4711318, 1.063195", \
            "0.3656066, 0.3686516, 0.3780041, 0.4014903, 0.4568379, 0.6204522, 1.21224", \
            "0.5832982, 0.5875839, 0.6006729, 0.6327135, 0.6990516, 0.8676205, 1.46043");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01963455, 0.02197538, 0.0305914, 0.06310781, 0.1877619, 0.6543069, 2.390067", \
            "0.01964077, 0.02198356, 0.0305962, 0.06310665, 0.1877628, 0.6543067, 2.390067", \
            "0.01963787, 0.02199217, 0.03061353, 0.06312914, 0.1877634, 0.6543068, 2.390067", \
            "0.02013188, 0.02243511, 0.03095414, 0.06326148, 0.1877676, 0.6543066, 2.390067", \
            "0.02400338, 0.02624216, 0.0344087, 0.06552248, 0.1882716, 0.6543067, 2.390067", \
            "0.0327477, 0.0348608, 0.04230839, 0.07075803, 0.1902464, 0.6550046, 2.390067", \
            "0.05008597, 0.05258136, 0.06045993, 0.0853255, 0.195002, 0.6567237, 2.390625");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01866205, 0.02005149, 0.0247449, 0.04016093, 0.09370001, 0.3010962, 1.089588", \
            "0.01866668, 0.0200502, 0.02475026, 0.04016009, 0.09369816, 0.3010959, 1.089588", \
            "0.01866924, 0.02005052, 0.0247614, 0.04017716, 0.09370216, 0.3010957, 1.089588", \
            "0.0186979, 0.02009025, 0.02482854, 0.0402737, 0.09373541, 0.3010968, 1.089588", \
            "0.0210324, 0.02234451, 0.02676684, 0.04150197, 0.09415128, 0.3011264, 1.089588", \
            "0.03174559, 0.0332332, 0.03793768, 0.05192852, 0.1014173, 0.3029949, 1.089589", \
            "0.05085793, 0.05277232, 0.05867837, 0.07412488, 0.11871, 0.3097494, 1.091461");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03229469, 0.03256514, 0.03341013, 0.0352746, 0.03703444, 0.0376641, 0.03781828", \
            "0.03195766, 0.03222623, 0.03306187, 0.03489892, 0.03672147, 0.03736201, 0.03750012", \
            "0.03133755, 0.03159071, 0.0323525, 0.03398855, 0.03587913, 0.03671673, 0.03690129", \
            "0.03022943, 0.03042405, 0.03101831, 0.03238378, 0.03435191, 0.03565772, 0.03604847", \
            "0.02932888, 0.02946692, 0.02990466, 0.0309944, 0.03283497, 0.03454141, 0.03528081", \
            "0.02925913, 0.02934262, 0.02962643, 0.0304163, 0.03197579, 0.03387136, 0.03504088", \
            "0.03093744, 0.03096606, 0.03108855, 0.03154458, 0.03270274, 0.03452807, 0.03608015");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.05446713, 0.05473079, 0.05561569, 0.0576209, 0.05942833, 0.06010972, 0.06029698", \
            "0.05394763, 0.05421832, 0.05509625, 0.05710848, 0.05894476, 0.05961972, 0.05979757", \
            "0.05328053, 0.05353988, 0.05439407, 0.0563318, 0.05820749, 0.05892199, 0.05910364", \
            "0.0525799, 0.05280994, 0.05355155, 0.05527471, 0.0572399, 0.05817404, 0.05843774", \
            "0.05181179, 0.05197831, 0.05253185, 0.05397068, 0.05610254, 0.05751644, 0.05801388", \
            "0.05187097, 0.05196143, 0.05229946, 0.05334706, 0.05535559, 0.05722044, 0.05806785", \
            "0.0537002, 0.05369806, 0.05377646, 0.05433048, 0.05591571, 0.05799592, 0.05925861");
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
