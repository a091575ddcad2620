// A model with no input, for the logic reader's tests.
module sky130_fd_sc_hd__inv_1 (Y);
    output Y;
    assign Y = 1'b0;
endmodule
