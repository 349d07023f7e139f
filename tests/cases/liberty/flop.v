// A warning flip-flop with its data from a port and its Q into an inverter.
module flop_probe (clk, d, win, q, warn, y);
    input clk, d, win;
    output q, warn, y;

    ge_probe_wdff_1 flop (.CLK(clk), .D(d), .WIN(win), .Q(q), .WARN(warn));
    ge_probe_inv_1 invert (.A(q), .Y(y));
endmodule
