// Stand-in warning cells whose WARN rises 1 ns after any data edge and clears as CLK falls.
`timescale 1ns / 1fs

module ge_wwgen_1 (output WIN, input CLK);
    assign WIN = 1'b0;
endmodule

module ge_wdff_1 (output Q, output WARN, input CLK, input D, input WIN);
    reg warn = 1'b0;

    always @(D)
        warn <= #1.0 1'b1;
    always @(negedge CLK)
        warn <= #0.1 1'b0;

    assign Q = 1'b0;
    assign WARN = warn;
endmodule

module ge_wdet_1 (output WARN, input CLK, input DD, input WIN);
    reg warn = 1'b0;

    always @(DD)
        warn <= #1.0 1'b1;
    always @(negedge CLK)
        warn <= #0.1 1'b0;

    assign WARN = warn;
endmodule
