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
 * output rise, which the supplies charge. Leakage: power from every source at a DC operating point.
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
    cell_leakage_power : 0.009390885;
    leakage_power () {
      when : "!A";
      value : 0.00688817;
    }
    leakage_power () {
      when : "A";
      value : 0.0118936;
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
      capacitance : 0.004639278;
      rise_capacitance : 0.004639278;
      fall_capacitance : 0.004638794;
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
            "0.0238999, 0.02784152, 0.03922976, 0.07172431, 0.1651854, 0.438786, 1.245445", \
            "0.03625379, 0.0412972, 0.05271403, 0.08489848, 0.1785839, 0.452548, 1.259406", \
            "0.05601484, 0.06405849, 0.08182074, 0.1168386, 0.2101821, 0.4844161, 1.291593", \
            "0.08830508, 0.101245, 0.1298843, 0.1843688, 0.2846449, 0.5584891, 1.365919", \
            "0.1442752, 0.1639804, 0.2089523, 0.2964214, 0.4476244, 0.730966, 1.537823", \
            "0.2504919, 0.2788421, 0.345403, 0.4812666, 0.7234491, 1.123696, 1.93612");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01078419, 0.01258836, 0.01755794, 0.03149129, 0.07197713, 0.1912046, 0.5431424", \
            "0.01457047, 0.0169548, 0.02227015, 0.03632266, 0.07690303, 0.1961722, 0.5481255", \
            "0.01900673, 0.02278694, 0.03123549, 0.04762949, 0.08827511, 0.2075995, 0.5595768", \
            "0.02289095, 0.02890629, 0.0423226, 0.06823639, 0.114752, 0.2340094, 0.5859828", \
            "0.02185522, 0.03147356, 0.05288262, 0.09407677, 0.16628, 0.2953201, 0.6469899", \
            "0.004254603, 0.01949133, 0.05352454, 0.1191772, 0.2336708, 0.4257318, 0.7883669", \
            "-0.05818875, -0.0346731, 0.01847652, 0.1222809, 0.3044898, 0.6079212, 1.109879");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01215576, 0.0172757, 0.03239915, 0.07705335, 0.2088893, 0.5981626, 1.747623", \
            "0.01228982, 0.01727094, 0.03239699, 0.07705325, 0.2088893, 0.5981627, 1.747623", \
            "0.01829999, 0.02149363, 0.03372318, 0.07705273, 0.2088891, 0.5981625, 1.747623", \
            "0.02959795, 0.03484942, 0.04685163, 0.08117611, 0.2088893, 0.5981624, 1.747623", \
            "0.04936912, 0.05771994, 0.0757953, 0.111499, 0.2160424, 0.5981627, 1.747623", \
            "0.08142207, 0.09507717, 0.1250046, 0.1800718, 0.2793514, 0.6061333, 1.747623", \
            "0.1373831, 0.1573036, 0.2041826, 0.2954465, 0.4473435, 0.7282944, 1.751082");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.004892342, 0.006934153, 0.01299409, 0.03095804, 0.08404225, 0.2408173, 0.7037577", \
            "0.007193665, 0.008659373, 0.01359125, 0.03095753, 0.08404258, 0.2408172, 0.7037576", \
            "0.01190138, 0.01426923, 0.01975239, 0.03343778, 0.08404367, 0.2408178, 0.7037578", \
            "0.02068779, 0.02435876, 0.03249092, 0.04880188, 0.08934671, 0.2408171, 0.7037576", \
            "0.03655987, 0.04241563, 0.05513071, 0.07954895, 0.1245951, 0.248699, 0.7037577", \
            "0.06571857, 0.07498658, 0.09516601, 0.133275, 0.2006276, 0.321558, 0.7112216", \
            "0.1211137, 0.1354323, 0.1672566, 0.2276967, 0.3323503, 0.5115208, 0.8484349");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01134825, 0.01161637, 0.01207983, 0.01253693, 0.01279425, 0.01289907, 0.01293785", \
            "0.01106285, 0.01123709, 0.01161323, 0.0121673, 0.0126177, 0.01284084, 0.01292824", \
            "0.01092821, 0.01102044, 0.01124846, 0.01170124, 0.0122845, 0.01269001, 0.01287462", \
            "0.01098475, 0.01101148, 0.01110099, 0.01134744, 0.01184, 0.01240408, 0.0127525", \
            "0.01138939, 0.01135147, 0.01130224, 0.01131116, 0.01151906, 0.01200896, 0.01252121", \
            "0.01267993, 0.01253234, 0.01227856, 0.01195781, 0.01171584, 0.01178241, 0.01220838", \
            "0.01629006, 0.01591667, 0.01524133, 0.01432382, 0.01329829, 0.01245876, 0.01219025");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003068481, -0.002836309, -0.002511186, -0.002273811, -0.002169113, -0.002131011, -0.002117636", \
            "-0.003539216, -0.003313615, -0.002881333, -0.002467977, -0.002247732, -0.002161129, -0.002130151", \
            "-0.003938917, -0.003765425, -0.003366003, -0.002809506, -0.002405678, -0.002221132, -0.002151755", \
            "-0.004077932, -0.003999874, -0.003768326, -0.003266207, -0.002690665, -0.002343215, -0.002196755", \
            "-0.003793079, -0.003814779, -0.0037949, -0.003582273, -0.003068678, -0.002557662, -0.002284057", \
            "-0.002533187, -0.002702098, -0.002982706, -0.003238904, -0.003197492, -0.002794015, -0.002413438", \
            "0.001160829, 0.0007643842, -1.721547e-05, -0.001114273, -0.002097894, -0.002515464, -0.002408307");
        }
      }
    }
  }

  cell ("mt_dense__clkbuf_8") {
    area : 16.2656;
    cell_leakage_power : 0.05634578;
    leakage_power () {
      when : "!A";
      value : 0.06135002;
    }
    leakage_power () {
      when : "A";
      value : 0.05134155;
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
      capacitance : 0.009294833;
      rise_capacitance : 0.009294833;
      fall_capacitance : 0.009293833;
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
            "0.05040594, 0.052139, 0.05801493, 0.07722432, 0.1433405, 0.3837509, 1.275602", \
            "0.06157489, 0.06328315, 0.06907307, 0.08808576, 0.1542027, 0.3948682, 1.286823", \
            "0.08191454, 0.08371731, 0.08971021, 0.1088846, 0.17488, 0.4158184, 1.30798", \
            "0.1078618, 0.1100062, 0.1167692, 0.1366569, 0.2027642, 0.4438351, 1.336207", \
            "0.1323659, 0.1352684, 0.1441157, 0.1668588, 0.2332009, 0.4742396, 1.366734", \
            "0.13352, 0.1375285, 0.1497839, 0.1799003, 0.2502004, 0.4901301, 1.382831");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.06830608, 0.06987143, 0.07477607, 0.08787922, 0.1216487, 0.2279424, 0.6172004", \
            "0.07355421, 0.0751119, 0.08000276, 0.0930908, 0.1268667, 0.2331649, 0.6224233", \
            "0.08680757, 0.08835871, 0.09322719, 0.1062693, 0.1400502, 0.246371, 0.6356376", \
            "0.1188, 0.1203408, 0.1251725, 0.1381684, 0.172021, 0.2784381, 0.6677457", \
            "0.1813421, 0.1832475, 0.1890959, 0.2038724, 0.2395071, 0.3463299, 0.735602", \
            "0.2826504, 0.2851763, 0.2929481, 0.3122243, 0.3533113, 0.4628203, 0.8521812", \
            "0.4492167, 0.4525131, 0.4627685, 0.4885214, 0.5411494, 0.657181, 1.046611");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01310508, 0.01480006, 0.02102528, 0.04488118, 0.1363419, 0.4779572, 1.748857", \
            "0.01311449, 0.01480419, 0.02102559, 0.04488764, 0.1363426, 0.4779572, 1.748857", \
            "0.01316127, 0.01486051, 0.02108449, 0.04491852, 0.1363434, 0.4779572, 1.748857", \
            "0.01492189, 0.01650641, 0.02246378, 0.04558546, 0.136369, 0.4779572, 1.748857", \
            "0.01936274, 0.02082866, 0.02621512, 0.04770442, 0.1371614, 0.4780072, 1.748857", \
            "0.0279317, 0.02960018, 0.03500418, 0.05373661, 0.138484, 0.4787931, 1.748857", \
            "0.04176172, 0.04401228, 0.0509033, 0.06953812, 0.1439804, 0.4796391, 1.749598");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01316974, 0.01411443, 0.01722422, 0.02723186, 0.06171712, 0.1954536, 0.7067636", \
            "0.0131615, 0.01410468, 0.01723502, 0.02724105, 0.06171711, 0.195454, 0.7067635", \
            "0.01317248, 0.01411981, 0.01725305, 0.02727364, 0.06172742, 0.1954543, 0.7067634", \
            "0.01334497, 0.01429916, 0.01744079, 0.02744674, 0.0617895, 0.1954574, 0.7067636", \
            "0.01849025, 0.01949087, 0.02261898, 0.03185736, 0.06431543, 0.1957524, 0.7067638", \
            "0.02798235, 0.02925527, 0.03318595, 0.04327415, 0.07293808, 0.1992491, 0.7070656", \
            "0.04284174, 0.04443517, 0.04949918, 0.06237167, 0.09223188, 0.2065788, 0.7093585");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.03931068, 0.03963529, 0.0406778, 0.04315469, 0.04584171, 0.04691617, 0.04720635", \
            "0.03874718, 0.03906828, 0.04008243, 0.04241965, 0.04514921, 0.04634391, 0.04663038", \
            "0.03766861, 0.03793396, 0.03876366, 0.0407084, 0.04348183, 0.04518732, 0.04568251", \
            "0.03643569, 0.03661845, 0.03721638, 0.03874898, 0.04138335, 0.04367918, 0.04458654", \
            "0.03602047, 0.03612677, 0.03650016, 0.03760127, 0.03985302, 0.04248718, 0.04393888", \
            "0.03752992, 0.03756168, 0.03771478, 0.03834482, 0.04004002, 0.04266127, 0.04465978", \
            "0.04364562, 0.04358106, 0.04348176, 0.04358739, 0.04455192, 0.04677142, 0.04915867");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.06870369, 0.06902335, 0.07007346, 0.07256886, 0.07497262, 0.07592662, 0.07619576", \
            "0.06784045, 0.06814937, 0.06916836, 0.07164007, 0.0740756, 0.07504219, 0.07530898", \
            "0.06695318, 0.06724117, 0.06817846, 0.07047912, 0.07296588, 0.07405893, 0.07436845", \
            "0.06607576, 0.06629119, 0.0670355, 0.06900474, 0.07168885, 0.07322737, 0.07373031", \
            "0.0659952, 0.06611569, 0.06657371, 0.06806028, 0.07073535, 0.07285724, 0.0737021", \
            "0.06804954, 0.06802902, 0.06812459, 0.06895663, 0.07122303, 0.07375682, 0.07504216", \
            "0.07498429, 0.07475149, 0.07428797, 0.07420502, 0.07564288, 0.07819688, 0.07993481");
        }
      }
    }
  }

  cell ("mt_dense__conb_1") {
    area : 3.7536;
    cell_leakage_power : -2.34188e-08;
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
