# diffusion strips, gates, contacts and poly pads

template::require {
    rail_li_width li_spacing ndiff_bottom pdiff_top n_finger_max p_finger_max min_width logic_length
    poly_width poly_endcap licon_size licon_spacing diff_licon_enclosure diff_licon_enclosure_end
    poly_licon_enclosure poly_licon_enclosure_end li_licon_enclosure_end licon_gate_spacing
    m1_mcon_enclosure m1_mcon_enclosure_end
}

# vertical extent of a strip: n strips grow up from ndiff_bottom, p strips down from pdiff_top, or
# from hvt_pdiff_top in a forced-stack cell
proc lay::p_top {} {
    variable hvt
    return [rule [expr {$hvt ? "hvt_pdiff_top" : "pdiff_top"}]]
}

proc lay::strip_span {row width} {
    check_width $row $width
    switch -- $row {
        n {return [list [rule ndiff_bottom] [expr {[rule ndiff_bottom] + $width}]]}
        p {return [list [expr {[p_top] - $width}] [p_top]]}
        default {error "unknown row $row (n or p)"}
    }
}

proc lay::check_width {row width} {
    variable hvt
    set limit [rule [expr {$row eq "n" ? "n_finger_max" : $hvt ? "hvt_p_finger_max" : "p_finger_max"}]]
    if {![string is double -strict $width]} {
        error "$row finger width $width is not a number"
    }
    if {![on_grid $width]} {
        error "$row finger width $width is off the [rule grid] um grid"
    }
    if {$width < [rule min_width] - 1e-9} {
        error "$row finger width $width is below the kit minimum [rule min_width]"
    }
    if {$width > $limit + 1e-9} {
        error "$row finger width $width exceeds the strip's largest finger $limit"
    }
}

# diffusion from the contact column at x1 to the one at x2
proc lay::strip {row x1 x2 width} {
    lassign [strip_span $row $width] y1 y2
    set end [expr {[rule licon_size] / 2.0 + [rule diff_licon_enclosure_end]}]
    rect [expr {$row eq "n" ? "ndiff" : "pdiff"}] [expr {$x1 - $end}] $y1 [expr {$x2 + $end}] $y2
}

# centres of the licons that fit in a strip of this width; their li1 must also clear the rail's li1
proc lay::licon_rows {row width} {
    lassign [strip_span $row $width] y1 y2
    set size [rule licon_size]
    set pitch [expr {$size + [rule licon_spacing]}]
    set clear [expr {[rule rail_li_width] / 2.0 + [rule li_spacing] + [rule li_licon_enclosure_end]}]
    set low [expr {max($y1 + [rule diff_licon_enclosure], $clear)}]
    set high [expr {min($y2 - [rule diff_licon_enclosure], [height] - $clear)}]
    set count [expr {int(($high - $low - $size) / $pitch + 1e-9) + 1}]
    set span [expr {($count - 1) * $pitch}]
    set first [expr {($low + $high) / 2.0 - $span / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [snap [expr {$first + $i * $pitch}]]
    }
    return $centres
}

# licons of one column with their li1; returns the li1 extent {y1 y2}
proc lay::contact {row x width} {
    set centres [licon_rows $row $width]
    set half [expr {[rule licon_size] / 2.0}]
    foreach y $centres {
        cut [expr {$row eq "n" ? "ndiffc" : "pdiffc"}] $x $y [rule licon_size]
    }
    set extra [expr {$half + [rule li_licon_enclosure_end]}]
    set y1 [expr {[lindex $centres 0] - $extra}]
    set y2 [expr {[lindex $centres end] + $extra}]
    rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return [list $y1 $y2]
}

# a supply contact tied straight to its rail through li1
proc lay::rail_contact {row x width} {
    lassign [contact $row $x $width] y1 y2
    set half [expr {[rule licon_size] / 2.0}]
    if {$row eq "n"} {
        rect locali [expr {$x - $half}] 0 [expr {$x + $half}] $y2
    } else {
        rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] [height]
    }
}

# gate poly at x over the rows given, from the strip edge past its endcap to a y inside the cell
proc lay::gate {x y1 y2 {length ""}} {
    if {$length eq ""} {set length [rule logic_length]}
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# the y where a gate poly must start or end to clear a strip by its endcap
proc lay::gate_end {row width} {
    lassign [strip_span $row $width] y1 y2
    if {$row eq "n"} {
        return [expr {$y1 - [rule poly_endcap]}]
    }
    return [expr {$y2 + [rule poly_endcap]}]
}

proc lay::gate_inner {row width} {
    lassign [strip_span $row $width] y1 y2
    if {$row eq "n"} {
        return [expr {$y2 + [rule poly_endcap]}]
    }
    return [expr {$y1 - [rule poly_endcap]}]
}

# poly contact: licon in a poly pad, li1 over it; the pad is wide in x and li1 follows orient
proc lay::pad {x y {orient h}} {
    set half [expr {[rule licon_size] / 2.0}]
    set wide [expr {$half + [rule poly_licon_enclosure_end]}]
    set narrow [expr {$half + [rule poly_licon_enclosure]}]
    rect poly [expr {$x - $wide}] [expr {$y - $narrow}] [expr {$x + $wide}] [expr {$y + $narrow}]
    cut polycont $x $y [rule licon_size]
    set ext [expr {$half + [rule li_licon_enclosure_end]}]
    if {$orient eq "h"} {
        rect locali [expr {$x - $ext}] [expr {$y - $half}] [expr {$x + $ext}] [expr {$y + $half}]
    } else {
        rect locali [expr {$x - $half}] [expr {$y - $ext}] [expr {$x + $half}] [expr {$y + $ext}]
    }
}

# mcon with its met1 landing; orient h makes the landing wide in x
proc lay::via {x y {orient h}} {
    cut viali $x $y
    set half [expr {[rule mcon_size] / 2.0}]
    set wide [expr {$half + [rule m1_mcon_enclosure_end]}]
    set narrow [expr {$half + [rule m1_mcon_enclosure]}]
    if {$orient eq "h"} {
        rect metal1 [expr {$x - $wide}] [expr {$y - $narrow}] [expr {$x + $wide}] [expr {$y + $narrow}]
    } else {
        rect metal1 [expr {$x - $narrow}] [expr {$y - $wide}] [expr {$x + $narrow}] [expr {$y + $wide}]
    }
}

# straight wires: li1 is 0.17 wide and met1 0.14 unless told
proc lay::wire {layer x1 y1 x2 y2 {wide ""}} {
    if {$wide eq ""} {
        set wide [expr {$layer eq "metal1" ? [rule m1_width] : [rule li_width]}]
    }
    set half [expr {$wide / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "wire from $x1,$y1 to $x2,$y2 is not straight"
    }
}
