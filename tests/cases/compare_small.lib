/* A small Liberty written for tests/test_compare.py: one cell, one arc, tables chosen so that
   values between grid points are easy to work out by hand. Units ns, pF, pW, V. */
library (compare_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (small_inv) {
    area : 2.5;
    cell_leakage_power : 40;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (slew_by_load) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.10, 0.30", "0.20, 0.60");
        }
        cell_fall (load_by_slew) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.3");
          values ("0.10, 0.20", "0.30, 0.60");
        }
        rise_transition (slew_by_load) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.10, 0.30", "0.20, 0.60");
        }
        fall_transition (slew_by_load) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.10, 0.30", "0.20, 0.60");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.001, 0.002", "0.003, 0.004");
        }
        fall_power (energy) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
    }
  }
}
