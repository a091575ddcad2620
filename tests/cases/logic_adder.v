// A model whose logic is an adder: Yosys keeps $add cells, which logic.py does not evaluate.
module sky130_fd_sc_hd__a21oi_2 (Y, A1, A2, B1);
    output Y;
    input A1, A2, B1;
    assign Y = A1 + A2 + B1;
endmodule
