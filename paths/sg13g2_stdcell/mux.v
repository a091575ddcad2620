// mux: the select pin of a non-unate mux with its data inputs tied (A0 = 0, A1 = 1)
module mux (A, Y);
  input A;
  output Y;
  wire n1, n2;

  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_mux2_1 u2 (.A0(1'b0), .A1(1'b1), .S(n1), .X(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(Y));
endmodule
