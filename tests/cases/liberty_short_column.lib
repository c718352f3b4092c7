/*
 * Liberty case for tests/test_report_timing.py, liberty_small.lib with one change:
 * case_inv's cell_rise values hold 1 row for 2 slews. Written by hand.
 */
library ("case_lib__tt_025C_1v80") {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_2x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("energy_2x3") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell ("case_inv") {
    area : 3.75;
    cell_leakage_power : 0.5;
    leakage_power () {
      when : "!A";
      value : 0.25;
    }
    leakage_power () {
      when : "A";
      value : 0.75;
    }
    pin ("A") {
      direction : "input";
      rise_capacitance : 0.004;
      fall_capacitance : 0.003;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x3") {
          index_1 ("0.1, 0.3");
          index_2 ("1, 2, 4");
          values ("1, 2, 4");
        }
        cell_fall ("delay_2x3") {
          index_1 ("0.1, 0.3");
          index_2 ("1, 2, 4");
          values ("-1, 0.5, 2e-1", "3.5, 7, 1.25E+1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_2x3") {
          index_1 ("0.1, 0.3");
          index_2 ("1, 2, 4");
          values ("2, 2, 2", "4, 4, 4");
        }
        fall_power ("energy_2x3") {
          index_1 ("0.1, 0.3");
          index_2 ("1, 2, 4");
          values ("-1, -1, -1", "-1, -1, -1");
        }
      }
    }
  }
}
