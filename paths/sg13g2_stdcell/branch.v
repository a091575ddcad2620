// branch: u2 drives the on-path u3 and the off-path u5, the same cell, pin and side state
module branch (A, Y);
  input A;
  output Y;
  wire n1, n2, n3, hi, spare;

  sg13g2_tiehi tie (.L_HI(hi));
  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_xnor2_1 u3 (.A(n2), .B(hi), .Y(n3));
  sg13g2_xnor2_1 u5 (.A(n2), .B(hi), .Y(spare));
  sg13g2_inv_1 u4 (.A(n3), .Y(Y));
endmodule
