// Side pin tied to z
module path_z (A, Y);
  input A;
  output Y;

  sky130_fd_sc_hd__nand3_1 u1 (.A(A), .B(1'b1), .C(1'bz), .Y(Y));
endmodule
