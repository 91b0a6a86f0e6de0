# constant 1 from the high side of a cross-coupled pair

lay::cell_begin mistack_tiehi 3 $lay::generator_path
lay::implants
lay::tie_pair
lay::li_line 1.87 [lay::col 1] [lay::col 2]

lay::pin HI locali [expr {[lay::col 1] - 0.085}] 1.785 [expr {[lay::col 1] + 0.085}] 1.955 output signal
lay::supply_ports
lay::cell_end $outdir
