/*
 * mt_12t at tt_025C_1v80: written by magtrack.characterise from ngspice runs; do not edit.
 * Netlists: build/extracted/mt_12t, as signoff extract writes them. Models: the kit's combined library,
 * corner tt, 1.8 V, 25 C. Inputs: straight ramps from rail to rail.
 * Delay at 50 % of the swing; slew from 20 to 80 %, the thresholds of the FA topology study.
 * Loads: 0.5 fF to the drive times 0.165716 pF in 7 steps of equal ratio.
 * Tables hold the slowest side state of each point.
 * Pin capacitance: charge over swing at slew index 3 and load index 3 (from 0), greatest over arcs,
 * side states and edges for capacitance.
 * Energy: rise plus fall is the energy from VPWR and VPB, less leakage, less the load's CV2 on each
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point.
 */
library ("mt_12t__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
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
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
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
    cell_leakage_power : 0.009390873;
    leakage_power () {
      when : "!A";
      value : 0.006888246;
    }
    leakage_power () {
      when : "A";
      value : 0.0118935;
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
      capacitance : 0.004880378;
      rise_capacitance : 0.004880378;
      fall_capacitance : 0.004879644;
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
          values ("0.01872156, 0.02282092, 0.03430165, 0.06654023, 0.1595899, 0.4329414, 1.239495", \
            "0.02441106, 0.02833848, 0.03969581, 0.07217797, 0.1656345, 0.439226, 1.245879", \
            "0.03714342, 0.04208052, 0.05337887, 0.08553913, 0.1792467, 0.4532274, 1.260093", \
            "0.05745596, 0.06529752, 0.08273681, 0.1175692, 0.2109187, 0.4851886, 1.292392", \
            "0.09059658, 0.1031758, 0.1312971, 0.185314, 0.285399, 0.5592752, 1.366748", \
            "0.1476454, 0.1668649, 0.2111105, 0.2978355, 0.4485252, 0.7317352, 1.538638", \
            "0.2552007, 0.2829281, 0.3485426, 0.4833979, 0.7247689, 1.124527, 1.936902");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01083361, 0.01263706, 0.01750424, 0.03133954, 0.07180062, 0.1910148, 0.54295", \
            "0.01490543, 0.01709789, 0.02239657, 0.03639494, 0.07694118, 0.1961966, 0.5481447", \
            "0.01953145, 0.02328002, 0.03155267, 0.04790075, 0.08852915, 0.2078388, 0.5598115", \
            "0.02386758, 0.02974365, 0.04292132, 0.0686572, 0.115088, 0.23434, 0.586313", \
            "0.02350055, 0.03285772, 0.05388174, 0.09474134, 0.1667337, 0.2956863, 0.6473584", \
            "0.006845503, 0.02165696, 0.05511101, 0.1202141, 0.2343271, 0.4261672, 0.7887468", \
            "-0.05426025, -0.03136482, 0.02089507, 0.1238513, 0.3054567, 0.6085326, 1.110285");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01322095, 0.01847277, 0.03341399, 0.07786367, 0.2096841, 0.5989258, 1.748381", \
            "0.01325196, 0.01846317, 0.03340735, 0.07787424, 0.2096844, 0.5989242, 1.74838", \
            "0.01923381, 0.02258228, 0.03463461, 0.07792618, 0.2096763, 0.5989293, 1.748381", \
            "0.03103557, 0.03611433, 0.04760712, 0.08198635, 0.2096701, 0.598931, 1.748381", \
            "0.05100012, 0.05911596, 0.07679942, 0.1121095, 0.2167479, 0.598929, 1.748381", \
            "0.08372909, 0.09700184, 0.1263413, 0.1808985, 0.2798997, 0.6068432, 1.748381", \
            "0.1405446, 0.1600829, 0.206251, 0.2966866, 0.4480202, 0.7288294, 1.751817");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.005870049, 0.007796429, 0.01373941, 0.03157305, 0.08447116, 0.2411668, 0.7040795", \
            "0.008222892, 0.009342697, 0.01460786, 0.0315678, 0.08444993, 0.2411716, 0.7040794", \
            "0.01325628, 0.01556032, 0.02079029, 0.03412689, 0.08448544, 0.2411569, 0.7040783", \
            "0.0217637, 0.02518753, 0.0332426, 0.04929889, 0.08973327, 0.2411699, 0.7040795", \
            "0.03768124, 0.04334747, 0.05579117, 0.08004155, 0.1249117, 0.2490272, 0.7040745", \
            "0.06731575, 0.07628753, 0.0960523, 0.1338279, 0.2009486, 0.3217784, 0.7115171", \
            "0.1234342, 0.1373604, 0.1686117, 0.2285045, 0.3328033, 0.5117707, 0.8486377");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01195531, 0.01223128, 0.0126761, 0.0131115, 0.01336129, 0.01346469, 0.01350311", \
            "0.0115588, 0.01176293, 0.0121577, 0.01273376, 0.01318991, 0.01341054, 0.01349804", \
            "0.01157064, 0.0116147, 0.01188208, 0.01235701, 0.01296348, 0.01338288, 0.01357326", \
            "0.01170292, 0.01174477, 0.01180186, 0.01204556, 0.01255707, 0.01314504, 0.01350838", \
            "0.01209452, 0.01206009, 0.01201952, 0.01203031, 0.01224287, 0.01275559, 0.01329001", \
            "0.01336547, 0.01322661, 0.01298407, 0.01267357, 0.01243815, 0.01251761, 0.01297107", \
            "0.01693633, 0.01658118, 0.01592888, 0.01502852, 0.01401498, 0.01318705, 0.01293674");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003650241, -0.003308767, -0.002801528, -0.002487768, -0.002341772, -0.00228877, -0.002270546", \
            "-0.003711391, -0.003576942, -0.003092896, -0.002632177, -0.002394523, -0.002301455, -0.002268771", \
            "-0.00416497, -0.003921755, -0.003548418, -0.002986117, -0.002569261, -0.002379243, -0.002307887", \
            "-0.004283278, -0.004218811, -0.003976467, -0.003460198, -0.002865562, -0.002508081, -0.00235746", \
            "-0.004036191, -0.004050001, -0.004018269, -0.003792923, -0.003261056, -0.002731857, -0.002449256", \
            "-0.002798108, -0.002957585, -0.003223821, -0.003465587, -0.003407202, -0.002982497, -0.002585356", \
            "0.0008576771, 0.0004768315, -0.0002818479, -0.001356985, -0.002323695, -0.002722129, -0.002592684");
        }
      }
    }
  }

  cell ("mt_12t__clkbuf_8") {
    area : 24.3984;
    cell_leakage_power : 0.05634611;
    leakage_power () {
      when : "!A";
      value : 0.06135128;
    }
    leakage_power () {
      when : "A";
      value : 0.05134093;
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
      capacitance : 0.009731556;
      rise_capacitance : 0.009731556;
      fall_capacitance : 0.009727278;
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
          values ("0.04743136, 0.04912532, 0.05497967, 0.07418649, 0.1402347, 0.3806061, 1.272468", \
            "0.05241306, 0.05413451, 0.05996526, 0.07907375, 0.1451538, 0.3856104, 1.277489", \
            "0.06398455, 0.06563793, 0.0713722, 0.09028805, 0.1563385, 0.3970032, 1.288961", \
            "0.08450262, 0.08632571, 0.09231797, 0.1114231, 0.1773848, 0.4183476, 1.310527", \
            "0.1111792, 0.113288, 0.1199906, 0.1399278, 0.2060091, 0.447095, 1.339493", \
            "0.1371732, 0.1399816, 0.1485829, 0.1712607, 0.2376291, 0.4786858, 1.371197", \
            "0.1406417, 0.1444904, 0.1564057, 0.1861964, 0.2565285, 0.4964082, 1.389129");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07041457, 0.07193687, 0.07680424, 0.08998121, 0.1239851, 0.2303856, 0.6196513", \
            "0.07588057, 0.07742091, 0.082272, 0.09542639, 0.1294457, 0.2358539, 0.62512", \
            "0.08929097, 0.09082049, 0.09564207, 0.1087685, 0.1427895, 0.2492238, 0.6384974", \
            "0.1214653, 0.1229605, 0.1277427, 0.1408241, 0.1749069, 0.2814377, 0.6707541", \
            "0.1848463, 0.1867094, 0.1924324, 0.2071665, 0.2429856, 0.3499154, 0.7391982", \
            "0.2878589, 0.2903162, 0.2978469, 0.3169551, 0.3582424, 0.4679912, 0.8573306", \
            "0.4568797, 0.4600417, 0.4700264, 0.4955207, 0.5483168, 0.6647905, 1.054228");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01484632, 0.0167415, 0.02261342, 0.0459583, 0.1373233, 0.478891, 1.749782", \
            "0.01511499, 0.01662138, 0.02253585, 0.04600745, 0.1373101, 0.4788964, 1.749782", \
            "0.01471084, 0.01667406, 0.02257274, 0.04595355, 0.1373245, 0.4788895, 1.749782", \
            "0.01706976, 0.01841037, 0.02396185, 0.04677249, 0.137327, 0.4788967, 1.749782", \
            "0.02118267, 0.02270115, 0.02800959, 0.04904292, 0.1381574, 0.4789322, 1.749782", \
            "0.02974437, 0.03129805, 0.03659798, 0.05525145, 0.1395868, 0.4797684, 1.749782", \
            "0.04384244, 0.04607274, 0.05274291, 0.07122752, 0.1453613, 0.4806557, 1.750561");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01492093, 0.01569838, 0.01854344, 0.02862106, 0.06275437, 0.196135, 0.7073423", \
            "0.01484983, 0.01576143, 0.01858233, 0.0286579, 0.06276482, 0.1961388, 0.7073409", \
            "0.01445007, 0.01575886, 0.01881339, 0.02864832, 0.06280731, 0.1961404, 0.7073409", \
            "0.01473121, 0.01569719, 0.01900492, 0.02868317, 0.06286296, 0.196137, 0.7073425", \
            "0.02000576, 0.02080251, 0.02397912, 0.03310198, 0.06541482, 0.1964392, 0.707342", \
            "0.02958794, 0.03075552, 0.03460142, 0.04467374, 0.07429544, 0.2000944, 0.7076216", \
            "0.04492383, 0.04651601, 0.05139151, 0.06414204, 0.09404386, 0.2078532, 0.7100248");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.04106017, 0.04141177, 0.04237566, 0.04493029, 0.04767615, 0.04882016, 0.04913965", \
            "0.04099447, 0.04130523, 0.04234317, 0.04463672, 0.04741769, 0.04872823, 0.04907549", \
            "0.03994893, 0.04028957, 0.04123607, 0.04329052, 0.04612229, 0.04786021, 0.04836355", \
            "0.03879142, 0.03902749, 0.03943896, 0.04097003, 0.04366355, 0.0460377, 0.04697347", \
            "0.03816617, 0.03829254, 0.0386656, 0.03978481, 0.04206619, 0.04479022, 0.04629314", \
            "0.03961529, 0.03962905, 0.03981725, 0.04044047, 0.04216866, 0.04486873, 0.04694714", \
            "0.0456016, 0.04555066, 0.04546733, 0.04558287, 0.04657262, 0.04885881, 0.05133971");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07166987, 0.0720254, 0.07305577, 0.07554345, 0.07798514, 0.07897106, 0.07925132", \
            "0.07083795, 0.07106766, 0.07215193, 0.07451933, 0.07696333, 0.0779774, 0.07825902", \
            "0.06990677, 0.07024134, 0.07123352, 0.07344901, 0.07599466, 0.07711401, 0.07743123", \
            "0.06922506, 0.06945483, 0.07009601, 0.07205898, 0.07475049, 0.0763065, 0.07681838", \
            "0.06898785, 0.06915228, 0.0696134, 0.07111495, 0.07375167, 0.07595098, 0.07682306", \
            "0.07092692, 0.07092945, 0.07104733, 0.071878, 0.07418908, 0.0767771, 0.07810766", \
            "0.07779673, 0.07757624, 0.07714426, 0.07707491, 0.07853644, 0.08114101, 0.08293785");
        }
      }
    }
  }

  cell ("mt_12t__conb_1") {
    area : 7.5072;
    cell_leakage_power : -1.249e-08;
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
