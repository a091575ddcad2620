// sg13g2_stdcell test path
module path_sg13g2 (A, B, C, Y);
  input A, B, C;
  output Y;
  wire n1, n2, n3, n4, c_n, hi, lo;

  // constants
  sg13g2_tiehi th (.L_HI(hi));
  sg13g2_tielo tl (.L_LO(lo));

  // path
  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_nor3_1 u2 (.A(n1), .B(1'b0), .C(lo), .Y(n2));
  sg13g2_xnor2_1 u3 (.A(n2), .B(hi), .Y(n3));
  sg13g2_a21oi_1 u4 (.A1(n3), .A2(B), .B1(c_n), .Y(n4));
  sg13g2_buf_8 u5 (.A(n4), .X(Y));

  // side logic and off-path loads
  sg13g2_inv_1 s1 (.A(C), .Y(c_n));
  sg13g2_inv_1 load1 (.A(n2), .Y());
  sg13g2_mux2_1 load2 (.A0(n2), .A1(B), .S(hi), .X());
endmodule
