# isolation NAND of a sleeping flop's Q and SLEEPB: Y | A | VPWR . SLEEPB | Y over Y | A n1 . SLEEPB | VGND

lay::cell_begin mistack_isonand_1 5 $lay::generator_path
lay::implants

lay::strips 2 7
lay::output 2
lay::full_gate 3
lay::rail_contact p [lay::col 4] [lay::rule logic_pfet_width]
lay::full_gate 6
lay::rail_contact n [lay::col 7] [lay::rule logic_nfet_width]

# the second pull-up's drain joins the output column over the band
lassign [lay::contact p [lay::col 7] [lay::rule logic_pfet_width]] - top
lay::rect locali [expr {[lay::col 7] - 0.085}] 2.465 [expr {[lay::col 7] + 0.085}] $top
lay::li_line 2.55 [lay::col 2] [lay::col 7]

lay::gate_pad [lay::col 3] [lay::col 4] 1.19
lay::gate_pad [lay::col 6] [lay::col 5] 1.87
lay::li_line 1.53 [lay::col 1] [lay::col 2]

lay::pin A locali [expr {[lay::col 4] - 0.085}] 1.105 [expr {[lay::col 4] + 0.085}] 1.275 input signal
lay::pin SLEEPB locali [expr {[lay::col 5] - 0.085}] 1.785 [expr {[lay::col 5] + 0.085}] 1.955 input signal
lay::pin Y locali [expr {[lay::col 1] - 0.085}] 1.445 [expr {[lay::col 1] + 0.085}] 1.615 output signal
lay::supply_ports
lay::cell_end $outdir
