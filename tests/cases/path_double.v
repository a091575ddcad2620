// Two outputs on n1
module path_double (A, EN, Y);
  input A, EN;
  output Y;
  wire n1;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(EN), .Y(n1));
  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(Y));
endmodule
