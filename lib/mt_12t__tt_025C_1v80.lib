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
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point
 * with gmin 1e-15 S, to 1 fW.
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
    cell_leakage_power : 0.0029175;
    leakage_power () {
      when : "!A";
      value : 0.000415;
    }
    leakage_power () {
      when : "A";
      value : 0.00542;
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
          values ("0.01195531, 0.01223128, 0.0126761, 0.01311151, 0.0133613, 0.01346473, 0.01350324", \
            "0.01155881, 0.01176294, 0.01215771, 0.01273377, 0.01318993, 0.01341059, 0.01349817", \
            "0.01157065, 0.0116147, 0.01188209, 0.01235702, 0.0129635, 0.01338293, 0.01357339", \
            "0.01170293, 0.01174478, 0.01180187, 0.01204557, 0.01255709, 0.01314508, 0.01350851", \
            "0.01209452, 0.0120601, 0.01201953, 0.01203032, 0.01224289, 0.01275563, 0.01329013", \
            "0.01336548, 0.01322662, 0.01298408, 0.01267359, 0.01243818, 0.01251766, 0.0129712", \
            "0.01693635, 0.0165812, 0.0159289, 0.01502855, 0.01401502, 0.01318712, 0.01293688");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003650237, -0.003308763, -0.002801522, -0.00248776, -0.002341755, -0.002288726, -0.002270422", \
            "-0.003711387, -0.003576938, -0.00309289, -0.002632168, -0.002394506, -0.002301411, -0.002268647", \
            "-0.004164966, -0.00392175, -0.003548413, -0.002986108, -0.002569243, -0.002379198, -0.002307763", \
            "-0.004283273, -0.004218806, -0.00397646, -0.003460189, -0.002865543, -0.002508035, -0.002357335", \
            "-0.004036184, -0.004049994, -0.004018261, -0.003792912, -0.003261036, -0.00273181, -0.002449129", \
            "-0.002798097, -0.002957574, -0.003223809, -0.003465571, -0.003407178, -0.002982446, -0.002585225", \
            "0.000857697, 0.0004768518, -0.0002818265, -0.00135696, -0.002323661, -0.002722069, -0.002592544");
        }
      }
    }
  }

  cell ("mt_12t__clkbuf_8") {
    area : 24.3984;
    cell_leakage_power : 0.017505;
    leakage_power () {
      when : "!A";
      value : 0.02251;
    }
    leakage_power () {
      when : "A";
      value : 0.0125;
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
          values ("0.04106019, 0.0414118, 0.04237568, 0.04493032, 0.04767623, 0.04882038, 0.0491404", \
            "0.04099449, 0.04130526, 0.04234319, 0.04463675, 0.04741777, 0.04872844, 0.04907623", \
            "0.03994895, 0.04028959, 0.0412361, 0.04329056, 0.04612237, 0.04786043, 0.0483643", \
            "0.03879145, 0.03902752, 0.03943899, 0.04097008, 0.04366364, 0.04603792, 0.04697422", \
            "0.03816621, 0.03829259, 0.03866565, 0.03978486, 0.04206628, 0.04479046, 0.0462939", \
            "0.03961535, 0.03962911, 0.03981731, 0.04044055, 0.04216878, 0.04486898, 0.04694793", \
            "0.04560172, 0.04555078, 0.04546745, 0.04558301, 0.04657279, 0.04885913, 0.05134055");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07166989, 0.07202543, 0.0730558, 0.07554349, 0.07798521, 0.07897128, 0.07925206", \
            "0.07083797, 0.07106768, 0.07215196, 0.07451937, 0.07696341, 0.07797762, 0.07825976", \
            "0.0699068, 0.07024136, 0.07123355, 0.07344905, 0.07599474, 0.07711423, 0.07743197", \
            "0.06922509, 0.06945486, 0.07009605, 0.07205902, 0.07475057, 0.07630672, 0.07681913", \
            "0.06898789, 0.06915232, 0.06961344, 0.071115, 0.07375176, 0.07595121, 0.07682382", \
            "0.07092698, 0.07092951, 0.0710474, 0.07187807, 0.07418919, 0.07677736, 0.07810845", \
            "0.07779685, 0.07757635, 0.07714438, 0.07707504, 0.07853661, 0.08114132, 0.08293869");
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
