// a register of two kit flops in the generated format, for tests/blocksleep.test
module kit_mini (CLK, SIN, SOUT);
    input CLK, SIN;
    output SOUT;

    wire clock_root, serial_0, serial_1, serial_2;

    sky130_fd_sc_hd__clkbuf_4 clock_root_buffer (.A(CLK), .X(clock_root));
    mistack_dff_1 input_register (.CLK(clock_root), .D(SIN), .Q(serial_0));
    sky130_fd_sc_hd__dfxtp_1 stage_0 (.CLK(clock_root), .D(serial_0), .Q(serial_1));
    sky130_fd_sc_hd__dfxtp_1 stage_1 (.CLK(clock_root), .D(serial_1), .Q(serial_2));
    sky130_fd_sc_hd__buf_2 output_buffer (.A(serial_2), .X(SOUT));
    mistack_tap_1 tap_0 ();
endmodule
