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
      capacitance : 0.004880561;
      rise_capacitance : 0.004880561;
      fall_capacitance : 0.004880039;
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
          values ("0.01905404, 0.02322911, 0.0348634, 0.06723941, 0.1603459, 0.4337189, 1.240283", \
            "0.02466554, 0.02861886, 0.04003, 0.07256419, 0.1660635, 0.4396857, 1.246354", \
            "0.03728548, 0.04219164, 0.05347623, 0.08569662, 0.1794317, 0.4534331, 1.260309", \
            "0.05755236, 0.06535724, 0.08279966, 0.1175999, 0.2109882, 0.4852741, 1.292484", \
            "0.09064004, 0.1032125, 0.1313319, 0.1853411, 0.285413, 0.5593067, 1.366786", \
            "0.1476602, 0.1668798, 0.2111245, 0.2978528, 0.448535, 0.731743, 1.538653", \
            "0.2552018, 0.2829259, 0.3485466, 0.4834036, 0.7247759, 1.124531, 1.936908");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.0111843, 0.0129798, 0.01794885, 0.03188736, 0.07237813, 0.1916073, 0.5435459", \
            "0.0150889, 0.01741246, 0.02265146, 0.0367134, 0.07730172, 0.1965742, 0.5485287", \
            "0.01975114, 0.02343286, 0.0317373, 0.04801067, 0.08866856, 0.2079996, 0.5599793", \
            "0.02400463, 0.02985354, 0.04303981, 0.06874445, 0.1151357, 0.2344052, 0.5863838", \
            "0.02355986, 0.03290727, 0.05394306, 0.09479489, 0.1667632, 0.2957073, 0.6473875", \
            "0.006868817, 0.02168294, 0.05512761, 0.1202308, 0.2343466, 0.4261809, 0.7887575", \
            "-0.05425738, -0.03135967, 0.02090671, 0.1238638, 0.3054694, 0.6085407, 1.110291");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01290377, 0.01802356, 0.03314875, 0.07780638, 0.2096413, 0.5989152, 1.748375", \
            "0.01292716, 0.01802702, 0.03315319, 0.07780404, 0.2096417, 0.5989152, 1.748375", \
            "0.01864819, 0.02197291, 0.0343422, 0.07780457, 0.209641, 0.5989151, 1.748375", \
            "0.03039945, 0.03551811, 0.04725214, 0.08179663, 0.2096415, 0.5989151, 1.748375", \
            "0.05069852, 0.05877827, 0.07650978, 0.1119223, 0.2166876, 0.5989152, 1.748375", \
            "0.08360002, 0.09687091, 0.1262168, 0.1807664, 0.2798089, 0.6068181, 1.748375", \
            "0.1404897, 0.160007, 0.2061868, 0.2966354, 0.4479721, 0.7287991, 1.751808");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.005183878, 0.007219805, 0.01329982, 0.03125994, 0.08434699, 0.2411213, 0.7040612", \
            "0.007432361, 0.008830569, 0.01382538, 0.03126065, 0.08434684, 0.2411213, 0.7040612", \
            "0.01224246, 0.01455824, 0.01996277, 0.03365501, 0.08434506, 0.2411207, 0.704061", \
            "0.02124379, 0.02480522, 0.03278968, 0.04897899, 0.08957967, 0.2411213, 0.7040612", \
            "0.03746769, 0.04313741, 0.05561158, 0.07982982, 0.1247526, 0.2489489, 0.7040612", \
            "0.0671698, 0.07615672, 0.0959564, 0.1337348, 0.2008735, 0.3217046, 0.7114942", \
            "0.1233619, 0.1372855, 0.1685424, 0.2284576, 0.3327606, 0.5117339, 0.8486101");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01211977, 0.01238997, 0.01286062, 0.01333051, 0.01359754, 0.01370761, 0.01374815", \
            "0.01181008, 0.01198766, 0.01237345, 0.01294501, 0.01341252, 0.01364377, 0.01373654", \
            "0.01165867, 0.0117533, 0.01198874, 0.0124578, 0.0130641, 0.01348745, 0.01368102", \
            "0.01170246, 0.01173176, 0.01182702, 0.01208504, 0.01259904, 0.01318889, 0.01355347", \
            "0.01209542, 0.01206139, 0.0120182, 0.0120356, 0.01225862, 0.01277212, 0.01330955", \
            "0.01336543, 0.01322666, 0.01298358, 0.01267256, 0.01244173, 0.0125258, 0.01297694", \
            "0.0169362, 0.01658098, 0.01592852, 0.01502793, 0.01401411, 0.01318773, 0.01293899");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003229803, -0.003000919, -0.002677463, -0.002437177, -0.002329887, -0.002290502, -0.002276761", \
            "-0.003717038, -0.003489855, -0.003055321, -0.002636596, -0.002410884, -0.002321594, -0.002289691", \
            "-0.004136139, -0.003960771, -0.00355523, -0.002988251, -0.002573879, -0.002383541, -0.002312027", \
            "-0.004296587, -0.004215152, -0.003974519, -0.003460531, -0.002868029, -0.002509848, -0.002358587", \
            "-0.004030611, -0.00404752, -0.004019761, -0.003794167, -0.003261505, -0.002732768, -0.002449396", \
            "-0.002797948, -0.002957142, -0.003223837, -0.003466213, -0.003408281, -0.002983102, -0.002585725", \
            "0.0008581289, 0.0004770119, -0.0002820603, -0.001357555, -0.002324215, -0.002722466, -0.002593016");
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
      capacitance : 0.009728;
      rise_capacitance : 0.009728;
      fall_capacitance : 0.009726889;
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
          values ("0.04769212, 0.04940593, 0.05526512, 0.07455721, 0.1407269, 0.3811233, 1.272984", \
            "0.05244018, 0.05415204, 0.05999946, 0.07923097, 0.1454168, 0.3858724, 1.277737", \
            "0.06360628, 0.06529493, 0.07106008, 0.09009529, 0.1562721, 0.3969847, 1.288954", \
            "0.08438449, 0.08615227, 0.09209031, 0.1112565, 0.1772994, 0.4182949, 1.310482", \
            "0.1112093, 0.1132831, 0.1199237, 0.1397631, 0.2059265, 0.4470437, 1.33945", \
            "0.1372078, 0.1399971, 0.1486172, 0.1711858, 0.2375516, 0.4786418, 1.371163", \
            "0.1406461, 0.1445018, 0.1564248, 0.1862104, 0.2564639, 0.4963734, 1.389103");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07107737, 0.07261006, 0.07746969, 0.09061801, 0.124604, 0.2310524, 0.620328", \
            "0.07627914, 0.077808, 0.08265456, 0.09578665, 0.1297785, 0.2362315, 0.6255075", \
            "0.0894764, 0.09099881, 0.09582428, 0.1089098, 0.1429042, 0.2493792, 0.6386632", \
            "0.1214478, 0.1229568, 0.1277447, 0.1407805, 0.1748397, 0.2814105, 0.670736", \
            "0.1849064, 0.1867459, 0.1924676, 0.2071716, 0.2429318, 0.3498775, 0.7391731", \
            "0.287874, 0.2903089, 0.2978913, 0.3170099, 0.3582251, 0.4679501, 0.8573031", \
            "0.4568602, 0.4600379, 0.4700389, 0.4955556, 0.5483359, 0.6647578, 1.054208");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01408197, 0.01575263, 0.02199031, 0.0458385, 0.1372694, 0.4788787, 1.749777", \
            "0.01408203, 0.01574698, 0.02199362, 0.04584282, 0.1372693, 0.4788786, 1.749777", \
            "0.01412969, 0.0158014, 0.02204607, 0.04586902, 0.137269, 0.4788786, 1.749777", \
            "0.0158169, 0.01740874, 0.02340716, 0.04651586, 0.1372939, 0.4788788, 1.749777", \
            "0.02029405, 0.02175295, 0.0271409, 0.0486838, 0.1381167, 0.4789166, 1.749777", \
            "0.02915087, 0.03076358, 0.03606341, 0.05479937, 0.1395118, 0.479752, 1.749777", \
            "0.04356447, 0.04571337, 0.05239948, 0.0708625, 0.1451779, 0.4806433, 1.750556");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01404808, 0.01497541, 0.01806982, 0.02807418, 0.06254697, 0.196094, 0.7073257", \
            "0.01405615, 0.01498139, 0.01807872, 0.02807929, 0.06254624, 0.1960934, 0.7073258", \
            "0.01406366, 0.01499182, 0.01809514, 0.02811089, 0.06255714, 0.1960936, 0.7073259", \
            "0.0142051, 0.01514264, 0.01826205, 0.02827315, 0.06261856, 0.1960974, 0.7073259", \
            "0.01937426, 0.02033728, 0.02340124, 0.03262375, 0.06507176, 0.1963843, 0.707326", \
            "0.02926831, 0.03048759, 0.03429427, 0.04429701, 0.07395941, 0.2000167, 0.7076103", \
            "0.04482615, 0.04634868, 0.05123975, 0.06393622, 0.09379294, 0.2077421, 0.7100135");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.04165858, 0.04197741, 0.04300894, 0.04549739, 0.04828422, 0.04942715, 0.04972819", \
            "0.04108358, 0.04139872, 0.04240354, 0.04475943, 0.04758561, 0.0488469, 0.04915143", \
            "0.03997545, 0.04023928, 0.04106586, 0.04303059, 0.04588131, 0.04766003, 0.04817523", \
            "0.03865538, 0.03883742, 0.03943452, 0.04098699, 0.04368827, 0.04607675, 0.04702031", \
            "0.0381495, 0.03825746, 0.03863606, 0.03975443, 0.04206152, 0.04478959, 0.04630016", \
            "0.03957101, 0.03960699, 0.03976927, 0.04041688, 0.04215476, 0.0448624, 0.04694717", \
            "0.04558083, 0.04552538, 0.04544128, 0.04556586, 0.04656173, 0.0488531, 0.0513388");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07190055, 0.07220201, 0.0732642, 0.0757583, 0.07822806, 0.07922218, 0.07950526", \
            "0.07098247, 0.07127726, 0.07231661, 0.07478485, 0.07728705, 0.07829412, 0.07857552", \
            "0.07003567, 0.07031447, 0.07127394, 0.07357707, 0.07612374, 0.07725414, 0.0775776", \
            "0.06909541, 0.06932164, 0.07007097, 0.07205025, 0.07478249, 0.07636913, 0.07688751", \
            "0.06894223, 0.06906967, 0.06953222, 0.07103634, 0.07375669, 0.07594024, 0.07681451", \
            "0.07092319, 0.07090877, 0.07102043, 0.07187159, 0.07417415, 0.07677803, 0.0781087", \
            "0.07778637, 0.07756953, 0.07712991, 0.07705695, 0.07852129, 0.08113964, 0.08293696");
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
