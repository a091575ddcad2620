// nand3_1 with a side input tied low
module path_blocked (A, Y);
  input A;
  output Y;
  wire n1, lo;

  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(lo));
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(lo), .Y(Y));
endmodule
