// Side pin left open
module path_unconnected (A, Y);
  input A;
  output Y;

  sky130_fd_sc_hd__nand3_1 u1 (.A(A), .B(1'b1), .C(), .Y(Y));
endmodule
