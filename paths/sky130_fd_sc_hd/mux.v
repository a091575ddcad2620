// mux: the select pin of a non-unate mux with its data inputs tied (A0 = 1, A1 = 0)
module mux (A, Y);
  input A;
  output Y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(Y));
endmodule
