source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval penalty {
    variable records {
        vdd cycles
        tcq_ref_rise tcq_ref_fall
        q0_max_ds q1_min_ds vvdd_min vgndv_max
        e0_ref e1_ref e0_ds e1_ds
        qclk_ref_rise0 qclk_ref_rise1 qclk_ref_fall0 qclk_ref_fall1
        qclk_ds_rise0 qclk_ds_rise1 qclk_ds_fall0 qclk_ds_fall1
    }
    # dff_ds_1's clock-to-Q edges: the deck records each one, or NAME_missed 1 where Q never crossed
    variable edges {tcq_ds_rise rise tcq_ds_fall fall}
}

# an edge's time, or "" where the deck recorded that Q never crossed; a record both present and
# missed, neither, or a missed record other than 1 fails
proc penalty::edge {raw name} {
    set timed [dict exists $raw $name]
    set missed [dict exists $raw ${name}_missed]
    if {$timed && $missed} {
        error "raw records $name and ${name}_missed are both present"
    }
    if {$missed} {
        set flag [dict get $raw ${name}_missed]
        if {$flag != 1} {
            error "raw record ${name}_missed is $flag, expected 1"
        }
        return ""
    }
    if {!$timed} {
        error "raw record $name is missing"
    }
    return [positive $name [dict get $raw $name]]
}

# notes on the edges that Q never made
proc penalty::missed_notes {raw} {
    variable edges
    set notes {}
    foreach {name sense} $edges {
        if {[edge $raw $name] eq ""} {
            lappend notes "Q of dff_ds_1 did not $sense through half of vdd after its CLK edge, so $name is not measured"
        }
    }
    return $notes
}

proc penalty::positive {name value} {
    if {!($value > 0)} {
        error "raw record $name is $value, expected a positive number"
    }
    return $value
}

proc penalty::tcq_ratio {ds_rise ds_fall ref_rise ref_fall} {
    return [bench::greatest [list [expr {$ds_rise / $ref_rise}] [expr {$ds_fall / $ref_fall}]]]
}

# held 0 is disturbed upward from VGND, held 1 downward from VPWR
proc penalty::disturb_frac {q0_max q1_min vdd} {
    return [expr {[bench::greatest [list $q0_max [expr {$vdd - $q1_min}]]] / $vdd}]
}

proc penalty::energy_ratio {ds0 ds1 ref0 ref1} {
    return [bench::greatest [list [expr {$ds0 / $ref0}] [expr {$ds1 / $ref1}]]]
}

# the clock source delivers charge on a rising edge and takes it back on a falling one
proc penalty::pin_cap {rises falls vdd} {
    set total 0.0
    foreach charge $rises {
        if {!($charge > 0)} {error "clock charge $charge on a rising edge is not positive"}
        set total [expr {$total + $charge}]
    }
    foreach charge $falls {
        if {!($charge < 0)} {error "clock charge $charge on a falling edge is not negative"}
        set total [expr {$total - $charge}]
    }
    return [expr {$total / ([llength $rises] + [llength $falls]) / $vdd}]
}

# figure name and value pairs, in print order
proc penalty::figures {raw} {
    variable records
    foreach name $records value [bench::values $raw $records] {
        set $name $value
    }
    foreach name {vdd cycles tcq_ref_rise tcq_ref_fall e0_ref e1_ref e0_ds e1_ds} {
        positive $name [set $name]
    }
    set tcq_ds_rise [edge $raw tcq_ds_rise]
    set tcq_ds_fall [edge $raw tcq_ds_fall]
    if {$tcq_ds_rise eq "" || $tcq_ds_fall eq ""} {
        set ratio ""
    } else {
        set ratio [tcq_ratio $tcq_ds_rise $tcq_ds_fall $tcq_ref_rise $tcq_ref_fall]
    }

    set cap_ref [pin_cap [list $qclk_ref_rise0 $qclk_ref_rise1] [list $qclk_ref_fall0 $qclk_ref_fall1] $vdd]
    set cap_ds [pin_cap [list $qclk_ds_rise0 $qclk_ds_rise1] [list $qclk_ds_fall0 $qclk_ds_fall1] $vdd]

    return [list \
        tcq_ratio $ratio \
        disturb_frac [disturb_frac $q0_max_ds $q1_min_ds $vdd] \
        energy_ratio [energy_ratio [expr {$e0_ds / $cycles}] [expr {$e1_ds / $cycles}] \
            [expr {$e0_ref / $cycles}] [expr {$e1_ref / $cycles}]] \
        clkcap_ratio [expr {$cap_ds / $cap_ref}] \
        tcq_ds_rise_ps [expr {$tcq_ds_rise eq "" ? "" : $tcq_ds_rise * 1e12}] \
        tcq_ds_fall_ps [expr {$tcq_ds_fall eq "" ? "" : $tcq_ds_fall * 1e12}] \
        tcq_ref_rise_ps [expr {$tcq_ref_rise * 1e12}] \
        tcq_ref_fall_ps [expr {$tcq_ref_fall * 1e12}] \
        vvdd_min_v $vvdd_min \
        vgndv_max_v $vgndv_max]
}

# a figure without a value goes out as nan, which signoff takes as not measured, and each edge that
# Q never made is named on stderr
proc penalty::main {argv} {
    if {[catch {
        set raw [bench::read_raw [file join [bench::folder $argv] penalty.raw]]
        set figures [figures $raw]
        set notes [missed_notes $raw]
    } message]} {
        puts stderr "penalty: $message"
        exit 1
    }
    foreach {name value} $figures {
        if {$value eq ""} {
            puts "$name = nan"
        } else {
            bench::emit $name $value
        }
    }
    foreach line $notes {
        puts stderr "penalty: $line"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    penalty::main $::argv
}
