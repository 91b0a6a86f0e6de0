# constant 0 from the low side of a cross-coupled pair

lay::cell_begin mistack_tielo 3 $lay::generator_path
lay::implants
lay::tie_pair
lay::li_line 1.87 [lay::col 4] [lay::col 5]

lay::pin LO locali [expr {[lay::col 5] - 0.085}] 1.785 [expr {[lay::col 5] + 0.085}] 1.955 output signal
lay::supply_ports
lay::cell_end $outdir
