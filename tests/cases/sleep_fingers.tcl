# two-finger devices at the strips' largest fingers: an n device of sleep length and a p
# device of logic length, each with its fingers joined by a poly bar and a pad in the band

lay::cell_begin mistack_fingers 8 $lay::generator_path
lay::implants

set nwidth [lay::rule n_finger_max]
set pwidth [lay::rule p_finger_max]
set length [lay::rule sleep_nfet_length]

lassign [lay::fingers n 0.46 2 $nwidth $length 0.2] contacts gates
set y 2.0
lay::gate_pad [lindex $gates 0] [lindex $gates end] $y
foreach x [list [lindex $contacts 0] [lindex $contacts end]] {
    lay::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 1.0
}

lassign [lay::fingers p 2.48 2 $pwidth "" 0.2] contacts gates
set y 1.90
lay::gate_pad [lindex $gates 0] [lindex $gates end] $y
foreach x [list [lindex $contacts 0] [lindex $contacts end]] {
    lay::rect locali [expr {$x - 0.085}] 3.0 [expr {$x + 0.085}] [lay::height]
}

lay::supply_ports
lay::cell_end $outdir
