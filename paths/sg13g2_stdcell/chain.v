// chain: inverting gates of mixed logical effort into the largest inverter of the library
module chain (A, Y);
  input A;
  output Y;
  wire n1, n2, n3;

  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_nor3_1 u2 (.A(n1), .B(1'b0), .C(1'b0), .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(n3));
  sg13g2_inv_1 u4 (.A(n3), .Y(Y));
endmodule
