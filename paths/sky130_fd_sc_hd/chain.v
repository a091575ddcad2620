// chain: inverting gates of mixed logical effort into the largest inverter
module chain (A, Y);
  input A;
  output Y;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(n3));
  sky130_fd_sc_hd__inv_8 u4 (.A(n3), .Y(Y));
endmodule
