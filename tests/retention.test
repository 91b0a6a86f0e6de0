package require tcltest 2
namespace import tcltest::*

set retention_root [file normalize [file join [file dirname [info script]] ..]]
set retention_cases [file join $retention_root tests cases retention]
set retention_post [file join $retention_root bench retention.tcl]
set retention_count 0

# the tests' own recovery time, in ns
set retention_recovery 2.0

source $retention_post

proc retention_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc retention_scratch {} {
    global retention_count
    set folder [file join [temporaryDirectory] retention [incr retention_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the tt case file with some records replaced
proc retention_with {overrides} {
    global retention_cases
    set raw [bench::read_raw [file join $retention_cases tt.txt]]
    foreach {name value} $overrides {
        if {![dict exists $raw $name]} {
            error "no record $name in tt.txt"
        }
        dict set raw $name $value
    }
    return $raw
}

# every record of one quantity at the bench's step, set to one value
proc retention_all {quantity values value {orders {aligned lag lead toggle}}} {
    set overrides {}
    foreach name [retention::names $quantity $values $orders] {
        lappend overrides $name $value
    }
    return $overrides
}

proc retention_without {raw names} {
    foreach name $names {
        if {![dict exists $raw $name]} {
            error "no record $name to remove"
        }
        dict unset raw $name
    }
    return $raw
}

# an aligned case whose Q stopped short of its rail after wake, as the deck writes it
proc retention_unreached {stored near {overrides {}}} {
    set case s${stored}_aligned_coarse
    set raw [retention_with [concat [list reached_$case 0 q_near_$case $near] $overrides]]
    retention_without $raw [list wake_$case]
}

# Q of both flops of a case at their targets, the first flop at the other value
proc retention_capture {case first second} {
    list cap_q1_$case $first cap_q2_$case $second
}

# overrides that put both flops of every capture, or of every tight one, at their targets
proc retention_captures {{kind capture}} {
    set overrides {}
    set cases [expr {$kind eq "tight" ? [retention::tight_cases] : [retention::capture_cases]}]
    foreach case $cases {
        regexp {^s([01])_} $case -> value
        lappend overrides {*}[retention_capture $case [expr {1.8 * (1 - $value)}] [expr {1.8 * $value}]]
    }
    return $overrides
}

# overrides of the recovery records and of every capture time that follows them
proc retention_recovery {raw recovery floor} {
    set tight [expr {0.7 * $recovery}]
    set overrides [list recovery $recovery recovery_tight $tight recovery_floor $floor]
    foreach name [dict keys $raw capture_*] {
        lappend overrides $name [expr {[string match *_tight $name] ? $tight : $recovery}]
    }
    return $overrides
}

# the toggling records of a case for rails whose block averages span low to high over the window
proc retention_toggle {case vvdd_low vvdd_high vgndv_low vgndv_high} {
    list toggle_vvdd_low_$case $vvdd_low toggle_vvdd_high_$case $vvdd_high \
        toggle_vgndv_low_$case $vgndv_low toggle_vgndv_high_$case $vgndv_high
}

proc retention_write {raw} {
    set folder [retention_scratch]
    set channel [open [file join $folder retention.raw] w]
    dict for {name value} $raw {
        puts $channel "raw $name $value"
    }
    close $channel
    return $folder
}

# runs a command of the bench; returns {exit-status stdout stderr}
proc retention_exec {arguments {environment {}}} {
    global retention_post
    set errors [file join [retention_scratch] stderr.txt]
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status 0
    set failed [catch {exec tclsh $retention_post {*}$arguments 2> $errors} output options]
    foreach {name value} $environment {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [retention_read $errors]]]
}

proc retention_run {folder} {
    retention_exec [list reduce $folder]
}

proc retention_case {name} {
    global retention_cases
    set folder [retention_scratch]
    file copy [file join $retention_cases $name] [file join $folder retention.raw]
    return $folder
}

proc retention_printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

# the printed value of one figure for a raw dict
proc retention_figure {raw figure} {
    lassign [retention_run [retention_write $raw]] status output errors
    if {$status} {
        error "post failed: $errors"
    }
    set figures [retention_printed $output]
    if {![dict exists $figures $figure]} {
        error "post printed no $figure"
    }
    return [dict get $figures $figure]
}

# worst, least and greatest picks, the extreme value in either place
test retention-1.1 "q1_frac_min takes the lowest fraction" -body {
    list [format %.6g [retention::q1_frac_min [retention_with {q_wake_s1_aligned_coarse 1.71 q_wake_s1_lead_coarse 1.62}]]] \
        [format %.6g [retention::q1_frac_min [retention_with {q_wake_s1_aligned_coarse 1.62 q_wake_s1_lead_coarse 1.71}]]]
} -result {0.9 0.9}

test retention-1.2 "q0_frac_max takes the highest fraction" -body {
    list [format %.6g [retention::q0_frac_max [retention_with {q_wake_s0_lag_coarse 0.054 q_wake_s0_lead_coarse 0.09}]]] \
        [format %.6g [retention::q0_frac_max [retention_with {q_wake_s0_lag_coarse 0.09 q_wake_s0_lead_coarse 0.054}]]]
} -result {0.05 0.05}

test retention-1.3 "margin_v takes the least margin, each stored value on its own side" -body {
    set base [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3]]
    list [format %.6g [retention::margin_v [retention_with [concat $base {q_min_s1_lag_coarse 1.2 q_max_s0_aligned_coarse 0.75}]]]] \
        [format %.6g [retention::margin_v [retention_with [concat $base {q_min_s1_lag_coarse 1.05 q_max_s0_aligned_coarse 0.6}]]]]
} -result {0.15 0.15}

test retention-1.4 "wake_ns takes the slower stored value" -body {
    list [format %.6g [retention::wake_ns [retention_with {wake_s0_aligned_coarse 2e-9 wake_s1_aligned_coarse 3e-9}]]] \
        [format %.6g [retention::wake_ns [retention_with {wake_s0_aligned_coarse 3e-9 wake_s1_aligned_coarse 2e-9}]]]
} -result {3 3}

test retention-1.5 "drift_mv_per_us takes the faster rail" -body {
    set base [concat [retention_all vvdd_pp {0 1} 0] [retention_all vgndv_pp {0 1} 0]]
    list [format %.6g [retention::drift_mv_per_us [retention_with [concat $base {vvdd_pp_s0_lag_coarse 0.006 vgndv_pp_s1_toggle_coarse 0.012}]]]] \
        [format %.6g [retention::drift_mv_per_us [retention_with [concat $base {vvdd_pp_s0_lag_coarse 0.012 vgndv_pp_s1_toggle_coarse 0.006}]]]]
} -result {0.04 0.04}

test retention-1.6 "step_agree_mv takes the largest difference of either sign" -body {
    set raw [retention_with {}]
    set base {}
    foreach coarse [retention::names q_wake {0 1} {aligned lag lead}] fine [retention::names q_wake {0 1} {aligned lag lead} fine] {
        lappend base $fine [dict get $raw $coarse]
    }
    set low [dict get $raw q_wake_s0_aligned_coarse]
    set high [dict get $raw q_wake_s1_lead_coarse]
    set first [retention_with [concat $base [list q_wake_s0_aligned_fine [expr {$low + 0.002}] \
        q_wake_s1_lead_fine [expr {$high - 0.005}]]]]
    set second [retention_with [concat $base [list q_wake_s0_aligned_fine [expr {$low + 0.005}] \
        q_wake_s1_lead_fine [expr {$high - 0.002}]]]]
    list [format %.6g [retention::step_agree_mv $first]] [format %.6g [retention::step_agree_mv $second]]
} -result {5 5}

test retention-1.7 "vvdd_sleep_v takes the lowest VVDD" -body {
    list [format %.6g [retention::vvdd_sleep_v [retention_with {vvdd_end_s0_toggle_coarse 1.2 vvdd_end_s1_aligned_coarse 1.1}]]] \
        [format %.6g [retention::vvdd_sleep_v [retention_with {vvdd_end_s0_toggle_coarse 1.1 vvdd_end_s1_aligned_coarse 1.2}]]]
} -result {1.1 1.1}

test retention-1.8 "vgndv_sleep_v takes the highest VGNDV" -body {
    list [format %.6g [retention::vgndv_sleep_v [retention_with {vgndv_end_s0_lead_coarse 0.8 vgndv_end_s1_toggle_coarse 0.9}]]] \
        [format %.6g [retention::vgndv_sleep_v [retention_with {vgndv_end_s0_lead_coarse 0.9 vgndv_end_s1_toggle_coarse 0.8}]]]
} -result {0.9 0.9}

test retention-1.9 "margin_v takes the toggling case where it is the least" -body {
    set base [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3]]
    list [format %.6g [retention::margin_v [retention_with [concat $base {q_max_s0_toggle_coarse 0.78 q_min_s1_toggle_coarse 1.1}]]]] \
        [format %.6g [retention::margin_v [retention_with [concat $base {q_max_s0_toggle_coarse 0.7 q_min_s1_toggle_coarse 1.02}]]]]
} -result {0.12 0.12}

test retention-1.10 "toggle_drift_mv_per_us takes the faster rail of either stored value" -body {
    set base [concat [retention_toggle s0_toggle_coarse 1.3 1.3 0.8 0.8] [retention_toggle s1_toggle_coarse 1.3 1.3 0.8 0.8]]
    set span [dict get [retention_with {}] toggle_span_s0_toggle_coarse]
    set step [expr {0.05e-3 * $span * 1e6}]
    set results {}
    foreach {first second} [list s0_toggle_coarse s1_toggle_coarse s1_toggle_coarse s0_toggle_coarse] {
        set raw [retention_with [concat $base [retention_toggle $first 1.3 [expr {1.3 + $step}] 0.8 0.8] \
            [retention_toggle $second 1.3 1.3 0.8 [expr {0.8 + 2 * $step}]]]]
        lappend results [format %.6g [retention::toggle_drift_mv_per_us $raw]]
    }
    set results
} -result {0.1 0.1}

test retention-1.11 "toggle_periods takes the shorter toggling" -body {
    list [retention::toggle_periods [retention_with {toggle_periods_s0_toggle_coarse 100 toggle_periods_s1_toggle_coarse 200}]] \
        [retention::toggle_periods [retention_with {toggle_periods_s0_toggle_coarse 200 toggle_periods_s1_toggle_coarse 100}]]
} -result {100 100}

test retention-1.12 "captured fails on a lost capture in the first case or the last" -body {
    set base [retention_captures]
    set results [list [retention::captured [retention_with $base]]]
    foreach case {s0_aligned_coarse s1_toggle_coarse} {
        lappend results [retention::captured [retention_with [concat $base [list cap_q1_$case 0.9]]]]
    }
    set results
} -result {1 0 0}

test retention-1.13 "recovery_tight holds when a tight capture of either stored value or case fails" -body {
    set base [concat [retention_recovery [retention_with {}] 2e-9 0] [retention_captures tight]]
    set results [list [retention::recovery_tight [retention_with $base]]]
    foreach {case first second} {s0_aligned_tight 1.8 1.8 s1_lag_tight 0 0} {
        lappend results [retention::recovery_tight [retention_with [concat $base [retention_capture $case $first $second]]]]
    }
    set results
} -result {0 1 1}

# just past the bounds of the rows and of the bench's own criteria, printed as it is
test retention-2.1 "q1_frac_min just under 0.9" -body {
    retention_figure [retention_with {q_wake_s1_lead_coarse 1.61982}] q1_frac_min
} -result 0.8999

test retention-2.2 "q0_frac_max just over 0.1" -body {
    retention_figure [retention_with {q_wake_s0_lag_coarse 0.18018}] q0_frac_max
} -result 0.1001

test retention-2.3 "margin_v just under 0.1" -body {
    set raw [retention_with [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3] {q_max_s0_lag_coarse 0.8001}]]
    retention_figure $raw margin_v
} -result 0.0999

test retention-2.4 "margin_v just under the 0.3 stretch" -body {
    set raw [retention_with [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3] {q_min_s1_aligned_coarse 1.1999}]]
    retention_figure $raw margin_v
} -result 0.2999

test retention-2.5 "wake_ns just over 10" -body {
    retention_figure [retention_with {wake_s1_aligned_coarse 10.001e-9}] wake_ns
} -result 10.001

test retention-2.6 "wake_ns just over the 1 ns stretch" -body {
    retention_figure [retention_with {wake_s0_aligned_coarse 0.2e-9 wake_s1_aligned_coarse 1.0001e-9}] wake_ns
} -result 1.0001

test retention-2.7 "drift_mv_per_us just over 0.1" -body {
    retention_figure [retention_with {vgndv_pp_s0_aligned_coarse 0.03003}] drift_mv_per_us
} -result 0.1001

test retention-2.8 "step_agree_mv just over 10" -body {
    set coarse [dict get [retention_with {}] q_wake_s1_lag_coarse]
    retention_figure [retention_with [list q_wake_s1_lag_fine [expr {$coarse - 0.010001}]]] step_agree_mv
} -result 10.001

# a flop 1e-4 V past or short of its band, for each flop and stored value
test retention-2.9 "captured just past the band of either flop" -body {
    set band [expr {[retention::rule recovery_tolerance] * 1.8}]
    set results {}
    foreach {case first second} [list \
            s1_lag_coarse [expr {$band + 1e-4}] 1.8 \
            s1_lag_coarse [expr {$band - 1e-4}] 1.8 \
            s0_lead_coarse 1.8 [expr {$band + 1e-4}] \
            s0_lead_coarse 1.8 [expr {$band - 1e-4}] \
            s0_toggle_coarse [expr {1.8 - $band - 1e-4}] 0 \
            s1_aligned_coarse 0 [expr {1.8 - $band - 1e-4}]] {
        lappend results [retention_figure [retention_with [concat [retention_captures] [retention_capture $case $first $second]]] captured]
    }
    set results
} -result {0 1 0 1 0 0}

test retention-2.10 "recovery_floor holds for the floor and not just above it" -body {
    set raw [retention_with {}]
    list [retention_figure [retention_with [retention_recovery $raw 5e-10 5e-10]] recovery_floor] \
        [retention_figure [retention_with [retention_recovery $raw 5e-10 4.999e-10]] recovery_floor]
} -result {1 0}

test retention-2.11 "at the floor recovery_tight holds though every tight capture works" -body {
    set raw [retention_with {}]
    set raw [retention_with [concat [retention_recovery $raw 0 0] [retention_captures tight]]]
    list [retention::recovery_tight $raw] [llength [retention::capture_misses $raw [retention::tight_cases]]]
} -result {1 0}

# the settled row's 0.1 mV/us on the toggling, by span and block averages
test retention-2.12 "a toggling that drifts just past the settled row fails the run, naming it" -body {
    set span [dict get [retention_with {}] toggle_span_s1_toggle_coarse]
    set results {}
    foreach drift {0.1001 0.0999} {
        set high [expr {0.8 + $drift * 1e-3 * $span * 1e6}]
        set raw [retention_with [retention_toggle s1_toggle_coarse 1.3 1.3 0.8 $high]]
        lassign [retention_run [retention_write $raw]] status output errors
        lappend results $status [dict get [retention_printed $output] toggle_drift_mv_per_us] \
            [string match "*toggling in s1_toggle_coarse did not settle: VGNDV *0.1001 mV/us, more than 0.1" $errors]
    }
    set results
} -result {1 0.1001 1 0 0.0999 0}

test retention-2.13 "the toggling bound is the settled row's" -body {
    retention::settled_bound
} -result [bench::spec_limit [file join $retention_root signoff mistack.limits.toml] settled max]

# bad raw files
test retention-3.1 "a missing record fails the post" -body {
    lassign [retention_run [retention_case missing.txt]] status output errors
    list $status $output [llength [split $errors \n]] [string match *q_wake_s1_lag_fine* $errors]
} -result {1 {} 1 1}

test retention-3.2 "a garbled record fails the post" -body {
    lassign [retention_run [retention_case garbled.txt]] status output errors
    list $status $output [llength [split $errors \n]] [string match *wake_s1_aligned_coarse* $errors]
} -result {1 {} 1 1}

test retention-3.3 "a missing capture, tight capture or toggling record fails the post" -body {
    set results {}
    foreach name {cap_q2_s1_lead_coarse cap_q1_s0_lag_tight toggle_vgndv_high_s0_toggle_coarse recovery_floor} {
        lassign [retention_run [retention_write [retention_without [retention_with {}] [list $name]]]] status output errors
        lappend results $status $output [string match "*raw record $name is missing" $errors]
    }
    set results
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}

test retention-3.4 "a capture edge away from its recovery time fails the post" -body {
    set raw [retention_with [retention_recovery [retention_with {}] 2e-9 0]]
    set results {}
    foreach {name value pattern} {capture_s0_lag_coarse 2.001e-9 "*capture_s0_lag_coarse is 2.001e-9, expected 2e-9"
            capture_s1_aligned_tight 2e-9 "*capture_s1_aligned_tight is 2e-9, expected 1.4e-9"
            recovery_tight 1.5e-9 "*tight recovery time 1.5e-9 s is not 0.7 of 2e-9 s"} {
        lassign [retention_run [retention_write [dict replace $raw $name $value]]] status output errors
        lappend results $status $output [string match $pattern $errors]
    }
    set results
} -result {1 {} 1 1 {} 1 1 {} 1}

test retention-3.5 "a recovery time below the floor fails the post" -body {
    set raw [retention_with {}]
    lassign [retention_run [retention_write [retention_with [retention_recovery $raw 2e-9 2.001e-9]]]] status output errors
    list $status $output [string match "*recovery time 2e-9 s is below the search's floor 2.001e-9 s" $errors]
} -result {1 {} 1}

test retention-3.6 "a toggling window that high ends below low, or of no length, fails the post" -body {
    set results {}
    foreach overrides [list [retention_toggle s0_toggle_coarse 1.3 1.29 0.8 0.8] {toggle_span_s1_toggle_coarse 0}] {
        lassign [retention_run [retention_write [retention_with $overrides]]] status output errors
        lappend results $status $output
    }
    set results
} -result {1 {} 1 {}}

test retention-3.7 "a usage other than run or reduce FOLDER fails" -body {
    set results {}
    foreach arguments {{} {reduce} {run extra} {post folder}} {
        lassign [retention_exec $arguments] status output errors
        lappend results $status [string match "retention: usage:*" $errors]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# wake without a crossing
test retention-4.1 "a stored 1 short of its rail prints every figure, wake_ns without a value" -body {
    set raw [retention_unreached 1 1.37132 {q_wake_s1_aligned_coarse 1.07866}]
    lassign [retention_run [retention_write $raw]] status output errors
    set figures [retention_printed $output]
    list $status [dict size $figures] [dict get $figures wake_ns] [dict get $figures q1_frac_min] \
        [llength [split $errors \n]] [string match "*no wake delay for wake_s1_aligned_coarse:*1.371 V, against 1.62 V" $errors]
} -result {0 14 nan 0.5992555556 1 1}

test retention-4.2 "wake_ns has no value whichever stored value stops short" -body {
    set results {}
    foreach {stored near} {0 0.3 1 1.5} {
        lassign [retention_run [retention_write [retention_unreached $stored $near]]] status output errors
        lappend results $status [dict get [retention_printed $output] wake_ns] \
            [string match "*no wake delay for wake_s${stored}_aligned_coarse:*" $errors]
    }
    set results
} -result {0 nan 1 0 nan 1}

test retention-4.3 "a case that reached its rail without a wake record fails the post" -body {
    set raw [retention_without [retention_with {}] wake_s1_aligned_coarse]
    lassign [retention_run [retention_write $raw]] status output errors
    list $status $output [string match "*raw record wake_s1_aligned_coarse is missing" $errors]
} -result {1 {} 1}

test retention-4.4 "a wake record for a case that stopped short fails the post" -body {
    set raw [retention_with {reached_s0_aligned_coarse 0}]
    lassign [retention_run [retention_write $raw]] status output errors
    list $status $output [string match "*wake_s0_aligned_coarse is written*" $errors]
} -result {1 {} 1}

test retention-4.5 "a reached flag other than 0 or 1 fails the post" -body {
    set results {}
    foreach flag {0.5 2} {
        lassign [retention_run [retention_write [retention_with [list reached_s1_aligned_coarse $flag]]]] status output errors
        lappend results $status $output [string match "*reached_s1_aligned_coarse is $flag, expected 0 or 1" $errors]
    }
    set results
} -result {1 {} 1 1 {} 1}

test retention-4.6 "a missing reached or q_near record fails the post" -body {
    set results {}
    foreach name {reached_s0_aligned_coarse q_near_s1_aligned_coarse} {
        lassign [retention_run [retention_write [retention_without [retention_with {}] [list $name]]]] status output errors
        lappend results $status $output [string match "*raw record $name is missing" $errors]
    }
    set results
} -result {1 {} 1 1 {} 1}

test retention-4.7 "a lost capture prints every figure with captured 0 and names the case" -body {
    set raw [retention_with [concat [retention_captures] [retention_capture s0_lead_coarse 1.8 1.7]]]
    lassign [retention_run [retention_write $raw]] status output errors
    list $status [dict get [retention_printed $output] captured] \
        [string match "*no capture in s0_lead_coarse: second flop at 1.7 V, not within 0.18 V of 0 V" $errors]
} -result {0 0 1}

# the Liberty value and the rule table
test retention-6.1 "the recovery time of a scalar recovery_rising group of SLEEP on CLK" -body {
    retention::liberty_recovery [file join $retention_cases recovery.lib]
} -result 1.25

test retention-6.2 "a Liberty without the group, or with it on SLEEPB only, fails" -body {
    set results {}
    foreach name {recovery_missing.lib recovery_sleepb.lib} {
        lappend results [catch {retention::liberty_recovery [file join $retention_cases $name]} message] \
            [string match "*has 0 recovery_rising groups of SLEEP on CLK, expected 1" $message]
    }
    set results
} -result {1 1 1 1}

test retention-6.3 "two groups, a table, a garbled value or another time unit fails" -body {
    set results {}
    foreach {name pattern} {recovery_two.lib "*has 2 recovery_rising*" recovery_table.lib "*is not one number: \"1.25, 1.5\""
            recovery_garbled.lib "*is not one number: \"1.2S\"" recovery_unit.lib "*the time unit is not 1ns"} {
        lappend results [catch {retention::liberty_recovery [file join $retention_cases $name]} message] \
            [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test retention-6.14 "a Liberty cut off inside a group fails" -body {
    list [catch {retention::liberty_recovery [file join $retention_cases recovery_cut.lib]} message] \
        [string match "*recovery_cut.lib: a group opened at character * is never closed" $message]
} -result {1 1}

test retention-6.4 "a missing Liberty fails" -body {
    list [catch {retention::liberty_recovery [file join $retention_cases nothere.lib]} message] $message
} -result [list 1 "no Liberty [file join $retention_cases nothere.lib]"]

test retention-6.5 "the capture parameters of a recovery time, and one below the floor fails" -body {
    set floor [retention::rule recovery_floor]
    set high [retention::rule recovery_high]
    list [expr {[retention::capture_params 2.0] eq [format ".param recovery=2n recovery_tight=1.4n recovery_floor=%gn recovery_high=%gn" $floor $high]}] \
        [catch {retention::capture_params [expr {$floor - 0.01}]} message] [string match "*below the search's floor*" $message]
} -result {1 1 1}

test retention-6.6 "a rule table without recovery_floor or recovery_tolerance fails" -body {
    retention::rule gmin
    set results {}
    foreach name {recovery_floor recovery_tolerance} {
        set saved $::template::table
        dict unset ::template::table $name
        lappend results [catch {retention::rule $name} message] $message
        set ::template::table $saved
    }
    set results
} -result {1 {rule table: no entry recovery_floor} 1 {rule table: no entry recovery_tolerance}}

test retention-6.7 "a garbled rule table fails the bench" -body {
    set folder [retention_scratch]
    file mkdir [file join $folder tech]
    set text [retention_read [file join $retention_root tech template.tcl]]
    if {![regsub -line {^(\s*recovery_high\s+)\S+$} $text {\1five} text]} {
        error "no recovery_high line in tech/template.tcl"
    }
    set channel [open [file join $folder tech template.tcl] w]
    puts -nonewline $channel $text
    close $channel
    set child [interp create]
    $child eval [list set argv {}]
    $child eval [list source $retention_post]
    $child eval [list set retention::root $folder]
    set result [list [catch {$child eval retention::rule recovery_high} message] $message]
    interp delete $child
    set result
} -result {1 {rule table: recovery_high is not a number (five)}}

test retention-6.8 "the command fails without signoff's settings or without the corner's Liberty" -body {
    set folder [retention_scratch]
    set header [file join $folder header.spice]
    set netlist [file join $folder cells.spice]
    set settings [list SIGNOFF_DIR $folder SIGNOFF_CORNER nocorner SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]
    set results {}
    lassign [retention_exec run [dict replace $settings SIGNOFF_HEADER ""]] status output errors
    lappend results $status $output $errors
    lassign [retention_exec run $settings] status output errors
    lappend results $status $output [string match "retention: no Liberty *mistack_nocorner.lib" $errors] \
        [file exists [file join $folder run.sp]]
} -result {1 {} {retention: SIGNOFF_HEADER is not set} 1 {} 1 0}

test retention-6.9 "the command's deck: a title, signoff's header and netlist, the capture times, then the bench" -body {
    set folder [retention_scratch]
    set lines [list ".include /run/header.spice" ".include /run/cells.spice" [retention::capture_params 2.0]]
    retention::write_deck $folder "retention at tt_025C_1v80" $lines [retention::body coarse]
    set deck [split [retention_read [file join $folder run.sp]] \n]
    list [lrange $deck 0 3] [expr {[join [lrange $deck 4 end] \n] eq "[retention::body coarse]\n"}] \
        [string match "*set num_threads=1*" [retention_read [file join $folder .spiceinit]]]
} -result [list [list "* retention at tt_025C_1v80" ".include /run/header.spice" ".include /run/cells.spice" [retention::capture_params 2.0]] 1 1]

# the bench's lists and flops in one of its runs
proc retention_lists {deck} {
    set lists {}
    foreach name {orders skews toggles tights finer grains steps own} {
        regexp -line "^set $name = \\((.*)\\)\$" $deck -> list
        lappend lists [string trim $list]
    }
    list $lists [regexp -all -inline -line {^x\S+} $deck]
}

test retention-6.10 "the three runs: D still at the bench's step, at a tenth of it, and toggling" -body {
    lmap run {coarse fine toggling} {retention_lists [retention::body $run]}
} -result {{{{aligned lag lead aligned lag} {0 2n -2n 0 2n} {0 0 0 0 0} {0 0 0 1 1} {1 1 1 0 0} coarse 1u 1} {xdut xfirst xsecond}} {{{aligned lag lead} {0 2n -2n} {0 0 0} {0 0 0} {1 1 1} fine 100n 0} xdut} {{toggle 0 1 0 0 coarse 1u 1} {xfirst xsecond}}}

test retention-6.11 "a run the bench does not have fails" -body {
    list [catch {retention::body nothing} message] $message
} -result {1 {no run nothing of the bench}}

test retention-6.12 "the bound of a row, and a missing row or a bound that is not a number, from a TOML file" -body {
    global retention_cases
    set results [list [bench::spec_limit [file join $retention_cases settled.toml] settled max]]
    foreach {name pattern} {settled_missing.toml "*: 0 * rows named settled, expected 1"
            settled_garbled.toml "*: row settled has no number max"} {
        lappend results [catch {bench::spec_limit [file join $retention_cases $name] settled max} message] \
            [string match $pattern $message]
    }
    set results
} -result {0.25 1 1 1 1}

test retention-6.13 "an ngspice run that logs an error, fails a measure or has no deck fails" -body {
    global retention_cases
    set results {}
    foreach {name pattern} {passing.sp "" failing.sp "ngspice on failing.sp: 'Error: measure  late  find(AT) : out of interval'*"
            nothere.sp "ngspice on nothere.sp*"} {
        set folder [retention_scratch]
        foreach deck {passing.sp failing.sp} {
            file copy [file join $retention_cases $deck] $folder
        }
        if {[catch {bench::ngspice $folder $name run.log} message]} {
            lappend results [string match $pattern $message]
        } else {
            lappend results [file exists [file join $folder early.raw]]
        }
    }
    set results
} -result {1 1 1}

# the aligned and the lagging case with stored 1 at tt, on the extracted netlist, run once for
# the checks below
proc retention_simulate {} {
    global retention_root retention_simulated retention_recovery
    if {[info exists retention_simulated]} {
        return $retention_simulated
    }
    set deck [retention_read [file join $retention_root bench retention.sp]]
    set deck [join [lrange [split $deck \n] 1 end] \n]
    foreach {name list} {values {0 1} orders {aligned lag} skews {0 2n} toggles {0 0} tights {0 0} finer {0 0}
            grains {coarse} steps {1u}} {
        if {[regsub -line "^set $name = .*\$" $deck "set $name = ( $list )" deck] != 1} {
            error "no single 'set $name' line in bench/retention.sp"
        }
    }
    set folder [retention_scratch]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* retention, two cases at tt"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".option gmin=1e-15"
    puts $channel ".temp 25"
    puts $channel ".param vdd=1.8"
    puts $channel ".include [file join $retention_root build extracted mistack_dff_ds_1.spice]"
    puts $channel [retention::capture_params $retention_recovery]
    puts $channel $deck
    close $channel

    # the ngspice settings of the sign-off runs; numdgt sets the digits of wrdata
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $channel

    bench::ngspice $folder run.sp run.log
    set raw [bench::read_raw [file join $folder retention.raw]]
    set rows {}
    foreach line [lrange [split [string trim [retention_read [file join $folder wake_s0_aligned_coarse.txt]]] \n] 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "cannot read waveform line '$line'"
        }
        lappend rows $line
    }
    set captures {}
    foreach case {s1_aligned_coarse s1_lag_coarse} {
        set path [file join $folder capture_$case.txt]
        set lines [split [string trim [retention_read $path]] \n]
        if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(sleep) v(sleepb) v(cap) v(q1) v(q2)}} {
            error "$path names the columns '[lindex $lines 0]'"
        }
        set capture {}
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != 6 || ![string is double -strict [lindex $line 0]]} {
                error "cannot read waveform line '$line'"
            }
            lappend capture $line
        }
        dict set captures $case $capture
    }
    set retention_simulated [list $raw $rows $captures]
}

# first crossing of a level after a time, by linear interpolation; column 1 is SLEEP, 2 is Q
proc retention_crossing {rows column level sense after} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after} {
            lassign $previous time0 value0
            if {($sense eq "rise" && $value0 < $level && $value >= $level)
                    || ($sense eq "fall" && $value0 > $level && $value <= $level)} {
                return [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $sense crossing of $level"
}

proc retention_at {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        if {$previous ne "" && $now >= $time} {
            lassign $previous then before
            set value [lindex $row $column]
            return [expr {$before + ($value - $before) * ($time - $then) / ($now - $then)}]
        }
        set previous [list $now [lindex $row $column]]
    }
    error "time $time is outside the waveform"
}

# last crossing of a level after a time, by linear interpolation, or "" if there is none
proc retention_last_crossing {rows column level sense after} {
    set previous {}
    set last {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after} {
            lassign $previous time0 value0
            if {($sense eq "rise" && $value0 < $level && $value >= $level)
                    || ($sense eq "fall" && $value0 > $level && $value <= $level)} {
                set last [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    return $last
}

# the waveform is that of a stored 0 with SLEEPB aligned, whose Q sleeps on VGNDV, outside the
# band of a tenth of vdd, so its wake delay runs from SLEEP's fall to Q's last fall into the band
test retention-5.1 "the deck's wake delay agrees with the crossing found in its waveform" -body {
    lassign [retention_simulate] raw rows
    set sleep [retention_crossing $rows 1 0.9 fall 0]
    set entry [retention_last_crossing $rows 2 0.18 fall $sleep]
    if {$entry eq ""} {
        error "Q of the waveform never falls into the band"
    }
    set delay [expr {$entry - $sleep}]
    set deck [dict get $raw wake_s0_aligned_coarse]
    if {$delay > 0 && abs($deck / $delay - 1) < 0.02} {
        return agree
    }
    format "deck %.4g ns, waveform %.4g ns" [expr {$deck * 1e9}] [expr {$delay * 1e9}]
} -result agree

test retention-5.3 "the deck's nearest Q after wake and its reached flag agree with the waveform" -body {
    lassign [retention_simulate] raw rows
    set sleep [retention_crossing $rows 1 0.9 fall 0]
    set lowest {}
    foreach row $rows {
        if {[lindex $row 0] >= $sleep && ($lowest eq "" || [lindex $row 2] < $lowest)} {
            set lowest [lindex $row 2]
        }
    }
    list [expr {abs([dict get $raw q_near_s0_aligned_coarse] - $lowest) < 1e-3}] \
        [expr {[dict get $raw reached_s0_aligned_coarse] == ($lowest <= 0.18)}]
} -result {1 1}

# a second deck of the retention flop alone at tt: it starts awake holding a 1 with D at 0 and
# CLK low, SLEEP rises and SLEEPB falls at the bench's sleep time over the bench's edge, and both
# rails are read at the bench's wake time. The bench also steps D three times in sleep and drives
# the capture chain, which the second deck leaves out; in the run of 2026-12-21 on the extracted
# cell the two differed by 9 mV (VVDD) and 7 mV (VGNDV), so each must agree within 30 mV,
# where a factor of 2 in VGNDV (some 0.24 V) or a swap of the two rails would miss by far
proc retention_rails_deck {} {
    global retention_root
    set folder [retention_scratch]
    set channel [open [file join $folder rails.sp] w]
    puts $channel [join [list "* retention rails, a second deck at tt" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file join $retention_root build extracted mistack_dff_ds_1.spice]" \
        ".option gmin=1e-15 reltol=1e-4" ".temp 25" \
        "vpwr vpwr 0 1.8" "vgnd vgnd 0 0" "vpb vpb 0 1.8" "vnb vnb 0 0" "vclk clk 0 0" "vd d 0 0" \
        "vsleep sleep 0 pwl(0 0 100n 0 100.1n 1.8)" "vsleepb sleepb 0 pwl(0 1.8 100n 1.8 100.1n 0)" \
        "xdut clk d sleep sleepb q vpwr vgnd vpb vnb mistack_dff_ds_1" \
        ".nodeset v(xdut.s)=1.8 v(xdut.sb)=0 v(q)=1.8 v(xdut.m)=0 v(xdut.mb)=1.8 v(xdut.vvdd)=1.8\
            v(xdut.vgndv)=0 v(xdut.vvddx)=1.8 v(xdut.vgndx)=0" \
        ".control" "set num_threads=1" "tran 1n 3.0001m 0 1u" \
        "let vvdd = v(xdut.vvdd)\[length(time) - 1\]" "echo raw vvdd \$&vvdd > rails.raw" \
        "let vgndv = v(xdut.vgndv)\[length(time) - 1\]" "echo raw vgndv \$&vgndv >> rails.raw" \
        "quit" ".endc" ".end"] \n]
    close $channel
    bench::ngspice $folder rails.sp rails.log
    return [bench::read_raw [file join $folder rails.raw]]
}

test retention-5.2 "the rails at the end of sleep at tt against a second deck" -body {
    lassign [retention_simulate] raw rows
    set second [retention_rails_deck]
    set vvdd [dict get $raw vvdd_end_s1_aligned_coarse]
    set vgndv [dict get $raw vgndv_end_s1_aligned_coarse]
    if {abs($vvdd - [dict get $second vvdd]) < 0.03 && abs($vgndv - [dict get $second vgndv]) < 0.03} {
        return near
    }
    format "bench VVDD %.3f V, VGNDV %.3f V; second deck %.3f V, %.3f V" $vvdd $vgndv \
        [dict get $second vvdd] [dict get $second vgndv]
} -result near

# In the waveform the capture edge's 50% point must follow the later of SLEEP's fall and
# SLEEPB's rise by the recovery time, within 1 ps, and Q of both flops as CLK starts to fall
# (50 ps before its 50% point) must agree with the deck's records within 1 mV.
test retention-5.4 "the capture edge and Q of the chain agree with the waveform, aligned and lagging" -body {
    global retention_recovery
    lassign [retention_simulate] raw rows captures
    set results {}
    foreach case {s1_aligned_coarse s1_lag_coarse} {
        set capture [dict get $captures $case]
        set sleep [retention_crossing $capture 1 0.9 fall 1e-3]
        set sleepb [retention_crossing $capture 2 0.9 rise 1e-3]
        set rise [retention_crossing $capture 3 0.9 rise [expr {max($sleep, $sleepb) - 1e-9}]]
        set fall [retention_crossing $capture 3 0.9 fall $rise]
        set check [expr {$fall - 50e-12}]
        lappend results [expr {abs($rise - max($sleep, $sleepb) - $retention_recovery * 1e-9) < 1e-12}] \
            [expr {abs([retention_at $capture 4 $check] - [dict get $raw cap_q1_$case]) < 1e-3}] \
            [expr {abs([retention_at $capture 5 $check] - [dict get $raw cap_q2_$case]) < 1e-3}] \
            [expr {abs($sleepb - $sleep - ($case eq "s1_lag_coarse" ? 2e-9 : 0)) < 1e-12}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

file delete -force [file join [temporaryDirectory] retention]
cleanupTests
