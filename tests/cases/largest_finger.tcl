# one n and one p device at the strips' largest fingers, MISTACK_STEP grid steps past them

set step [expr {[info exists env(MISTACK_STEP)] ? $env(MISTACK_STEP) : 0}]
set grid [lay::rule grid]
set nwidth [expr {[lay::rule n_finger_max] + $step * $grid}]
set pwidth [expr {[lay::rule p_finger_max] + $step * $grid}]
if {[info exists env(MISTACK_ROW)] && $env(MISTACK_ROW) eq "n"} {set pwidth [lay::rule p_finger_max]}
if {[info exists env(MISTACK_ROW)] && $env(MISTACK_ROW) eq "p"} {set nwidth [lay::rule n_finger_max]}

lay::cell_begin mistack_finger 3 $lay::generator_path
lay::implants
lay::strips 2 4 $nwidth $pwidth
lay::output 2 $nwidth $pwidth
lay::full_gate 3 $nwidth $pwidth
lay::supply 4 $nwidth $pwidth
lay::supply_ports
lay::cell_end $outdir
