// Side pin tied to x
module path_x (A, Y);
  input A;
  output Y;

  sky130_fd_sc_hd__nand3_1 u1 (.A(A), .B(1'bx), .C(1'b1), .Y(Y));
endmodule
