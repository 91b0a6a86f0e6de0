# a forced-stack inverter at the largest fingers of a forced-stack cell, MISTACK_STEP grid steps past
# the p one

set step [expr {[info exists env(MISTACK_STEP)] ? $env(MISTACK_STEP) : 0}]
set nwidth [lay::rule n_finger_max]
set pwidth [expr {[lay::rule hvt_p_finger_max] + $step * [lay::rule grid]}]

lay::cell_begin mistack_stack_finger 4 $lay::generator_path
lay::implants
lay::hvt_cell
lay::hvt_block $pwidth
lay::strips 2 6 $nwidth $pwidth
lay::supply 2 $nwidth $pwidth
lay::stack_gates {3 5} $nwidth $pwidth
lay::output 6 $nwidth $pwidth
lay::supply_ports
lay::cell_end $outdir
