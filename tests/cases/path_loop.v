// Side input from a combinational loop
module path_loop (A, EN, Y);
  input A, EN;
  output Y;
  wire m1, m2;

  sky130_fd_sc_hd__nand3_1 l1 (.A(EN), .B(m2), .C(1'b1), .Y(m1));
  sky130_fd_sc_hd__inv_1 l2 (.A(m1), .Y(m2));
  sky130_fd_sc_hd__nand3_1 u1 (.A(A), .B(m1), .C(1'b1), .Y(Y));
endmodule
