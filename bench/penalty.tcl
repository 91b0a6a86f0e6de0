source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval penalty {
    variable records {
        vdd cycles
        tcq_ref_rise tcq_ref_fall tcq_ds_rise tcq_ds_fall
        q0_max_ds q1_min_ds vvdd_min vgndv_max
        e0_ref e1_ref e0_ds e1_ds
        qclk_ref_rise0 qclk_ref_rise1 qclk_ref_fall0 qclk_ref_fall1
        qclk_ds_rise0 qclk_ds_rise1 qclk_ds_fall0 qclk_ds_fall1
    }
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
    foreach name {vdd cycles tcq_ref_rise tcq_ref_fall tcq_ds_rise tcq_ds_fall e0_ref e1_ref e0_ds e1_ds} {
        positive $name [set $name]
    }

    set cap_ref [pin_cap [list $qclk_ref_rise0 $qclk_ref_rise1] [list $qclk_ref_fall0 $qclk_ref_fall1] $vdd]
    set cap_ds [pin_cap [list $qclk_ds_rise0 $qclk_ds_rise1] [list $qclk_ds_fall0 $qclk_ds_fall1] $vdd]

    return [list \
        tcq_ratio [tcq_ratio $tcq_ds_rise $tcq_ds_fall $tcq_ref_rise $tcq_ref_fall] \
        disturb_frac [disturb_frac $q0_max_ds $q1_min_ds $vdd] \
        energy_ratio [energy_ratio [expr {$e0_ds / $cycles}] [expr {$e1_ds / $cycles}] \
            [expr {$e0_ref / $cycles}] [expr {$e1_ref / $cycles}]] \
        clkcap_ratio [expr {$cap_ds / $cap_ref}] \
        tcq_ds_rise_ps [expr {$tcq_ds_rise * 1e12}] \
        tcq_ds_fall_ps [expr {$tcq_ds_fall * 1e12}] \
        tcq_ref_rise_ps [expr {$tcq_ref_rise * 1e12}] \
        tcq_ref_fall_ps [expr {$tcq_ref_fall * 1e12}] \
        vvdd_min_v $vvdd_min \
        vgndv_max_v $vgndv_max]
}

proc penalty::main {argv} {
    if {[catch {
        set raw [bench::read_raw [file join [bench::folder $argv] penalty.raw]]
        set figures [figures $raw]
    } message]} {
        puts stderr "penalty: $message"
        exit 1
    }
    foreach {name value} $figures {
        bench::emit $name $value
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    penalty::main $::argv
}
