# sleep-tree buffer: VDD | A | n1 | A | VDD | n1 X n1 | VDD | n1 X n1 | VDD
# each stage's gates share one poly bar; n1 reaches the output bar through met1 over X

lay::cell_begin mistack_buf_4 8 $lay::generator_path
lay::implants

lay::strips 2 14
foreach index {2 6 10 14} {
    lay::supply $index
}
foreach index {3 5 7 9 11 13} {
    lay::full_gate $index
}
foreach index {4 8 12} {
    lay::output $index
}

# input stage
lay::gate_pad [lay::col 3] [lay::col 2] 1.87
lay::poly_bar [lay::col 3] [lay::col 5] 1.87
lay::li_line 1.87 [lay::col 1] [lay::col 2]

# output stage
lay::poly_bar [lay::col 7] [lay::col 13] 1.19
lay::pad [lay::col 10] 1.19
lay::via [lay::col 10] 1.19
lay::via [lay::col 4] 1.19
lay::m1_line 1.19 [lay::col 4] [lay::col 10]

# both output columns joined, and the pin reaching the li1 grid line at column 13
lay::li_line 2.55 [lay::col 8] [lay::col 12]
lay::li_line 2.21 [lay::col 12] [lay::col 13]

lay::pin A locali [expr {[lay::col 1] - 0.085}] 1.785 [expr {[lay::col 1] + 0.085}] 1.955 input signal
lay::pin X locali [expr {[lay::col 13] - 0.085}] 2.125 [expr {[lay::col 13] + 0.085}] 2.295 output signal
lay::supply_ports
lay::cell_end $outdir
