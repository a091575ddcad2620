// Two output ports
module path_two_outputs (A, Y, Z);
  input A;
  output Y, Z;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(Y), .Y(Z));
endmodule
