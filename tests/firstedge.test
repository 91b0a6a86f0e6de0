package require tcltest 2
namespace import tcltest::*

set firstedge_root [file normalize [file join [file dirname [info script]] ..]]
set firstedge_cases [file join $firstedge_root tests cases firstedge]
set firstedge_retention [file join $firstedge_root tests cases retention]
set firstedge_count 0

source [file join $firstedge_root bench firstedge.tcl]

proc firstedge_scratch {} {
    global firstedge_count
    set folder [file join [temporaryDirectory] firstedge [incr firstedge_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a run folder from the case files of a recorded run and a case Liberty
proc firstedge_folder {prefix liberty} {
    global firstedge_cases
    set folder [firstedge_scratch]
    foreach run {probe timed} {
        file mkdir [file join $folder $run]
        file copy [file join $firstedge_cases ${prefix}_$run.txt] [file join $folder $run firstedge.raw]
    }
    file copy [file join $firstedge_cases $liberty] [file join $folder liberty.lib]
    return $folder
}

proc firstedge_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Liberty

test firstedge-1.1 "a recovery on SLEEP alone gives one constraint" -body {
    firstedge::constraints [file join $firstedge_retention recovery.lib]
} -result {SLEEP 1.25}

test firstedge-1.2 "recoveries on SLEEP's fall and SLEEPB's rise give both" -body {
    firstedge::constraints [file join $firstedge_cases both.lib]
} -result {SLEEP 0.5 SLEEPB 0.25}

test firstedge-1.3 "a Liberty without a recovery on either wake pin fails" -body {
    firstedge::constraints [file join $firstedge_retention recovery_missing.lib]
} -returnCodes error -match glob -result {*mistack_dff_ds_1 has no recovery_rising timing of SLEEP or SLEEPB on CLK}

test firstedge-1.4 "a recovery on SLEEPB with a fall_constraint, the edge that enters sleep, fails" -body {
    firstedge::constraints [file join $firstedge_retention recovery_sleepb.lib]
} -returnCodes error -match glob -result {*the recovery group of SLEEPB of mistack_dff_ds_1 has 0 rise_constraint groups, expected 1}

test firstedge-1.5 "a garbled value, two groups or a missing Liberty fails" -body {
    set results {}
    foreach {name pattern} {recovery_garbled.lib "*is not one number: \"1.2S\"" recovery_two.lib "*has 2 recovery_rising groups of SLEEP*"
            nothere.lib "no Liberty *nothere.lib"} {
        lappend results [catch {firstedge::constraints [file join $firstedge_retention $name]} message] \
            [string match $pattern $message]
    }
    set results
} -result {1 1 1 1 1 1}

# the earliest edge: the greatest over the constrained pins, in either order

test firstedge-2.1 "SLEEPB's later rise sets the earliest edge, and SLEEP's when its recovery reaches past it" -body {
    set raw {sleep_fall 1e-9 sleepb_rise 2e-9}
    lmap constraints {{SLEEP 0.5 SLEEPB 0} {SLEEP 1.5 SLEEPB 0} {SLEEPB 0 SLEEP 1.5}} {
        format %.4g [firstedge::earliest $raw $constraints]
    }
} -result {2e-09 2.5e-09 2.5e-09}

test firstedge-2.2 "a recovery on SLEEP alone ignores SLEEPB's later rise" -body {
    format %.4g [firstedge::earliest {sleep_fall 1e-9 sleepb_rise 2e-9} {SLEEP 0}]
} -result 1e-09

test firstedge-2.3 "a missing wake edge fails" -body {
    firstedge::earliest {sleep_fall 1e-9} {SLEEP 0 SLEEPB 0}
} -returnCodes error -result {raw record sleepb_rise is missing}

# the landing of the timed edge: from 0 to 5 ps after the earliest time

test firstedge-3.1 "an edge 0.01 ps early or 0.01 ps past the landing band fails, one inside passes" -body {
    set results {}
    foreach late {-0.01e-12 0 4.99e-12 5.01e-12} {
        set raw [list sleep_fall 1e-9 sleepb_rise 2e-9 clk_rise [expr {2e-9 + $late}]]
        lappend results [catch {firstedge::landed $raw {SLEEP 0 SLEEPB 0}}]
    }
    set results
} -result {1 0 0 1}

test firstedge-3.2 "the CLK input time takes off the tree's delay, and an edge that reaches the pins first fails" -body {
    list [format %.4g [firstedge::fire {fire 30e-9 clk_rise 30.5e-9} 1e-9]] \
        [catch {firstedge::fire {fire 30e-9 clk_rise 29.9e-9} 1e-9} message] $message
} -result {5e-10 1 {the capture edge reached the flop pins at 29.900 ns, not after the CLK input's 30.000 ns}}

# recorded runs

test firstedge-4.1 "the recorded tt run with the recovery on SLEEP alone loses the capture of a stored 0" -body {
    lassign [firstedge::reduce [firstedge_folder sleep_only sleep_only.lib]] figures notes
    list [dict get $figures captured] [dict get $figures probe_captured] \
        [format %.3f [dict get $figures sleepb_lag_ns]] [format %.3f [dict get $figures edge_after_sleepb_ns]] $notes
} -result {0 1 0.788 -0.787 {{no capture in the timed run, s0_edge: first flop at 0.0003495 V, not within 0.18 V of 1.8 V}}}

test firstedge-4.5 "the recorded tt run with recoveries on SLEEP and SLEEPB captures with the edge after SLEEPB's rise" -body {
    lassign [firstedge::reduce [firstedge_folder wake_pins wake_pins.lib]] figures notes
    list [dict get $figures captured] [format %.3f [dict get $figures sleepb_lag_ns]] \
        [format %.3f [dict get $figures edge_after_sleepb_ns]] $notes
} -result {1 0.835 0.004 {}}

test firstedge-4.2 "an edge timed for SLEEP alone fails the landing under a Liberty that constrains SLEEPB too" -body {
    firstedge::reduce [firstedge_folder sleep_only wake_pins.lib]
} -returnCodes error -match glob -result {the capture edge reached the flop pins -78* ps after the earliest time that the Liberty allows, outside 0 to 5.00 ps}

test firstedge-4.3 "a timed run without a record or with a garbled line fails" -body {
    set results {}
    foreach {search replace pattern} {{raw cap_q2_s1_edge} {raw other} "raw record cap_q2_s1_edge is missing"
            {raw clk_rise 8} {raw clk_rise O8} "*line *: cannot read 'raw clk_rise O8*"} {
        set folder [firstedge_folder sleep_only sleep_only.lib]
        set path [file join $folder timed firstedge.raw]
        firstedge_write $path [string map [list $search $replace] [bench::read_text $path]]
        lappend results [catch {firstedge::reduce $folder} message] [string match $pattern $message]
    }
    set results
} -result {1 1 1 1}

test firstedge-4.4 "the command prints the figures of a folder, and fails on a folder without runs" -body {
    set folder [firstedge_folder sleep_only sleep_only.lib]
    set script [file join $firstedge_root bench firstedge.tcl]
    set printed [exec tclsh $script reduce $folder 2>/dev/null]
    list [lsearch -inline [split $printed \n] captured*] [catch {exec tclsh $script reduce [firstedge_scratch]} message] \
        [string match "firstedge: no raw file *" $message]
} -result {{captured = 0} 1 1}

# a second measurement of the recorded edges and captures, from the timed run's waveform: each
# crossing by straight lines between its points

proc firstedge_wave {path} {
    set rows {}
    set names {}
    foreach line [split [bench::read_text $path] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        if {![llength $names]} {
            set names [lrange $line 1 end]
            continue
        }
        lappend rows $line
    }
    list $names $rows
}

# time of the last crossing of level by a column in a direction (rise or fall)
proc firstedge_crossing {wave name level direction} {
    lassign $wave names rows
    set column [expr {[lsearch -exact $names $name] + 1}]
    if {!$column} {
        error "no column $name"
    }
    set found ""
    set before ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$before ne ""} {
            lassign $before t0 v0
            if {$direction eq "rise" ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)} {
                set found [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set before [list $time $value]
    }
    if {$found eq ""} {
        error "$name never crosses $level in a $direction"
    }
    return $found
}

proc firstedge_value {wave name at} {
    lassign $wave names rows
    set column [expr {[lsearch -exact $names $name] + 1}]
    set before ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time >= $at && $before ne ""} {
            lassign $before t0 v0
            return [expr {$v0 + ($value - $v0) * ($at - $t0) / ($time - $t0)}]
        }
        set before [list $time $value]
    }
    error "no point of $name after $at"
}

proc firstedge_remeasure {prefix} {
    global firstedge_cases
    set wave [firstedge_wave [file join $firstedge_cases ${prefix}_wave.txt]]
    set raw [bench::read_raw [file join $firstedge_cases ${prefix}_timed.txt]]
    set half [expr {[dict get $raw vdd_s0_edge] / 2.0}]
    set start [firstedge_crossing $wave v(sleep_in) $half fall]
    set check [firstedge_crossing $wave v(check) 0.5 rise]
    set wrong {}
    foreach {record name direction} {sleep_fall v(sleep_pin) fall sleepb_rise v(sleepb_pin) rise clk_rise v(clk_pin) rise} {
        set measured [expr {[firstedge_crossing $wave $name $half $direction] - $start}]
        if {abs($measured - [dict get $raw $record]) > 0.5e-12} {
            lappend wrong "$record [dict get $raw $record] against $measured"
        }
    }
    foreach {record name} {cap_q1_s0_edge v(q1_0) cap_q2_s0_edge v(q2_0) cap_q1_s1_edge v(q1_1) cap_q2_s1_edge v(q2_1)} {
        set measured [firstedge_value $wave $name $check]
        if {abs($measured - [dict get $raw $record]) > 1e-3} {
            lappend wrong "$record [dict get $raw $record] against $measured"
        }
    }
    return $wrong
}

test firstedge-5.1 "the wake edges, the capture edge and Q at the check agree with the waveforms of both recorded runs" -body {
    list [firstedge_remeasure sleep_only] [firstedge_remeasure wake_pins]
} -result {{} {}}

cleanupTests
