/*
 * mt_dense at tt_025C_1v80: written by magtrack.characterise from ngspice runs; do not edit.
 * Netlists: build/extracted/mt_dense, as signoff extract writes them. Models: the kit's combined library,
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
library ("mt_dense__tt_025C_1v80") {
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

  cell ("mt_dense__inv_2") {
    area : 3.7536;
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
      capacitance : 0.004638411;
      rise_capacitance : 0.004638106;
      fall_capacitance : 0.004638411;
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
          values ("0.01823637, 0.02240544, 0.03402352, 0.06636841, 0.1594508, 0.4328122, 1.239371", \
            "0.0238999, 0.02784152, 0.03921075, 0.07168029, 0.1651355, 0.4387311, 1.24539", \
            "0.03625379, 0.0412972, 0.05270811, 0.08477908, 0.1784385, 0.4523882, 1.259238", \
            "0.05601484, 0.06405849, 0.08181984, 0.1168115, 0.2101101, 0.48433, 1.291501", \
            "0.08830508, 0.101245, 0.1298828, 0.1843472, 0.2846304, 0.5584567, 1.36588", \
            "0.1442752, 0.1639804, 0.2089517, 0.296408, 0.4476141, 0.7309577, 1.537808", \
            "0.2504919, 0.2788421, 0.345403, 0.4812614, 0.7234433, 1.123693, 1.936115");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01078419, 0.01258836, 0.01755794, 0.03149129, 0.07197713, 0.1912046, 0.5431424", \
            "0.01457047, 0.0169548, 0.02226056, 0.03628971, 0.07686325, 0.1961294, 0.5480816", \
            "0.01900673, 0.02278694, 0.03122907, 0.04754591, 0.08816739, 0.2074755, 0.5594463", \
            "0.02289095, 0.02890629, 0.04231779, 0.06816913, 0.1147023, 0.2339448, 0.5859119", \
            "0.02185522, 0.03147356, 0.05287942, 0.0940338, 0.1662463, 0.2952993, 0.646961", \
            "0.004254603, 0.01949133, 0.05352382, 0.1191552, 0.2336493, 0.4257198, 0.7883565", \
            "-0.05818875, -0.0346731, 0.0184758, 0.1222738, 0.304477, 0.6079143, 1.109873");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01215576, 0.0172757, 0.03239915, 0.07705335, 0.2088893, 0.5981626, 1.747623", \
            "0.01228982, 0.01727094, 0.03241065, 0.07706632, 0.2088925, 0.5981647, 1.747624", \
            "0.01829999, 0.02149363, 0.03373955, 0.07714655, 0.208923, 0.5981729, 1.747627", \
            "0.02959795, 0.03484942, 0.04687448, 0.08134801, 0.2089311, 0.5981784, 1.747628", \
            "0.04936912, 0.05771994, 0.07580767, 0.1116464, 0.2160982, 0.5981793, 1.747629", \
            "0.08142207, 0.09507717, 0.1250113, 0.1801778, 0.2794384, 0.6061619, 1.747629", \
            "0.1373831, 0.1573036, 0.204187, 0.2954868, 0.4473955, 0.7283245, 1.751092");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.004892342, 0.006934153, 0.01299409, 0.03095804, 0.08404225, 0.2408173, 0.7037577", \
            "0.007193665, 0.008659373, 0.01363024, 0.03098384, 0.08405503, 0.2408239, 0.7037599", \
            "0.01190138, 0.01426923, 0.01978842, 0.03371131, 0.08415287, 0.2408593, 0.7037715", \
            "0.02068779, 0.02435876, 0.03251864, 0.04909387, 0.08948409, 0.2408693, 0.7037757", \
            "0.03655987, 0.04241563, 0.05513783, 0.0797162, 0.1247731, 0.2487743, 0.7037709", \
            "0.06571857, 0.07498658, 0.09517284, 0.1333511, 0.2007002, 0.3216294, 0.7112468", \
            "0.1211137, 0.1354323, 0.167261, 0.2277361, 0.3323922, 0.5115582, 0.8484612");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01134825, 0.01161637, 0.01207984, 0.01253694, 0.01279426, 0.01289911, 0.01293797", \
            "0.01106285, 0.01123709, 0.01160022, 0.0121424, 0.0125913, 0.0128125, 0.01290033", \
            "0.01092821, 0.01102045, 0.01124306, 0.01162434, 0.0122071, 0.01260946, 0.01279284", \
            "0.01098476, 0.01101149, 0.01110025, 0.0113153, 0.01179798, 0.01236023, 0.01270744", \
            "0.01138939, 0.01135147, 0.01130268, 0.01130771, 0.01150329, 0.01199064, 0.01250172", \
            "0.01267994, 0.01253235, 0.01227896, 0.01195869, 0.01171247, 0.0117743, 0.01220082", \
            "0.01629008, 0.01591669, 0.01524137, 0.01432444, 0.01329939, 0.01245817, 0.0121881");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003068477, -0.002836305, -0.002511181, -0.002273803, -0.002169095, -0.002130967, -0.002117512", \
            "-0.003539212, -0.003313611, -0.002884024, -0.002467135, -0.002246067, -0.00215891, -0.00212723", \
            "-0.003938913, -0.00376542, -0.003364131, -0.002815756, -0.002405722, -0.002218438, -0.002148537", \
            "-0.004077927, -0.003999868, -0.003766942, -0.003263537, -0.002688219, -0.002341276, -0.002195458", \
            "-0.003793072, -0.003814772, -0.003795691, -0.003581279, -0.003068045, -0.002556834, -0.002283831", \
            "-0.002533177, -0.002702087, -0.002982388, -0.003238075, -0.003196443, -0.00279332, -0.002412992", \
            "0.001160849, 0.0007644045, -1.717795e-05, -0.001113744, -0.00209725, -0.00251497, -0.002407843");
        }
      }
    }
  }

  cell ("mt_dense__clkbuf_8") {
    area : 16.2656;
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
      capacitance : 0.009296;
      rise_capacitance : 0.009296;
      fall_capacitance : 0.009294056;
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
          values ("0.04565088, 0.04738594, 0.05327444, 0.07254834, 0.1386467, 0.3789969, 1.270843", \
            "0.05040594, 0.052139, 0.05801493, 0.07720998, 0.143313, 0.3837223, 1.275575", \
            "0.06157489, 0.06328315, 0.06907307, 0.08811295, 0.1542348, 0.3948608, 1.286805", \
            "0.08191454, 0.08371731, 0.08971021, 0.1089189, 0.1749609, 0.4158727, 1.308027", \
            "0.1078618, 0.1100062, 0.1167692, 0.1366879, 0.202845, 0.4438876, 1.33625", \
            "0.1323659, 0.1352684, 0.1441157, 0.1668741, 0.2332789, 0.4742838, 1.366769", \
            "0.13352, 0.1375285, 0.1497839, 0.1798992, 0.2502692, 0.4901665, 1.382857");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.06830608, 0.06987143, 0.07477607, 0.08787922, 0.1216487, 0.2279424, 0.6172004", \
            "0.07355421, 0.0751119, 0.08000276, 0.09305347, 0.1268284, 0.2331211, 0.6223784", \
            "0.08680757, 0.08835871, 0.09322719, 0.1062542, 0.1399645, 0.2462504, 0.63551", \
            "0.1188, 0.1203408, 0.1251725, 0.1381751, 0.1720879, 0.2784611, 0.6677602", \
            "0.1813421, 0.1832475, 0.1890959, 0.2038689, 0.2395655, 0.346369, 0.7356292", \
            "0.2826504, 0.2851763, 0.2929481, 0.3122159, 0.3533293, 0.4628619, 0.8522092", \
            "0.4492167, 0.4525131, 0.4627685, 0.4885146, 0.5411258, 0.6572134, 1.046632");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01310508, 0.01480006, 0.02102528, 0.04488118, 0.1363419, 0.4779572, 1.748857", \
            "0.01311449, 0.01480419, 0.02102559, 0.04489658, 0.1363475, 0.4779593, 1.748857", \
            "0.01316127, 0.01486051, 0.02108449, 0.04493256, 0.136381, 0.4779717, 1.748861", \
            "0.01492189, 0.01650641, 0.02246378, 0.04561836, 0.1364277, 0.4779712, 1.748862", \
            "0.01936274, 0.02082866, 0.02621512, 0.04775837, 0.1372126, 0.4780218, 1.748862", \
            "0.0279317, 0.02960018, 0.03500418, 0.05383026, 0.1385664, 0.4788102, 1.748862", \
            "0.04176172, 0.04401228, 0.0509033, 0.06960377, 0.1441555, 0.479657, 1.749602");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01316974, 0.01411443, 0.01722422, 0.02723186, 0.06171712, 0.1954536, 0.7067636", \
            "0.0131615, 0.01410468, 0.01723502, 0.02730464, 0.06174064, 0.1954564, 0.7067652", \
            "0.01317248, 0.01411981, 0.01725305, 0.02736172, 0.06192529, 0.1954914, 0.7067757", \
            "0.01334497, 0.01429916, 0.01744079, 0.02755413, 0.06202288, 0.1955042, 0.7067766", \
            "0.01849025, 0.01949087, 0.02261898, 0.03193983, 0.06460046, 0.1958156, 0.7067751", \
            "0.02798235, 0.02925527, 0.03318595, 0.04333481, 0.0732654, 0.1993274, 0.7070787", \
            "0.04284174, 0.04443517, 0.04949918, 0.06241017, 0.09245341, 0.2066849, 0.7093757");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03931071, 0.03963532, 0.04067783, 0.04315473, 0.04584178, 0.04691638, 0.04720709", \
            "0.03874721, 0.0390683, 0.04008246, 0.04240306, 0.04512683, 0.04632409, 0.04662196", \
            "0.03766864, 0.03793399, 0.03876368, 0.04073386, 0.04352882, 0.04520162, 0.04568771", \
            "0.03643572, 0.03661848, 0.03721641, 0.03875329, 0.04135214, 0.04363669, 0.04454254", \
            "0.03602051, 0.03612681, 0.0365002, 0.0376052, 0.03985451, 0.04248634, 0.04393546", \
            "0.03752998, 0.03756174, 0.03771484, 0.0383481, 0.04005201, 0.04266549, 0.0446604", \
            "0.04364573, 0.04358118, 0.04348189, 0.04359101, 0.04456168, 0.04677583, 0.04915963");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.06870372, 0.06902337, 0.07007348, 0.07256889, 0.0749727, 0.07592684, 0.07619651", \
            "0.06784047, 0.06814939, 0.06916838, 0.07162133, 0.07403859, 0.07500349, 0.0752703", \
            "0.0669532, 0.0672412, 0.06817849, 0.07047457, 0.07288229, 0.07395423, 0.07426009", \
            "0.06607579, 0.06629122, 0.06703553, 0.06899889, 0.07164766, 0.07316508, 0.07366038", \
            "0.06599524, 0.06611573, 0.06657375, 0.06805544, 0.07074595, 0.07286139, 0.07371007", \
            "0.0680496, 0.06802909, 0.06812466, 0.0689644, 0.07124032, 0.07375972, 0.07504171", \
            "0.07498441, 0.07475161, 0.07428809, 0.07420718, 0.07564835, 0.07820135, 0.07993515");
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
