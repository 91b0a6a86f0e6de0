source [file join [file dirname [file normalize [info script]]] retention.tcl]

namespace eval firstedge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell mistack_dff_ds_1
    variable trees {mistack_inv_1 mistack_buf_2 mistack_buf_4}

    # the wake pins, each with the group of its wake edge in a recovery_rising timing
    variable wake_pins {SLEEP fall_constraint SLEEPB rise_constraint}

    # a timed run's capture edge must reach the flop pins no sooner than the earliest time of its
    # own wake edges and at most landing later. The edge itself moves SLEEPB's rise by about a
    # tenth of its own move, and the crossings scatter by some tenths of a picosecond with the
    # time step, so each timed run aims at the middle, from the last run's miss
    variable landing 5e-12
    variable attempts 4

    variable cases {s0_edge s1_edge}
}

# the recovery constraints of the wake pins on CLK in a Liberty file, pin to time in ns; a pin
# without one is left out, and a Liberty with none fails
proc firstedge::constraints {path} {
    variable cell
    variable wake_pins
    set constraints [dict create]
    foreach {pin group} $wake_pins {
        foreach value [bench::recovery $path $cell $pin $group] {
            dict set constraints $pin $value
        }
    }
    if {![dict size $constraints]} {
        error "$path: $cell has no recovery_rising timing of SLEEP or SLEEPB on CLK"
    }
    return $constraints
}

# the earliest capture edge at the flop pins that the constraints allow: the greatest over the
# constrained pins of the pin's wake edge plus its recovery time. Times of the runs are in s from
# SLEEP's 50% fall at its input
proc firstedge::earliest {raw constraints} {
    set edges [dict create SLEEP [lindex [bench::values $raw sleep_fall] 0] SLEEPB [lindex [bench::values $raw sleepb_rise] 0]]
    set times {}
    dict for {pin recovery} $constraints {
        if {![dict exists $edges $pin]} {
            error "no wake edge of pin $pin"
        }
        lappend times [expr {[dict get $edges $pin] + $recovery * 1e-9}]
    }
    bench::greatest $times
}

# the CLK input time that puts the edge at the pins at target, from the clock tree's delay in a run
proc firstedge::fire {raw target} {
    lassign [bench::values $raw {fire clk_rise}] fire arrival
    if {$arrival <= $fire} {
        error [format "the capture edge reached the flop pins at %.3f ns, not after the CLK input's %.3f ns" \
            [expr {$arrival * 1e9}] [expr {$fire * 1e9}]]
    }
    expr {$target - ($arrival - $fire)}
}

# how far the capture edge reached the flop pins after the earliest time of its run, in s
proc firstedge::landing {raw constraints} {
    expr {[lindex [bench::values $raw clk_rise] 0] - [earliest $raw $constraints]}
}

proc firstedge::landed {raw constraints} {
    variable landing
    set late [landing $raw $constraints]
    if {$late < 0 || $late > $landing} {
        error [format "the capture edge reached the flop pins %.2f ps after the earliest time that the Liberty allows, outside 0 to %.2f ps" \
            [expr {$late * 1e12}] [expr {$landing * 1e12}]]
    }
}

# figures from the probe run and the timed run, and the notes of a lost capture
proc firstedge::figures {probe timed} {
    variable cases
    lassign [bench::values $timed {sleep_fall sleepb_rise clk_rise}] fall rise edge
    set notes {}
    foreach {run raw} [list timed $timed probe $probe] {
        set misses($run) [retention::capture_misses $raw $cases]
        foreach line $misses($run) {
            lappend notes "no capture in the $run run, $line"
        }
    }
    set figures [dict create \
        captured [expr {![llength $misses(timed)]}] \
        probe_captured [expr {![llength $misses(probe)]}] \
        sleepb_lag_ns [expr {($rise - $fall) * 1e9}] \
        edge_after_sleep_ns [expr {($edge - $fall) * 1e9}] \
        edge_after_sleepb_ns [expr {($edge - $rise) * 1e9}]]
    list $figures $notes
}

proc firstedge::reduce {folder} {
    set probe [bench::read_raw [file join $folder probe firstedge.raw]]
    set timed [bench::read_raw [file join $folder timed firstedge.raw]]
    set constraints [constraints [file join $folder liberty.lib]]
    landed $timed $constraints
    figures $probe $timed
}

proc firstedge::report {figures notes} {
    foreach {name value} $figures {
        bench::emit $name $value
    }
    foreach line $notes {
        puts stderr "firstedge: $line"
    }
}

# the deck of a run: the netlists and recovery_high, then the bench without its title, with the
# capture edge at fire seconds unless fire is empty
proc firstedge::write_deck {folder title includes fire} {
    variable root
    set body [join [lrange [split [bench::read_text [file join $root bench firstedge.sp]] \n] 1 end] \n]
    if {$fire ne "" && [regsub -all -line {^\.param tafter=.*$} $body [format ".param tafter=%.12g" $fire] body] != 1} {
        error "bench/firstedge.sp has no single '.param tafter' line"
    }
    set lines [lmap path $includes {string cat ".include " $path}]
    lappend lines [format ".param recovery_high=%.10gn" [retention::rule recovery_high]]
    retention::write_deck $folder $title $lines $body
}

# the probe run, then timed runs, each with its edge moved by the last run's miss, until the edge
# lands at the earliest time of its own run's wake edges
proc firstedge::simulate {folder title includes} {
    variable attempts
    variable landing
    set constraints [constraints [file join $folder liberty.lib]]
    set raw ""
    for {set attempt 0} {$attempt <= $attempts} {incr attempt} {
        set run [expr {$attempt ? "timed" : "probe"}]
        set fire ""
        if {$attempt} {
            set fire [fire $raw [expr {[earliest $raw $constraints] + $landing / 2.0}]]
        }
        set part [file join $folder $run]
        file delete -force $part
        file mkdir $part
        write_deck $part "$title, $run run $attempt" $includes $fire
        bench::ngspice $part run.sp run.log
        set raw [bench::read_raw [file join $part firstedge.raw]]
        if {$attempt && ![catch {landed $raw $constraints}]} {
            return
        }
    }
}

proc firstedge::run {} {
    variable root
    variable trees
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)

    # the Liberty of the run is copied into its folder, so that reduce reads the same one
    set liberty [file join $root build char lib mistack_$corner.lib]
    if {![file readable $liberty]} {
        error "no Liberty $liberty"
    }
    file copy -force $liberty [file join $folder liberty.lib]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    foreach tree $trees {
        set path [file join $root build extracted $tree.spice]
        if {![file readable $path]} {
            error "no extracted netlist $path of $tree, which signoff extract signoff/mistack.toml $tree writes"
        }
        lappend includes $path
    }
    simulate $folder "first edge after wake at $corner" $includes
    reduce $folder
}

proc firstedge::main {argv} {
    bench::command firstedge $argv
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    firstedge::main $argv
}
