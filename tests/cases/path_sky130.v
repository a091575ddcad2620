// sky130_fd_sc_hd test path
module path_sky130 (A, EN, SEL, Y);
  input A, EN, SEL;
  output Y;
  wire n1, n2, n3, n4, n5, n6, n7, sel_n, hi, lo;

  // constants
  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__inv_1 c1 (.A(lo), .Y(n6));

  // path
  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(hi), .Y(n2));
  sky130_fd_sc_hd__mux2i_1 u3 (.A0(n2), .A1(EN), .S(sel_n), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(n3), .A2(n6), .B1(lo), .Y(n4));
  sky130_fd_sc_hd__inv_8 u5 (.A(n4), .Y(n7));
  assign Y = n7;

  // side logic and off-path loads
  sky130_fd_sc_hd__inv_1 s1 (.A(SEL), .Y(sel_n));
  sky130_fd_sc_hd__inv_1 load1 (.A(n1), .Y());
  sky130_fd_sc_hd__nand3_1 load2 (.A(n4), .B(EN), .C(lo), .Y(n5));
endmodule
