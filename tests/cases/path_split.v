// Routes that split at n1 and meet again
module path_split (A, Y);
  input A;
  output Y;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(n3));
  sky130_fd_sc_hd__nand3_1 u4 (.A(n2), .B(n3), .C(1'b1), .Y(Y));
endmodule
