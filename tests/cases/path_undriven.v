// Side pin on a net nothing drives
module path_undriven (A, Y);
  input A;
  output Y;
  wire nd;

  sky130_fd_sc_hd__nand3_1 u1 (.A(A), .B(nd), .C(1'b1), .Y(Y));
endmodule
