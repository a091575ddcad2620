// Two pins of one instance on n1
module path_split_pins (A, Y);
  input A;
  output Y;
  wire n1;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(n1), .C(1'b1), .Y(Y));
endmodule
