/* Limit check inverter. The table values are made up. */
library ("sta_inv") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  default_max_transition : 1.5;
  lu_table_template (slew_load_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.001, 0.1, 0.3");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.18;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_load_3x3) {
          values ("0.02, 0.40, 1.10", \
                  "0.10, 0.50, 1.20", \
                  "0.25, 0.70, 1.40");
        }
        rise_transition (slew_load_3x3) {
          values ("0.02, 0.70, 2.10", \
                  "0.30, 1.10, 2.70", \
                  "0.60, 1.30, 2.90");
        }
        cell_fall (slew_load_3x3) {
          values ("0.02, 0.35, 0.95", \
                  "0.09, 0.45, 1.05", \
                  "0.22, 0.60, 1.25");
        }
        fall_transition (slew_load_3x3) {
          values ("0.03, 0.80, 2.40", \
                  "0.20, 0.90, 2.10", \
                  "0.50, 1.20, 2.60");
        }
      }
    }
  }
}
