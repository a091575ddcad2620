// xnor_tied: a non-unate cell with its other input tied, so that Y follows B through net1
module xnor_tied (A, Y);
  input A;
  output Y;
  wire n1, n2;

  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_xnor2_1 u2 (.A(1'b1), .B(n1), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(Y));
endmodule
