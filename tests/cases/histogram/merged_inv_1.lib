library (dolem_sky130_fd_sc_hd_plain__tt_025C_1v80) {
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
  }
}
