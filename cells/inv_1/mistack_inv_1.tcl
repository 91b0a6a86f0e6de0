# inverter: VDD | A | Y

lay::cell_begin mistack_inv_1 3 $lay::generator_path
lay::implants

lay::strips 2 4
lay::supply 2
lay::full_gate 3
lay::gate_pad [lay::col 3] [expr {[lay::col 3] - 0.115}] 1.87 v
lay::output 4

# pins reach the li1 grid lines at columns 1 and 5
lay::li_line 1.87 [lay::col 1] [expr {[lay::col 3] - 0.115}]
lay::li_line 1.53 [lay::col 4] [lay::col 5]

lay::pin A locali [expr {[lay::col 1] - 0.085}] 1.785 [expr {[lay::col 1] + 0.085}] 1.955 input signal
lay::pin Y locali [expr {[lay::col 5] - 0.085}] 1.445 [expr {[lay::col 5] + 0.085}] 1.615 output signal
lay::supply_ports
lay::cell_end $outdir
