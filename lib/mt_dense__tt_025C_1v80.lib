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
      capacitance : 0.004639022;
      rise_capacitance : 0.004639022;
      fall_capacitance : 0.004638439;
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
          values ("0.017923, 0.02197591, 0.03346258, 0.06565762, 0.1586955, 0.432034, 1.238585", \
            "0.02363933, 0.02753865, 0.03889812, 0.07133552, 0.164757, 0.4383255, 1.244971", \
            "0.03610138, 0.04117889, 0.052607, 0.08474515, 0.1783978, 0.4523412, 1.25919", \
            "0.05594164, 0.06397179, 0.08176271, 0.1168088, 0.2101101, 0.48433, 1.291501", \
            "0.08826886, 0.1012058, 0.1298426, 0.1843414, 0.2846304, 0.5584567, 1.36588", \
            "0.1442661, 0.1639671, 0.2089363, 0.2964064, 0.4476141, 0.7309577, 1.537808", \
            "0.2504913, 0.2788406, 0.3453969, 0.4812601, 0.7234433, 1.123693, 1.936115");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01044878, 0.0122169, 0.01710966, 0.03093641, 0.07139806, 0.1906121, 0.5425465", \
            "0.01442793, 0.01662829, 0.02201875, 0.03600843, 0.07654183, 0.1957952, 0.5477413", \
            "0.01881576, 0.02259234, 0.03104095, 0.04751992, 0.08813461, 0.2074382, 0.559409", \
            "0.02274517, 0.02877149, 0.04220633, 0.06814605, 0.1147023, 0.2339448, 0.5859119", \
            "0.0218119, 0.03141822, 0.0528343, 0.09402439, 0.1662463, 0.2952993, 0.646961", \
            "0.004236211, 0.01947144, 0.05349452, 0.1191521, 0.2336493, 0.4257198, 0.7883565", \
            "-0.05818602, -0.03468078, 0.01846715, 0.1222728, 0.304477, 0.6079143, 1.109873");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01250916, 0.01766276, 0.03262719, 0.07715693, 0.2089227, 0.5981787, 1.747629", \
            "0.01275709, 0.01762296, 0.0325962, 0.07716166, 0.2089247, 0.5981773, 1.747629", \
            "0.01895473, 0.02190987, 0.03403899, 0.07717029, 0.2089186, 0.5981793, 1.747629", \
            "0.03010842, 0.0352412, 0.04721528, 0.08136544, 0.2089311, 0.5981784, 1.747628", \
            "0.04969507, 0.05796624, 0.07607617, 0.1116835, 0.2160982, 0.5981793, 1.747629", \
            "0.08156496, 0.09521897, 0.1251287, 0.1801875, 0.2794384, 0.6061619, 1.747629", \
            "0.1374604, 0.1573751, 0.2042451, 0.2955051, 0.4473955, 0.7283245, 1.751092");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.005611826, 0.007283448, 0.01351291, 0.03126962, 0.084152, 0.2408675, 0.7037761", \
            "0.008091869, 0.009171569, 0.01438749, 0.03123915, 0.08413608, 0.24087, 0.7037752", \
            "0.01293776, 0.01517938, 0.02059487, 0.03391623, 0.08417487, 0.2408605, 0.7037759", \
            "0.0212632, 0.02467585, 0.03294863, 0.0491083, 0.08948409, 0.2408693, 0.7037757", \
            "0.03682234, 0.04261768, 0.05529354, 0.0797546, 0.1247731, 0.2487743, 0.7037709", \
            "0.06588095, 0.07513325, 0.09526336, 0.1333741, 0.2007002, 0.3216294, 0.7112468", \
            "0.1212076, 0.1355155, 0.1673187, 0.2277365, 0.3323922, 0.5115582, 0.8484612");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01117078, 0.0114555, 0.01189112, 0.01231509, 0.01255716, 0.0126551, 0.01269362", \
            "0.01080758, 0.01100715, 0.01139654, 0.01195517, 0.01239432, 0.0126055, 0.01268946", \
            "0.01085651, 0.01088341, 0.01114223, 0.01160019, 0.01218335, 0.01258533, 0.01276859", \
            "0.01098651, 0.0110238, 0.01108085, 0.01130787, 0.01179798, 0.01236023, 0.01270744", \
            "0.01138948, 0.01135111, 0.01130343, 0.0113064, 0.01150329, 0.01199064, 0.01250172", \
            "0.01267969, 0.01253209, 0.01227912, 0.01195884, 0.01171247, 0.0117743, 0.01220082", \
            "0.01629025, 0.01591704, 0.01524171, 0.01432444, 0.01329939, 0.01245817, 0.0121881");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003499675, -0.003151733, -0.002636007, -0.002323288, -0.002180873, -0.002129471, -0.002111754", \
            "-0.003496021, -0.003386574, -0.002918713, -0.002462693, -0.002231186, -0.002140952, -0.002109248", \
            "-0.003982213, -0.003737822, -0.003355791, -0.00280746, -0.002401008, -0.002216652, -0.0021475", \
            "-0.004064454, -0.004004939, -0.003768976, -0.003266582, -0.002688219, -0.002341276, -0.002195458", \
            "-0.003799876, -0.00381621, -0.003793363, -0.003581688, -0.003068045, -0.002556834, -0.002283831", \
            "-0.002532739, -0.002702427, -0.002982703, -0.003238449, -0.003196443, -0.00279332, -0.002412992", \
            "0.001160493, 0.0007642443, -1.692055e-05, -0.001113777, -0.00209725, -0.00251497, -0.002407843");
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
      capacitance : 0.009297111;
      rise_capacitance : 0.009297111;
      fall_capacitance : 0.009296;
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
          values ("0.04533289, 0.04713154, 0.05302518, 0.07218169, 0.1381576, 0.3784808, 1.270328", \
            "0.05035605, 0.05211147, 0.05800389, 0.07705491, 0.1430858, 0.3835025, 1.275369", \
            "0.06187788, 0.06363109, 0.06938414, 0.08823158, 0.154223, 0.394839, 1.286781", \
            "0.08204359, 0.08384966, 0.08991263, 0.109039, 0.1749609, 0.4158727, 1.308027", \
            "0.1078465, 0.1099778, 0.116828, 0.1368121, 0.202845, 0.4438876, 1.33625", \
            "0.1323282, 0.1352563, 0.1440802, 0.1669322, 0.2332789, 0.4742838, 1.366769", \
            "0.1335244, 0.1375386, 0.1497582, 0.1798831, 0.2502692, 0.4901665, 1.382857");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.0676121, 0.06916115, 0.07407406, 0.0872397, 0.1210251, 0.2272729, 0.6165193", \
            "0.07314757, 0.07468191, 0.07958148, 0.09273739, 0.1265308, 0.2327857, 0.6220335", \
            "0.08665987, 0.08817798, 0.09305185, 0.1061335, 0.1399393, 0.2462151, 0.6354734", \
            "0.118819, 0.1203674, 0.1251939, 0.1382045, 0.1720879, 0.2784611, 0.6677602", \
            "0.181296, 0.1831961, 0.1890124, 0.2038401, 0.2395655, 0.346369, 0.7356292", \
            "0.2826346, 0.2851853, 0.2928998, 0.3121639, 0.3533293, 0.4628619, 0.8522092", \
            "0.4492298, 0.4525364, 0.4627742, 0.4884925, 0.5411258, 0.6572134, 1.046632");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01438935, 0.0155772, 0.02165591, 0.04504967, 0.1363754, 0.4779763, 1.74886", \
            "0.01427797, 0.01579463, 0.02172198, 0.04500595, 0.1363898, 0.4779736, 1.748862", \
            "0.01426703, 0.01542489, 0.02156762, 0.04505923, 0.1363728, 0.477977, 1.748859", \
            "0.01588997, 0.01767222, 0.02314328, 0.04578137, 0.1364277, 0.4779712, 1.748862", \
            "0.02015014, 0.02186696, 0.02711981, 0.04811283, 0.1372126, 0.4780218, 1.748862", \
            "0.02849039, 0.03015185, 0.03550881, 0.05415358, 0.1385664, 0.4788102, 1.748862", \
            "0.04206055, 0.04430189, 0.05120834, 0.06981185, 0.1441555, 0.479657, 1.749602");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01383416, 0.0146195, 0.01800857, 0.02770578, 0.06196395, 0.195486, 0.7067816", \
            "0.0139405, 0.01450159, 0.01799859, 0.0277442, 0.0619663, 0.1954803, 0.7067818", \
            "0.01409234, 0.01486223, 0.01778621, 0.02782241, 0.06194797, 0.1954991, 0.7067788", \
            "0.01408996, 0.01511587, 0.0180046, 0.02801578, 0.06202288, 0.1955042, 0.7067766", \
            "0.01905915, 0.01977118, 0.02322248, 0.03242205, 0.06460046, 0.1958156, 0.7067751", \
            "0.02828013, 0.02954, 0.03349278, 0.04365905, 0.0732654, 0.1993274, 0.7070787", \
            "0.04301459, 0.04458584, 0.0496982, 0.06255695, 0.09245341, 0.2066849, 0.7093757");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03869358, 0.03906508, 0.04006559, 0.04258796, 0.0452081, 0.04628352, 0.04658347", \
            "0.03872482, 0.03898965, 0.04007561, 0.04233359, 0.04503542, 0.04629174, 0.04663246", \
            "0.03757565, 0.03787517, 0.03889102, 0.04087501, 0.04362499, 0.04529406, 0.04577759", \
            "0.03652938, 0.03674377, 0.03732231, 0.03871814, 0.04135214, 0.04363669, 0.04454254", \
            "0.03605351, 0.03613201, 0.03656646, 0.03762935, 0.03985451, 0.04248634, 0.04393546", \
            "0.03756456, 0.03761427, 0.03772685, 0.03836542, 0.04005201, 0.04266549, 0.0446604", \
            "0.04366655, 0.04359619, 0.04349298, 0.04360273, 0.04456168, 0.04677583, 0.04915963");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.06847019, 0.06878613, 0.06990941, 0.07233466, 0.07472791, 0.0756717, 0.07593949", \
            "0.06780396, 0.06803923, 0.06898064, 0.07141698, 0.07375053, 0.074718, 0.07499058", \
            "0.06692993, 0.06714981, 0.06819403, 0.07036774, 0.0728242, 0.07391586, 0.07422424", \
            "0.06608713, 0.0663615, 0.06708107, 0.06898575, 0.07164766, 0.07316508, 0.07366038", \
            "0.06596952, 0.06610228, 0.06663744, 0.06815444, 0.07074595, 0.07286139, 0.07371007", \
            "0.06810243, 0.06806063, 0.06816442, 0.06896199, 0.07124032, 0.07375972, 0.07504171", \
            "0.07499986, 0.07477467, 0.07430696, 0.07422505, 0.07564835, 0.07820135, 0.07993515");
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
