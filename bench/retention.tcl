source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval retention {}

# record names by stored value and SLEEPB order, at one step
proc retention::names {quantity {values {0 1}} {orders {aligned lag lead}} {fineness coarse}} {
    set names {}
    foreach value $values {
        foreach order $orders {
            lappend names ${quantity}_s${value}_${order}_$fineness
        }
    }
    return $names
}

proc retention::fractions {raw value} {
    set fractions {}
    foreach q [bench::values $raw [names q_wake $value]] supply [bench::values $raw [names vdd $value]] {
        lappend fractions [expr {$q / $supply}]
    }
    return $fractions
}

proc retention::q1_frac_min {raw} {
    bench::least [fractions $raw 1]
}

proc retention::q0_frac_max {raw} {
    bench::greatest [fractions $raw 0]
}

# stored 1 sits above mid-supply and stored 0 below it
proc retention::margin_v {raw} {
    set margins {}
    foreach low [bench::values $raw [names q_min 1]] supply [bench::values $raw [names vdd 1]] {
        lappend margins [expr {$low - $supply / 2.0}]
    }
    foreach high [bench::values $raw [names q_max 0]] supply [bench::values $raw [names vdd 0]] {
        lappend margins [expr {$supply / 2.0 - $high}]
    }
    bench::least $margins
}

proc retention::wake_ns {raw} {
    set delays {}
    foreach delay [bench::values $raw [names wake {0 1} aligned]] {
        lappend delays [expr {$delay * 1e9}]
    }
    bench::greatest $delays
}

# peak-to-peak over the last tenth of sleep, in mV over us
proc retention::drift_mv_per_us {raw} {
    set drifts {}
    foreach tenth [bench::values $raw [names tenth]] \
            vvdd [bench::values $raw [names vvdd_pp]] \
            vgndv [bench::values $raw [names vgndv_pp]] {
        lappend drifts [expr {$vvdd * 1e3 / ($tenth * 1e6)}] [expr {$vgndv * 1e3 / ($tenth * 1e6)}]
    }
    bench::greatest $drifts
}

proc retention::step_agree_mv {raw} {
    set differences {}
    foreach coarse [bench::values $raw [names q_wake]] \
            fine [bench::values $raw [names q_wake {0 1} {aligned lag lead} fine]] {
        lappend differences [expr {abs($coarse - $fine) * 1e3}]
    }
    bench::greatest $differences
}

proc retention::vvdd_sleep_v {raw} {
    bench::least [bench::values $raw [names vvdd_end]]
}

proc retention::vgndv_sleep_v {raw} {
    bench::greatest [bench::values $raw [names vgndv_end]]
}

proc retention::figures {raw} {
    dict create \
        q1_frac_min [q1_frac_min $raw] \
        q0_frac_max [q0_frac_max $raw] \
        margin_v [margin_v $raw] \
        wake_ns [wake_ns $raw] \
        drift_mv_per_us [drift_mv_per_us $raw] \
        step_agree_mv [step_agree_mv $raw] \
        vvdd_sleep_v [vvdd_sleep_v $raw] \
        vgndv_sleep_v [vgndv_sleep_v $raw]
}

proc retention::main {argv} {
    if {[catch {
        set raw [bench::read_raw [file join [bench::folder $argv] retention.raw]]
        set figures [figures $raw]
    } message]} {
        puts stderr "retention: $message"
        exit 1
    }
    foreach {name value} $figures {
        bench::emit $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    retention::main $argv
}
