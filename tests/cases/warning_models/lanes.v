// Lanes of one data edge each, a warning cell behind its own window generator on a shared CLK.
`timescale 1ns / 1fs

// A lane warns when WARN has been 1 without a break from FLAG before CLK's fall until the fall
module warning_judge #(parameter integer LANE = 0, parameter real FLAG = 0.154) (input CLK, input WARN);
    realtime set_at = 0.0;

    always @(WARN)
        if (WARN === 1'b1) set_at = $realtime;

    always @(negedge CLK)
        $display("LANE %0d WARNED %0d", LANE, WARN === 1'b1 && $realtime - set_at >= FLAG);
endmodule

module flop_lane #(parameter integer LANE = 0, parameter real EDGE_AT = 2.0, parameter real ARRIVAL = 0.0,
                   parameter integer RISING = 1, parameter real FLAG = 0.154) (input CLK);
    reg d = !RISING;
    wire win, q, warn;

    ge_wwgen_1 generator (.WIN(win), .CLK(CLK));
    ge_wdff_1 dut (.Q(q), .WARN(warn), .CLK(CLK), .D(d), .WIN(win));
    warning_judge #(.LANE(LANE), .FLAG(FLAG)) judge (.CLK(CLK), .WARN(warn));

    initial #(EDGE_AT + ARRIVAL) d = RISING;
endmodule

module detector_lane #(parameter integer LANE = 0, parameter real EDGE_AT = 2.0, parameter real ARRIVAL = 0.0,
                       parameter integer RISING = 1, parameter real FLAG = 0.154) (input CLK);
    reg dd = !RISING;
    wire win, warn;

    ge_wwgen_1 generator (.WIN(win), .CLK(CLK));
    ge_wdet_1 dut (.WARN(warn), .CLK(CLK), .DD(dd), .WIN(win));
    warning_judge #(.LANE(LANE), .FLAG(FLAG)) judge (.CLK(CLK), .WARN(warn));

    initial #(EDGE_AT + ARRIVAL) dd = RISING;
endmodule
