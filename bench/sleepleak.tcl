source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval sleepleak {
    variable states {q0d0 q0d1 q1d0 q1d1}
    variable asleep_sources {vpwr vgnd vpb vnb vclk vd vsleep vsleepb}
    variable awake_sources {vpwr vgnd vpb vnb vclk vd}
}

proc sleepleak::point {variant state exponent} {
    return $variant\_$state.g$exponent
}

proc sleepleak::sources {variant} {
    variable asleep_sources
    variable awake_sources
    if {$variant eq "ref"} {
        return $awake_sources
    }
    return $asleep_sources
}

# power into the cell from ngspice's i(v), the current into the + terminal at the pin
proc sleepleak::power {raw point sources} {
    set total 0.0
    foreach source $sources {
        lassign [bench::values $raw [list $point.$source.v $point.$source.i]] volts amps
        set total [expr {$total - $volts * $amps}]
    }
    return $total
}

proc sleepleak::balance_pct {currents} {
    set largest [bench::greatest [lmap current $currents {expr {abs($current)}}]]
    if {$largest == 0} {
        error "every source current is zero"
    }
    set sum [tcl::mathop::+ 0.0 {*}$currents]
    return [expr {abs($sum) / $largest * 100}]
}

proc sleepleak::currents {raw point sources} {
    return [bench::values $raw [lmap source $sources {string cat $point.$source.i}]]
}

# every storage node beyond the middle of the local swing, on the side of the stored value
proc sleepleak::held {raw point state} {
    regexp {^q([01])d([01])$} $state -> stored input
    set expected [dict create q $stored s $stored sb [expr {!$stored}] m $input mb [expr {!$input}]]
    lassign [bench::values $raw [list $point.high $point.low]] high low
    set middle [expr {($high + $low) / 2}]
    foreach node {q mb m sb s} {
        set volts [lindex [bench::values $raw [list $point.$node]] 0]
        if {[dict get $expected $node] ? $volts <= $middle : $volts >= $middle} {
            return 0
        }
    }
    return 1
}

proc sleepleak::all_held {flags} {
    return [bench::least $flags]
}

proc sleepleak::ratio_worst {ratios} {
    return [bench::greatest $ratios]
}

proc sleepleak::balance_worst {imbalances} {
    return [bench::greatest $imbalances]
}

proc sleepleak::change_pct {before after} {
    return [expr {abs($after - $before) / $before * 100}]
}

# figures as an ordered list of names and values
proc sleepleak::figures {raw} {
    variable states

    set flags {}
    set held [dict create]
    set power [dict create]
    set imbalances {}
    foreach exponent {15 16} {
        foreach variant {ds flop ref} {
            set sources [sources $variant]
            foreach state $states {
                set point [point $variant $state $exponent]
                set flag [held $raw $point $state]
                dict set held $point $flag
                lappend flags $flag
                dict set power $point [power $raw $point $sources]
                if {$flag} {
                    lappend imbalances [balance_pct [currents $raw $point $sources]]
                }
            }
        }
    }

    # a point that lost its state is left out of every figure but held
    set worst15 {}
    set both15 {}
    set both16 {}
    foreach state $states {
        foreach variant {ds flop} {
            set ratios {}
            foreach exponent {15 16} {
                set sleeping [point $variant $state $exponent]
                set reference [point ref $state $exponent]
                if {[dict get $held $sleeping] && [dict get $held $reference]} {
                    dict set ratios $exponent \
                        [expr {[dict get $power $sleeping] / [dict get $power $reference]}]
                }
            }
            if {[dict exists $ratios 15]} {
                lappend worst15 [dict get $ratios 15]
            }
            if {[dict size $ratios] == 2} {
                lappend both15 [dict get $ratios 15]
                lappend both16 [dict get $ratios 16]
            }
        }
    }

    set figures [list held [all_held $flags]]
    if {[llength $worst15]} {
        lappend figures ratio_worst [ratio_worst $worst15]
    }
    if {[llength $imbalances]} {
        lappend figures balance_pct [balance_worst $imbalances]
    }

    # gmin_pct compares the worst ratios over the pairs held at both gmin values
    if {[llength $both15]} {
        lappend figures gmin_pct [change_pct [ratio_worst $both15] [ratio_worst $both16]]
    }

    foreach state $states {
        foreach {variant name} [list ds ds_$state\_pw flop ds_$state\_flop_pw ref ref_$state\_pw] {
            set point [point $variant $state 15]
            if {[dict get $held $point]} {
                lappend figures $name [expr {[dict get $power $point] * 1e12}]
            }
        }
    }
    return $figures
}

proc sleepleak::main {argv} {
    set raw [bench::read_raw [file join [bench::folder $argv] raw.txt]]
    foreach {name value} [figures $raw] {
        bench::emit $name $value
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sleepleak::main $::argv} message]} {
        puts stderr "sleepleak: $message"
        exit 1
    }
}
