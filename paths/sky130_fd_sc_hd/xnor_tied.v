// xnor_tied: a non-unate cell with its other input tied, so that Y follows B through the inner NAND
module xnor_tied (A, Y);
  input A;
  output Y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(1'b1), .B(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(Y));
endmodule
