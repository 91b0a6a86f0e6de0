# forced-stack buffer: n1 | A | . | A | VDD | n1 . n1 | X | n1 . n1 | VDD, every pull-up a stack of
# two pfet_01v8_hvt and every pull-down a stack of two nfet_01v8; the stacks' inner nodes have no contact

set nwidth 0.65
set pwidth 1.00

lay::cell_begin mistack_buf_2 8 $lay::generator_path
lay::implants
lay::hvt_cell
lay::hvt_block $pwidth

lay::strips 2 14 $nwidth $pwidth
lay::output 2 $nwidth $pwidth
lay::supply 6 $nwidth $pwidth
lay::output 10 $nwidth $pwidth
lay::supply 14 $nwidth $pwidth
lay::stack_gates {3 5 7 9 11 13} $nwidth $pwidth

# input stage, padded over its inner node
lay::poly_bar [lay::col 3] [lay::col 5] 1.87
lay::pad [lay::col 4] 1.87
lay::li_line 1.87 [lay::col 4] [lay::col 5]

# output stage on one bar, padded over an inner node and wired back to n1
lay::poly_bar [lay::col 7] [lay::col 13] 1.53
lay::pad [lay::col 8] 1.53
lay::li_line 1.53 [lay::col 2] [lay::col 8]
lay::li_line 1.87 [lay::col 10] [lay::col 11]

lay::pin A locali [expr {[lay::col 5] - 0.085}] 1.785 [expr {[lay::col 5] + 0.085}] 1.955 input signal
lay::pin X locali [expr {[lay::col 11] - 0.085}] 1.785 [expr {[lay::col 11] + 0.085}] 1.955 output signal
lay::supply_ports
lay::cell_end $outdir
