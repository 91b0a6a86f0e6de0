# column-based drawing for row cells: strips, outputs, supplies, gates and band wiring
# a column index i sits at x = i * column_pitch; gates and contacts alternate on it

template::require {logic_nfet_width logic_pfet_width strap_width rail_width m1_spacing}

namespace eval lay {
    variable column_base 0
}

proc lay::col {index} {
    variable column_base
    return [expr {($index + $column_base) * [rule column_pitch]}]
}

# n and p strips of logic width between two contact columns
proc lay::strips {first last {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    strip n [col $first] [col $last] $nwidth
    strip p [col $first] [col $last] $pwidth
}

# a driven node: contacts in both strips joined by li1 down the column
proc lay::output {index {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    set x [col $index]
    lassign [contact n $x $nwidth] bottom
    lassign [contact p $x $pwidth] - top
    set half [expr {[rule li_width] / 2.0}]
    rect locali [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# source contacts tied to VGND below and VPWR above
proc lay::supply {index {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    rail_contact n [col $index] $nwidth
    rail_contact p [col $index] $pwidth
}

# met1 straps of the virtual rails run just inside the real ones
proc lay::strap_y {side} {
    set y [expr {[rule rail_width] / 2.0 + [rule m1_spacing] + [rule strap_width] / 2.0}]
    return [expr {$side eq "low" ? $y : [height] - $y}]
}

proc lay::strap {side x1 x2} {
    set y [strap_y $side]
    wire metal1 $x1 $y $x2 $y [rule strap_width]
}

# source contacts tied to the virtual rails' straps instead of the real rails
proc lay::strap_supply {index {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    set x [col $index]
    contact n $x $nwidth
    contact p $x $pwidth
    via $x [strap_y low]
    via $x [strap_y high]
}

proc lay::full_gate {index {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    gate [col $index] [gate_end n $nwidth] [gate_end p $pwidth]
}

# a gate whose n and p halves carry different nets, each ending in the band at its pad's centre
proc lay::split_gate {index ynpad yppad {nwidth ""} {pwidth ""}} {
    if {$nwidth eq ""} {set nwidth [rule logic_nfet_width]}
    if {$pwidth eq ""} {set pwidth [rule logic_pfet_width]}
    set x [col $index]
    gate $x [gate_end n $nwidth] $ynpad
    gate $x $yppad [gate_end p $pwidth]
}

# poly pad at px,y reached from the gate at gx by a horizontal jog of pad height
proc lay::gate_pad {gx px y {orient h}} {
    pad $px $y $orient
    if {$gx != $px} {
        poly_bar $gx $px $y
    }
}

# poly joining gates at x1 and x2, pad high, with no contact
proc lay::poly_bar {x1 x2 y} {
    set narrow [expr {[rule licon_size] / 2.0 + [rule poly_licon_enclosure]}]
    set half [expr {[rule poly_width] / 2.0}]
    rect poly [expr {min($x1, $x2) - $half}] [expr {$y - $narrow}] [expr {max($x1, $x2) + $half}] [expr {$y + $narrow}]
}

proc lay::m1_line {y x1 x2} {
    wire metal1 $x1 $y $x2 $y
}

proc lay::li_line {y x1 x2} {
    wire locali $x1 $y $x2 $y
}

proc lay::li_riser {x y1 y2} {
    wire locali $x $y1 $x $y2
}

# a device of several equal fingers in one strip, from its first contact at x0; gates of any
# length keep licon.11 to the contacts. Poly runs from the strip's outer endcap to reach
# past its inner one, where the caller joins the fingers. Returns {contact-xs gate-xs}.
proc lay::fingers {row x0 count width {length ""} {reach 0}} {
    if {$length eq ""} {set length [rule logic_length]}
    if {![on_grid $length] || $length < [rule logic_length] - 1e-9} {
        error "gate length $length is off the grid or below [rule logic_length]"
    }
    set half [expr {[rule licon_size] / 2.0}]
    set pitch [expr {max([rule column_pitch], $half + [rule licon_gate_spacing] + $length / 2.0)}]
    set pitch [expr {ceil($pitch / [rule grid] - 1e-6) * [rule grid]}]
    set contacts {}
    set gates {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend contacts [expr {$x0 + 2 * $i * $pitch}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [expr {$x0 + (2 * $i + 1) * $pitch}]
    }
    strip $row [lindex $contacts 0] [lindex $contacts end] $width
    foreach x $contacts {
        contact $row $x $width
    }
    set outer [gate_end $row $width]
    set inner [gate_inner $row $width]
    set inner [expr {$row eq "n" ? $inner + $reach : $inner - $reach}]
    foreach x $gates {
        gate $x $outer $inner $length
    }
    return [list $contacts $gates]
}

# the cross-coupled pair of the tie cells: the p drain at column 2 gates the n device, the n drain
# at column 4 gates the p device, so column 2 rests high and column 4 low
proc lay::tie_pair {} {
    rail_contact n [col 2] [rule logic_nfet_width]
    lassign [contact p [col 2] [rule logic_pfet_width]] - top
    rect locali [expr {[col 2] - 0.085}] 0.96 [expr {[col 2] + 0.085}] $top
    split_gate 3 0.96 2.62
    gate_pad [col 3] [col 2] 0.96
    gate_pad [col 3] [col 4] 2.62
    lassign [contact n [col 4] [rule logic_nfet_width]] bottom
    rect locali [expr {[col 4] - 0.085}] $bottom [expr {[col 4] + 0.085}] 2.62
    rail_contact p [col 4] [rule logic_pfet_width]
    strips 2 4
}

# gates of forced-stack cells: every p channel is pfet_01v8_hvt
proc lay::stack_gates {indices nwidth pwidth} {
    lassign [strip_span p $pwidth] y1 y2
    set half [expr {[rule logic_length] / 2.0}]
    foreach index $indices {
        full_gate $index $nwidth $pwidth
        rect pfethvt [expr {[col $index] - $half}] $y1 [expr {[col $index] + $half}] $y2
    }
}

# a forced-stack cell keeps its hvtp block hvtp_edge_inset inside every edge, so that it clears
# any neighbour's block, abutted or flipped, whatever the placement; its p strips hang from
# hvt_pdiff_top to leave room above them
proc lay::hvt_cell {} {
    variable hvt
    set hvt 1
}

proc lay::hvt_block {pwidth} {
    variable width
    set inset [rule hvtp_edge_inset]
    set bottom [expr {[p_top] - $pwidth - [rule hvtp_gate_enclosure]}]
    hint HVTP $inset $bottom [expr {$width - $inset}] [expr {[height] - $inset}]
}
