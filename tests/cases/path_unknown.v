// sg13g2_stdcell cell among sky130_fd_sc_hd cells
module path_unknown (A, Y);
  input A;
  output Y;
  wire n1;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(Y));
endmodule
