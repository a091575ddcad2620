// Missing semicolon after the output declaration
module path_garbled (A, Y);
  input A;
  output Y
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));
endmodule
