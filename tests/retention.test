package require tcltest 2
namespace import tcltest::*

set retention_root [file normalize [file join [file dirname [info script]] ..]]
set retention_cases [file join $retention_root tests cases retention]
set retention_post [file join $retention_root bench retention.tcl]
set retention_extras {vvdd_sleep_v vgndv_sleep_v}
set retention_count 0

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
proc retention_all {quantity values value} {
    set overrides {}
    foreach name [retention::names $quantity $values] {
        lappend overrides $name $value
    }
    return $overrides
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

# runs a post script on a run folder; returns {exit-status stdout stderr}
proc retention_run {folder {script {}}} {
    global retention_post
    if {$script eq ""} {
        set script $retention_post
    }
    set errors [file join $folder stderr.txt]
    set status 0
    if {[catch {exec tclsh $script $folder 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [retention_read $errors]]]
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

# min and max limits of the locked rows, by figure
proc retention_limits {} {
    global retention_root
    set text [retention_read [file join $retention_root signoff mistack.limits.toml]]
    set limits {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^\s*figure\s*=\s*"retention\.([^"]+)"} $block -> figure]} continue
        foreach kind {min max} {
            if {[regexp -line "^\\s*$kind\\s*=\\s*(\\S+)" $block -> limit]} {
                dict lappend limits $figure $kind $limit
            }
        }
    }
    if {![dict size $limits]} {
        error "no retention rows in the limits file"
    }
    return $limits
}

# 1 when a row of the figure has this limit and the value misses it
proc retention_misses {figure value limit} {
    set rows [retention_limits]
    if {![dict exists $rows $figure]} {
        error "no row for $figure"
    }
    foreach {kind bound} [dict get $rows $figure] {
        if {$bound != $limit} continue
        if {$kind eq "min"} {
            return [expr {$value < $bound}]
        }
        return [expr {$value > $bound}]
    }
    error "no row of $figure with limit $limit"
}

# empty when the printed names are the locked figures and the extras, each exactly once
proc retention_name_check {output} {
    global retention_extras
    set names [dict keys [retention_printed $output]]
    set printed [llength [split [string trim $output] \n]]
    if {$printed != [llength $names]} {
        return "a name is printed twice"
    }
    set expected [lsort [concat [dict keys [retention_limits]] $retention_extras]]
    if {[lsort $names] ne $expected} {
        return "printed [lsort $names], expected $expected"
    }
    return ""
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
    list [format %.6g [retention::drift_mv_per_us [retention_with [concat $base {vvdd_pp_s0_lag_coarse 0.006 vgndv_pp_s1_lead_coarse 0.012}]]]] \
        [format %.6g [retention::drift_mv_per_us [retention_with [concat $base {vvdd_pp_s0_lag_coarse 0.012 vgndv_pp_s1_lead_coarse 0.006}]]]]
} -result {0.04 0.04}

test retention-1.6 "step_agree_mv takes the largest difference of either sign" -body {
    set base {}
    foreach coarse [retention::names q_wake] fine [retention::names q_wake {0 1} {aligned lag lead} fine] {
        lappend base $fine [dict get [retention_with {}] $coarse]
    }
    set first [retention_with [concat $base {q_wake_s0_aligned_fine 0.002382508 q_wake_s1_lead_fine 1.79422}]]
    set second [retention_with [concat $base {q_wake_s0_aligned_fine 0.005382508 q_wake_s1_lead_fine 1.79722}]]
    list [format %.6g [retention::step_agree_mv $first]] [format %.6g [retention::step_agree_mv $second]]
} -result {5 5}

test retention-1.7 "vvdd_sleep_v takes the lowest VVDD" -body {
    list [format %.6g [retention::vvdd_sleep_v [retention_with {vvdd_end_s0_lag_coarse 1.2 vvdd_end_s1_aligned_coarse 1.1}]]] \
        [format %.6g [retention::vvdd_sleep_v [retention_with {vvdd_end_s0_lag_coarse 1.1 vvdd_end_s1_aligned_coarse 1.2}]]]
} -result {1.1 1.1}

test retention-1.8 "vgndv_sleep_v takes the highest VGNDV" -body {
    list [format %.6g [retention::vgndv_sleep_v [retention_with {vgndv_end_s0_lead_coarse 0.8 vgndv_end_s1_lag_coarse 0.9}]]] \
        [format %.6g [retention::vgndv_sleep_v [retention_with {vgndv_end_s0_lead_coarse 0.9 vgndv_end_s1_lag_coarse 0.8}]]]
} -result {0.9 0.9}

# just past each limit, printed as it is
test retention-2.1 "q1_frac_min just under 0.9" -body {
    set value [retention_figure [retention_with {q_wake_s1_lead_coarse 1.61982}] q1_frac_min]
    list $value [retention_misses q1_frac_min $value 0.9]
} -result {0.8999 1}

test retention-2.2 "q0_frac_max just over 0.1" -body {
    set value [retention_figure [retention_with {q_wake_s0_lag_coarse 0.18018}] q0_frac_max]
    list $value [retention_misses q0_frac_max $value 0.1]
} -result {0.1001 1}

test retention-2.3 "margin_v just under 0.1" -body {
    set raw [retention_with [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3] {q_max_s0_lag_coarse 0.8001}]]
    set value [retention_figure $raw margin_v]
    list $value [retention_misses margin_v $value 0.1]
} -result {0.0999 1}

test retention-2.4 "margin_v just under the 0.3 stretch" -body {
    set raw [retention_with [concat [retention_all q_min 1 1.6] [retention_all q_max 0 0.3] {q_min_s1_aligned_coarse 1.1999}]]
    set value [retention_figure $raw margin_v]
    list $value [retention_misses margin_v $value 0.3]
} -result {0.2999 1}

test retention-2.5 "wake_ns just over 10" -body {
    set value [retention_figure [retention_with {wake_s1_aligned_coarse 10.001e-9}] wake_ns]
    list $value [retention_misses wake_ns $value 10]
} -result {10.001 1}

test retention-2.6 "wake_ns just over the 1 ns stretch" -body {
    set value [retention_figure [retention_with {wake_s0_aligned_coarse 0.2e-9 wake_s1_aligned_coarse 1.0001e-9}] wake_ns]
    list $value [retention_misses wake_ns $value 1]
} -result {1.0001 1}

test retention-2.7 "drift_mv_per_us just over 0.1" -body {
    set value [retention_figure [retention_with {vgndv_pp_s0_aligned_coarse 0.03003}] drift_mv_per_us]
    list $value [retention_misses drift_mv_per_us $value 0.1]
} -result {0.1001 1}

test retention-2.8 "step_agree_mv just over 10" -body {
    set value [retention_figure [retention_with {q_wake_s1_lag_fine 1.790369}] step_agree_mv]
    list $value [retention_misses step_agree_mv $value 10]
} -result {10.001 1}

# bad raw files
test retention-3.1 "a missing record fails the post" -body {
    lassign [retention_run [retention_case missing.txt]] status output errors
    list $status $output [llength [split $errors \n]] [string match *q_wake_s1_lag_fine* $errors]
} -result {1 {} 1 1}

test retention-3.2 "a garbled record fails the post" -body {
    lassign [retention_run [retention_case garbled.txt]] status output errors
    list $status $output [llength [split $errors \n]] [string match *wake_s1_aligned_coarse* $errors]
} -result {1 {} 1 1}

# names against the locked rows
test retention-4.1 "the post prints the locked figures and the extras" -body {
    lassign [retention_run [retention_case tt.txt]] status output errors
    list $status $errors [retention_name_check $output]
} -result {0 {} {}}

test retention-4.2 "a renamed figure fails the name check" -body {
    set folder [retention_scratch]
    file copy $retention_post [file join $folder retention.tcl]
    file copy [file join $retention_root bench lib.tcl] [file join $folder lib.tcl]
    exec patch -s [file join $folder retention.tcl] [file join $retention_root tests faults retention_renamed.patch]
    lassign [retention_run [retention_case tt.txt] [file join $folder retention.tcl]] status output errors
    list $status [string match "printed *wake_delay_ns*" [retention_name_check $output]]
} -result {0 1}

# one aligned case with stored 1 at tt, on the extracted netlist, run once for both checks
proc retention_simulate {} {
    global retention_root retention_simulated
    if {[info exists retention_simulated]} {
        return $retention_simulated
    }
    set deck [retention_read [file join $retention_root bench retention.sp]]
    set deck [join [lrange [split $deck \n] 1 end] \n]
    foreach {name list} {values {1} orders {aligned} skews {0} grains {coarse} steps {1u}} {
        if {[regsub -line "^set $name = .*\$" $deck "set $name = ( $list )" deck] != 1} {
            error "no single 'set $name' line in bench/retention.sp"
        }
    }
    set folder [retention_scratch]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* retention, one case at tt"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".option gmin=1e-15"
    puts $channel ".temp 25"
    puts $channel ".param vdd=1.8"
    puts $channel ".include [file join $retention_root build extracted mistack_dff_ds_1.spice]"
    puts $channel $deck
    close $channel

    # the ngspice settings of the sign-off runs; numdgt sets the digits of wrdata
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $channel

    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    set raw [bench::read_raw [file join $folder retention.raw]]
    set rows {}
    foreach line [lrange [split [string trim [retention_read [file join $folder wake_s1_aligned_coarse.txt]]] \n] 1 end] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "cannot read waveform line '$line'"
        }
        lappend rows $line
    }
    set retention_simulated [list $raw $rows]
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

test retention-5.1 "the deck's wake delay agrees with the crossing found in its waveform" -body {
    lassign [retention_simulate] raw rows
    set sleep [retention_crossing $rows 1 0.9 fall 0]
    set delay [expr {[retention_crossing $rows 2 1.62 rise $sleep] - $sleep}]
    set deck [dict get $raw wake_s1_aligned_coarse]
    if {abs($deck / $delay - 1) < 0.02} {
        return agree
    }
    format "deck %.4g ns, waveform %.4g ns" [expr {$deck * 1e9}] [expr {$delay * 1e9}]
} -result agree

# hand estimate: VVDD one body-biased nfet threshold (about 0.5 V) below VPWR, VGNDV one
# pfet threshold (about 0.55 V) above VGND; each rail's distance from its own supply must fall
# within 0.75 to 1.4 times the estimate
test retention-5.2 "the settled rails at tt against a hand estimate" -body {
    lassign [retention_simulate] raw rows
    set vvdd [dict get $raw vvdd_end_s1_aligned_coarse]
    set vgndv [dict get $raw vgndv_end_s1_aligned_coarse]
    set header [expr {(1.8 - $vvdd) / 0.5}]
    set footer [expr {$vgndv / 0.55}]
    if {$header > 0.75 && $header < 1.4 && $footer > 0.75 && $footer < 1.4} {
        return near
    }
    format "VVDD %.3f V, VGNDV %.3f V" $vvdd $vgndv
} -result near

file delete -force [file join [temporaryDirectory] retention]
cleanupTests
