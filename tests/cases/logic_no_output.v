// A model with no output, for the logic reader's tests.
module sky130_fd_sc_hd__inv_1 (A);
    input A;
endmodule
