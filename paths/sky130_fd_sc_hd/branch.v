// branch: u2 drives the on-path u3 and the off-path u5, the same cell, pin and side state
module branch (A, Y);
  input A;
  output Y;
  wire n1, n2, n3, n4, hi, lo, spare;

  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(hi), .C(hi), .Y(n3));
  sky130_fd_sc_hd__nand3_1 u5 (.A(n2), .B(hi), .C(hi), .Y(spare));
  sky130_fd_sc_hd__o211ai_1 u4 (.A1(n3), .A2(lo), .B1(hi), .C1(hi), .Y(n4));
  sky130_fd_sc_hd__inv_1 u6 (.A(n4), .Y(Y));
endmodule
