module mistack_tielo (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    output LO
);

    assign LO = 1'b0;

endmodule
