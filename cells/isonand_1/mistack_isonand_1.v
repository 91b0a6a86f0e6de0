module mistack_isonand_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input A,
    input SLEEPB,
    output Y
);

    assign Y = ~(A & SLEEPB);

endmodule
