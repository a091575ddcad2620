// Side pin left out of the instance
module path_omitted (A, Y);
  input A;
  output Y;

  sg13g2_a21oi_1 u1 (.A1(A), .A2(1'b1), .Y(Y));
endmodule
