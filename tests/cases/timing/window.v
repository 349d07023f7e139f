// A kit flop launches DD into a detector whose window comes from its own generator.
module window_probe (clk, d, warn);
    input clk, d;
    output warn;
    wire dd, win;

    sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(dd));
    ge_wwgen_1 generator (.CLK(clk), .WIN(win));
    ge_wdet_1 detector (.CLK(clk), .DD(dd), .WIN(win), .WARN(warn));
endmodule
