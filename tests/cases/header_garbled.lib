library (header_garbled) {
  time_unit : "1ns"
  voltage_map ("VPWR" 1.8;
  input_threshold_pct_rise : {50};
