// Output driven from a tie cell only
module path_no_route (A, Y);
  input A;
  output Y;
  wire lo;

  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(lo));
  sky130_fd_sc_hd__inv_1 u1 (.A(lo), .Y(Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(A), .Y());
endmodule
