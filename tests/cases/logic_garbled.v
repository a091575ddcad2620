// A garbled Verilog model for the logic reader's tests.
module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y
    input A;
    not not0 (Y, A;
endmodule
