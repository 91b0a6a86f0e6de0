# buffer: n1 | A | VDD . n1 | X | n1 | VDD, the supply column widened so A's pad clears the next gate

lay::cell_begin mistack_buf_2 6 $lay::generator_path
lay::implants

lay::strips 2 9
lay::output 2
lay::full_gate 3
lay::gate_pad [lay::col 3] [lay::col 4] 1.87
lay::supply 4
lay::full_gate 6
lay::output 7
lay::full_gate 8
lay::supply 9

# both output gates on one bar under X, padded beside the A pad and wired back to n1
lay::gate_pad [lay::col 6] [lay::col 5] 1.19
lay::poly_bar [lay::col 6] [lay::col 8] 2.55
lay::li_line 1.19 [lay::col 2] [lay::col 5]

# pins reach the li1 grid lines at columns 5 and 7
lay::li_line 1.87 [lay::col 4] [lay::col 5]

lay::pin A locali [expr {[lay::col 5] - 0.085}] 1.785 [expr {[lay::col 5] + 0.085}] 1.955 input signal
lay::pin X locali [expr {[lay::col 7] - 0.085}] 1.445 [expr {[lay::col 7] + 0.085}] 1.615 output signal
lay::supply_ports
lay::cell_end $outdir
