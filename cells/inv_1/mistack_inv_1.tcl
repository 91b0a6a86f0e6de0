# forced-stack inverter: VDD | A | pm/nm | A | Y, the pull-up a stack of two pfet_01v8_hvt

set nwidth 0.65
set pwidth 1.00

lay::cell_begin mistack_inv_1 4 $lay::generator_path
lay::implants
lay::hvt_cell
lay::hvt_block $pwidth

lay::strips 2 6 $nwidth $pwidth
lay::supply 2 $nwidth $pwidth
lay::stack_gates {3 5} $nwidth $pwidth
lay::output 6 $nwidth $pwidth

# both gates on one bar, padded over the stack's inner node
lay::poly_bar [lay::col 3] [lay::col 5] 1.87
lay::pad [lay::col 4] 1.87
lay::li_line 1.53 [lay::col 6] [lay::col 7]

lay::pin A locali [expr {[lay::col 3] - 0.085}] 1.785 [expr {[lay::col 3] + 0.085}] 1.955 input signal
lay::pin Y locali [expr {[lay::col 7] - 0.085}] 1.445 [expr {[lay::col 7] + 0.085}] 1.615 output signal
lay::supply_ports
lay::cell_end $outdir
