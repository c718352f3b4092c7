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
      capacitance : 0.004879772;
      rise_capacitance : 0.004878911;
      fall_capacitance : 0.004879772;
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
            "0.02466554, 0.02861886, 0.04000924, 0.07252047, 0.1660131, 0.4396311, 1.246298", \
            "0.03728548, 0.04219164, 0.05347264, 0.08557243, 0.1792835, 0.4532728, 1.260141", \
            "0.05755236, 0.06535724, 0.08279681, 0.1175662, 0.2109187, 0.4851886, 1.292392", \
            "0.09064004, 0.1032125, 0.1313297, 0.1853235, 0.285399, 0.5592752, 1.366748", \
            "0.1476602, 0.1668798, 0.2111235, 0.297845, 0.4485252, 0.7317352, 1.538638", \
            "0.2552018, 0.2829259, 0.3485464, 0.4833986, 0.7247689, 1.124527, 1.936902");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.0111843, 0.0129798, 0.01794885, 0.03188736, 0.07237813, 0.1916073, 0.5435459", \
            "0.0150889, 0.01741246, 0.02264197, 0.03668125, 0.07726163, 0.1965313, 0.5484848", \
            "0.01975114, 0.02343286, 0.03172869, 0.04793045, 0.08856121, 0.2078757, 0.5598487", \
            "0.02400463, 0.02985354, 0.04303381, 0.06867409, 0.115088, 0.23434, 0.586313", \
            "0.02355986, 0.03290727, 0.0539418, 0.09475596, 0.1667337, 0.2956863, 0.6473584", \
            "0.006868817, 0.02168294, 0.05512643, 0.1202072, 0.2343271, 0.4261672, 0.7887468", \
            "-0.05425738, -0.03135967, 0.02090598, 0.1238526, 0.3054567, 0.6085326, 1.110285");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01290377, 0.01802356, 0.03314875, 0.07780638, 0.2096413, 0.5989152, 1.748375", \
            "0.01292716, 0.01802702, 0.03316843, 0.07781691, 0.2096465, 0.5989163, 1.748376", \
            "0.01864819, 0.02197291, 0.03435847, 0.07787801, 0.2096713, 0.5989244, 1.74838", \
            "0.03039945, 0.03551811, 0.04728103, 0.08193812, 0.2096701, 0.598931, 1.748381", \
            "0.05069852, 0.05877827, 0.07652393, 0.1120767, 0.2167479, 0.598929, 1.748381", \
            "0.08360002, 0.09687091, 0.1262224, 0.1808679, 0.2798997, 0.6068432, 1.748381", \
            "0.1404897, 0.160007, 0.20619, 0.2966804, 0.4480202, 0.7288294, 1.751817");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.005183878, 0.007219805, 0.01329982, 0.03125994, 0.08434699, 0.2411213, 0.7040612", \
            "0.007432361, 0.008830569, 0.01389112, 0.03130275, 0.08436092, 0.241126, 0.7040633", \
            "0.01224246, 0.01455824, 0.02001357, 0.03398713, 0.08444955, 0.2411629, 0.7040737", \
            "0.02124379, 0.02480522, 0.03281408, 0.04930957, 0.08973327, 0.2411699, 0.7040795", \
            "0.03746769, 0.04313741, 0.05562365, 0.07999469, 0.1249117, 0.2490272, 0.7040745", \
            "0.0671698, 0.07615672, 0.09596346, 0.1338146, 0.2009486, 0.3217784, 0.7115171", \
            "0.1233619, 0.1372855, 0.1685461, 0.228501, 0.3328033, 0.5117707, 0.8486377");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("0.01211977, 0.01238998, 0.01286063, 0.01333052, 0.01359755, 0.01370766, 0.01374827", \
            "0.01181009, 0.01198767, 0.01236034, 0.01292006, 0.01338624, 0.01361737, 0.01370877", \
            "0.01165868, 0.0117533, 0.01198318, 0.01238108, 0.01298705, 0.01340703, 0.01359942", \
            "0.01170246, 0.01173177, 0.01182601, 0.012053, 0.01255709, 0.01314508, 0.01350851", \
            "0.01209543, 0.0120614, 0.01201849, 0.01203183, 0.01224289, 0.01275563, 0.01329013", \
            "0.01336544, 0.01322668, 0.01298379, 0.01267343, 0.01243818, 0.01251766, 0.0129712", \
            "0.01693622, 0.016581, 0.01592856, 0.01502855, 0.01401502, 0.01318712, 0.01293688");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001476411, 0.004359582, 0.01287307, 0.0380119, 0.1122424, 0.331432");
          values ("-0.003229799, -0.003000915, -0.002677457, -0.002437169, -0.00232987, -0.002290458, -0.002276637", \
            "-0.003717034, -0.00348985, -0.003058762, -0.002636096, -0.00240925, -0.002319389, -0.002286667", \
            "-0.004136135, -0.003960767, -0.003553206, -0.002995392, -0.002573737, -0.002380856, -0.002308762", \
            "-0.004296582, -0.004215147, -0.003973402, -0.003458065, -0.002865543, -0.002508035, -0.002357335", \
            "-0.004030604, -0.004047513, -0.00401944, -0.003793342, -0.003261036, -0.00273181, -0.002449129", \
            "-0.002797937, -0.002957131, -0.003223757, -0.00346519, -0.003407178, -0.002982446, -0.002585225", \
            "0.0008581488, 0.0004770322, -0.0002820047, -0.00135705, -0.002323661, -0.002722069, -0.002592544");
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
      capacitance : 0.009728944;
      rise_capacitance : 0.009728944;
      fall_capacitance : 0.009726833;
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
            "0.05244018, 0.05415204, 0.05999946, 0.07921606, 0.1453897, 0.3858436, 1.277708", \
            "0.06360628, 0.06529493, 0.07106008, 0.09013181, 0.1563417, 0.397015, 1.288974", \
            "0.08438449, 0.08615227, 0.09209031, 0.1112904, 0.1773848, 0.4183476, 1.310527", \
            "0.1112093, 0.1132831, 0.1199237, 0.1397905, 0.2060091, 0.447095, 1.339493", \
            "0.1372078, 0.1399971, 0.1486172, 0.1712012, 0.2376291, 0.4786858, 1.371197", \
            "0.1406461, 0.1445018, 0.1564248, 0.1862102, 0.2565285, 0.4964082, 1.389129");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07107737, 0.07261006, 0.07746969, 0.09061801, 0.124604, 0.2310524, 0.620328", \
            "0.07627914, 0.077808, 0.08265456, 0.09574717, 0.12974, 0.2361881, 0.6254627", \
            "0.0894764, 0.09099881, 0.09582428, 0.1088918, 0.1428154, 0.2492581, 0.6385348", \
            "0.1214478, 0.1229568, 0.1277447, 0.1407875, 0.1749069, 0.2814377, 0.6707541", \
            "0.1849064, 0.1867459, 0.1924676, 0.2071721, 0.2429856, 0.3499154, 0.7391982", \
            "0.287874, 0.2903089, 0.2978913, 0.3170054, 0.3582424, 0.4679912, 0.8573306", \
            "0.4568602, 0.4600379, 0.4700389, 0.4955479, 0.5483168, 0.6647905, 1.054228");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01408197, 0.01575263, 0.02199031, 0.0458385, 0.1372694, 0.4788787, 1.749777", \
            "0.01408203, 0.01574698, 0.02199362, 0.04585289, 0.137276, 0.4788801, 1.749778", \
            "0.01412969, 0.0158014, 0.02204607, 0.04588845, 0.1373073, 0.4788903, 1.749781", \
            "0.0158169, 0.01740874, 0.02340716, 0.0465393, 0.137327, 0.4788967, 1.749782", \
            "0.02029405, 0.02175295, 0.0271409, 0.04874768, 0.1381574, 0.4789322, 1.749782", \
            "0.02915087, 0.03076358, 0.03606341, 0.05488631, 0.1395868, 0.4797684, 1.749782", \
            "0.04356447, 0.04571337, 0.05239948, 0.07092675, 0.1453613, 0.4806557, 1.750561");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.01404808, 0.01497541, 0.01806982, 0.02807418, 0.06254697, 0.196094, 0.7073257", \
            "0.01405615, 0.01498139, 0.01807872, 0.02814763, 0.06257519, 0.1960985, 0.7073279", \
            "0.01406366, 0.01499182, 0.01809514, 0.02820862, 0.06271667, 0.19613, 0.7073356", \
            "0.0142051, 0.01514264, 0.01826205, 0.02836483, 0.06286296, 0.196137, 0.7073425", \
            "0.01937426, 0.02033728, 0.02340124, 0.03272232, 0.06541482, 0.1964392, 0.707342", \
            "0.02926831, 0.03048759, 0.03429427, 0.04435209, 0.07429544, 0.2000944, 0.7076216", \
            "0.04482615, 0.04634868, 0.05123975, 0.0639703, 0.09404386, 0.2078532, 0.7100248");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.0416586, 0.04197743, 0.04300897, 0.04549743, 0.0482843, 0.04942737, 0.04972893", \
            "0.0410836, 0.04139874, 0.04240356, 0.04474139, 0.0475619, 0.04882402, 0.04914329", \
            "0.03997548, 0.0402393, 0.04106589, 0.04307333, 0.0460098, 0.04775315, 0.0482541", \
            "0.03865541, 0.03883745, 0.03943455, 0.04099332, 0.04366364, 0.04603792, 0.04697422", \
            "0.03814954, 0.0382575, 0.0386361, 0.03975534, 0.04206628, 0.04479046, 0.0462939", \
            "0.03957107, 0.03960705, 0.03976934, 0.04042142, 0.04216878, 0.04486898, 0.04694793", \
            "0.04558095, 0.0455255, 0.0454414, 0.04556893, 0.04657279, 0.04885913, 0.05134055");
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.001860162, 0.006920404, 0.02574615, 0.095784, 0.3563475, 1.325728");
          values ("0.07190057, 0.07220203, 0.07326422, 0.07575833, 0.07822813, 0.0792224, 0.07950601", \
            "0.07098249, 0.07127729, 0.07231664, 0.07473828, 0.07725016, 0.07825526, 0.07853651", \
            "0.0700357, 0.0703145, 0.07127397, 0.07354059, 0.07603621, 0.07714533, 0.07746591", \
            "0.06909544, 0.06932167, 0.07007101, 0.07203671, 0.07475057, 0.07630672, 0.07681913", \
            "0.06894227, 0.06906971, 0.06953227, 0.07105251, 0.07375176, 0.07595121, 0.07682382", \
            "0.07092326, 0.07090884, 0.07102049, 0.07186727, 0.07418919, 0.07677736, 0.07810845", \
            "0.07778649, 0.07756965, 0.07713003, 0.07706256, 0.07853661, 0.08114132, 0.08293869");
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
