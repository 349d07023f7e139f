// Two made-up cells in a chain, for timing the probe library.
module probe (a, iso, y);
    input a, iso;
    output y;
    wire clamped;

    ge_probe_iso_1 clamp (.A(a), .ISO(iso), .X(clamped));
    ge_probe_inv_1 invert (.A(clamped), .Y(y));
endmodule
