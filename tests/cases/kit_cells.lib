/* A small kit-style Liberty written for the kit cell reader's tests; the numbers are made up. */
library (kit_cells) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  lu_table_template (del_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 2.5");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.3");
    index_2 ("0.02, 2.5");
  }
  cell (own_index) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        cell_rise (del_3x2) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.5");
        }
        fall_transition (del_3x2) {
          index_1 ("0.005, 0.1, 1.2");
          index_2 ("0.001, 0.3");
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.5");
        }
      }
    }
  }
  cell (template_index) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_fall (del_3x2) {
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.5");
        }
      }
    }
  }
  cell (load_first_cell) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (load_first) {
          values ("0.01, 0.2", "0.02, 0.3");
        }
      }
    }
  }
  cell (rise_slowest) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        rise_transition (del_3x2) {
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.9");
        }
        fall_transition (del_3x2) {
          index_1 ("0.02, 0.4, 2.5");
          index_2 ("0.001, 0.25");
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.7");
        }
      }
    }
  }
  cell (fall_slowest) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        rise_transition (del_3x2) {
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.7");
        }
        fall_transition (del_3x2) {
          index_1 ("0.02, 0.4, 2.5");
          index_2 ("0.001, 0.25");
          values ("0.01, 0.2", "0.02, 0.3", "0.1, 0.9");
        }
      }
    }
  }
  cell (short_values) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        rise_transition (del_3x2) {
          values ("0.01, 0.2", "0.02, 0.3");
        }
      }
    }
  }
  cell (no_timing) {
    pin (A) { direction : input; capacitance : 0.002; }
  }
}
