# an nfet and a pfet_01v8_hvt whose diffusion runs MISTACK_EXTENSION um past the left of the gate
# and 0.30 um past its right

set extension $env(MISTACK_EXTENSION)
set length [lay::rule logic_length]
set endcap [lay::rule poly_endcap]
set x0 0.5
set gate_x [expr {$x0 + $extension}]
set x1 [expr {$gate_x + $length + 0.30}]

lay::cell_begin mistack_extension 4 $lay::generator_path
lay::implants
foreach {layer row} {ndiff n pdiff p} {
    lassign [lay::strip_span $row 0.45] y1 y2
    lay::rect $layer $x0 $y1 $x1 $y2
    lay::rect poly $gate_x [expr {$y1 - $endcap}] [expr {$gate_x + $length}] [expr {$y2 + $endcap}]
}
lassign [lay::strip_span p 0.45] y1 y2
lay::rect pfethvt $gate_x $y1 [expr {$gate_x + $length}] $y2
lay::supply_ports
lay::cell_end $outdir
