// Two bits of a bus on one cell pin
module path_bus (A, Y);
  input A;
  output Y;
  wire [1:0] n;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n[0]));
  sky130_fd_sc_hd__inv_1 u2 (.A(A), .Y(n[1]));
  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(Y));
endmodule
