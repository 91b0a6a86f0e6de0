package require tcltest 2
namespace import tcltest::*

set char_root [file normalize [file join [file dirname [info script]] ..]]
set char_cases [file join $char_root tests cases char]
source [file join $char_root char lib.tcl]

proc char_case {name} {
    global char_cases
    return [file join $char_cases $name]
}

# --- the ngspice output parser

test char-parse-1 {a log with every expected result parses} -body {
    set results [char::parse [char_case ok.txt] {A.Y.0.0.fall_delay A.Y.0.0.rise_delay}]
    list [dict get $results A.Y.0.0.fall_delay] [dict get $results A.Y.0.0.rise_delay]
} -result {1.25e-11 2.5e-11}

test char-parse-2 {a measure that was never printed fails with the deck's name} -body {
    char::parse [char_case missing.txt] {A.Y.0.0.fall_delay A.Y.0.0.rise_delay}
} -returnCodes error -result {char: missing.sp: no value for A.Y.0.0.rise_delay (a measure failed or the run stopped)}

test char-parse-3 {a failed measure, an empty echo, fails with the deck's name} -body {
    char::parse [char_case failed.txt] {A.Y.0.0.fall_delay A.Y.0.0.rise_delay}
} -returnCodes error -result {char: failed.sp: cannot read 'result A.Y.0.0.rise_delay '}

test char-parse-4 {a garbled number fails with the deck's name} -body {
    char::parse [char_case garbled.txt] {A.Y.0.0.fall_delay A.Y.0.0.rise_delay}
} -returnCodes error -result {char: garbled.sp: A.Y.0.0.rise_delay is not a number (2.5e-1.1)}

test char-parse-5 {a missing log fails with the deck's name} -body {
    char::parse [char_case nothing.txt] {A.Y.0.0.fall_delay}
} -returnCodes error -result {char: nothing.sp: no ngspice output}

test char-parse-6 {an optional key may come back empty, a required one may not} -body {
    dict size [char::parse [char_case failed.txt] {A.Y.0.0.fall_delay} *.rise_delay]
} -result 2

# --- hold samples: D must reach its target before it turns back

test char-hold-1 {a hold sample at the sweep's most negative offset with the slowest slews keeps D monotonic} -body {
    set slow [lindex [char::grid constraint_slew] end]
    set d [dict get [char::sample hold 1 [lindex [char::sweep_offsets hold] end] 0.0 $slow $slow 1.8] d]
    set times [lmap {t v} $d {set t}]
    expr {$times eq [lsort -real $times]}
} -result 1

test char-hold-2 {a hold sample whose D would turn back before its target is refused} -body {
    set slow [lindex [char::grid constraint_slew] end]
    char::sample hold 1 -3.0e-9 0.0 $slow $slow 1.8
} -returnCodes error -match glob -result {char: a hold sample at -3e-09 s turns D back before it reaches its target}

# --- the run: a stand-in for ngspice writes a result line in two pieces around a message, as
# ngspice does when a model warning of a transient falls on a flush of its buffered output

test char-run-1 {messages go to a file of their own, so a result line stays whole, and sourced decks lie beside the deck} -setup {
    set bin [file join [temporaryDirectory] char_run_bin]
    set folder [file join [temporaryDirectory] char_run]
    file mkdir $bin $folder
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\nprintf 'result a.b 1.2'\nprintf '\\nWarning: Eta0 is negative.\\n' >&2\nprintf '5e-10\\n'"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
} -body {
    set log [char::run [file join $folder split.sp] {{* split}} {split.recovery.sp {{* chains} .end}}]
    set channel [open [file rootname $log].err r]
    set message [string trim [read $channel]]
    close $channel
    list [char::parse $log a.b] $message [file exists [file join $folder split.recovery.sp]]
} -cleanup {
    set env(PATH) $path
    file delete -force $bin $folder
} -result {{a.b 1.25e-10} {Warning: Eta0 is negative.} 1}

# --- the constraint search, on a model of a flop in place of ngspice: a sample at an offset at or
# above the search's threshold captures with a CLK-to-Q of 100 ps times 1 + 0.1 exp(-(offset -
# threshold) / 50 ps), so exactly 10% push-out at the threshold; below it the flop fails. A
# threshold {wall OFFSET RATIO} is a step instead: 100 ps at or above OFFSET, RATIO times 100 ps
# below it, with Q always settled. A wake chain (thresholds recovery.aligned and recovery.late)
# captures at or above its threshold and keeps its stored values below it; its stored nodes start
# at their sleeping levels, but for the one named by lost

namespace eval charmodel {
    variable thresholds {}
    variable lost {}
    variable plans {}
}

proc charmodel::threshold {kind} {
    variable thresholds
    return [dict get $thresholds $kind]
}

proc charmodel::constraint_session {cell corner netlist plan title} {
    return [list $plan {} 1 {}]
}

proc charmodel::wake {results name k value works} {
    variable lost
    set rail [expr {$value ? 1.8 : 0.0}]
    set other [expr {$value ? 0.0 : 1.8}]
    dict set results $name.$k.q1 [expr {$works ? $other : $rail}]
    dict set results $name.$k.q2 [expr {$works ? $rail : $other}]
    foreach {flop node bit} [char::recovery_nodes mistack_dff_ds_1 $value] {
        set key $name.$k.$flop.$node
        set level [char::sleep_level [expr {$key eq $lost ? !$bit : $bit}] 1.8]
        dict set results $key $level
    }
    return $results
}

proc charmodel::session {folder name deck keys transients {optional ""} {files {}}} {
    variable plans
    lappend plans $name $deck
    set results {}
    foreach {search offsets} $deck {
        lassign $search name kind value order
        set k 0
        foreach offset $offsets {
            if {$kind eq "recovery"} {
                set results [wake $results $name $k $value [expr {$offset >= [threshold recovery.$order]}]]
                incr k
                continue
            }
            set threshold [threshold $kind]
            if {[lindex $threshold 0] eq "wall"} {
                lassign $threshold - wall ratio
                set captured [expr {$offset >= $wall ? 1.0 : $ratio}]
                dict set results $name.$k.tcq [expr {100e-12 * $captured}]
                dict set results $name.$k.q [expr {$value ? 1.8 : 0.0}]
            } elseif {$offset >= $threshold} {
                dict set results $name.$k.tcq [expr {100e-12 * (1 + 0.1 * exp(-($offset - $threshold) / 50e-12))}]
                dict set results $name.$k.q [expr {$value ? 1.8 : 0.0}]
            } else {
                dict set results $name.$k.q [expr {$value ? 0.0 : 1.8}]
            }
            incr k
        }
    }
    return $results
}

proc charmodel::search {thresholds {cell mistack_dff_1} {lost ""}} {
    set charmodel::thresholds $thresholds
    set charmodel::lost $lost
    set charmodel::plans {}
    rename ::char::constraint_session ::charmodel::real_constraint_session
    rename ::char::session ::charmodel::real_session
    interp alias {} ::char::constraint_session {} ::charmodel::constraint_session
    interp alias {} ::char::session {} ::charmodel::session
    try {
        return [char::constraints $cell tt_025C_1v80 [char_case dff.spice] [temporaryDirectory]]
    } finally {
        interp alias {} ::char::constraint_session {}
        interp alias {} ::char::session {}
        rename ::charmodel::real_constraint_session ::char::constraint_session
        rename ::charmodel::real_session ::char::session
    }
}

test char-search-1 {a negative setup is found as negative, at or above the threshold} -body {
    set found [dict get [charmodel::search {setup -0.25e-9 hold 0.05e-9 high 0.3e-9 low 0.3e-9}] setup.1.0.0]
    list [expr {$found < 0}] [expr {$found >= -0.25e-9}] [expr {$found < -0.2e-9}]
} -result {1 1 1}

test char-search-2 {a hold past the last offset of its window fails} -body {
    charmodel::search {setup 0.2e-9 hold -1.51e-9 high 0.3e-9 low 0.3e-9}
} -returnCodes error -result {char: mistack_dff_1 tt_025C_1v80: hold.1.0.0 still passes at -1.5e-9, past its window}

test char-search-3 {a hold just inside the last offset of its window is found} -body {
    set found [dict get [charmodel::search {setup 0.2e-9 hold -1.49e-9 high 0.3e-9 low 0.3e-9}] hold.0.2.2]
    list [expr {$found >= -1.49e-9}] [expr {$found <= -1.0e-9}]
} -result {1 1}

test char-search-4 {a setup harder than the easiest offset fails} -body {
    charmodel::search {setup 3.01e-9 hold 0.05e-9 high 0.3e-9 low 0.3e-9}
} -returnCodes error -result {char: mistack_dff_1 tt_025C_1v80: setup.1.0.0 fails at its easiest offset 3.0e-9}

test char-search-5 {a sample passes at 10% push-out and fails just past it} -body {
    set results {s.0.tcq 110e-12 s.0.q 1.8 s.1.tcq 110.2e-12 s.1.q 1.8 s.2.q 0.0 s.3.tcq 100e-12 s.3.q 0.0}
    list [char::sample_passes $results s 0 1 1.8 100e-12] [char::sample_passes $results s 1 1 1.8 100e-12] \
        [char::sample_passes $results s 2 1 1.8 100e-12] [char::sample_passes $results s 3 1 1.8 100e-12]
} -result {1 0 0 0}

test char-search-6 {the next offset stays inside the bracket with the passing end above or below} -body {
    set a [char::next_offset {0.3e-9 1.05} {0.1e-9 1.3}]
    set b [char::next_offset {-0.3e-9 1.05} {-0.1e-9 1.3}]
    list [expr {$a > 0.1e-9 && $a < 0.3e-9}] [expr {$b > -0.3e-9 && $b < -0.1e-9}] \
        [format %.3g [expr {$a - 0.1e-9}]] [format %.3g [expr {-0.1e-9 - $b}]]
} -result {1 1 1.6e-10 1.6e-10}

test char-search-7 {in a chained sweep, D moves only in ramps of its slew, never across a sample} -body {
    set plan [list {low.0 low 0 0.01 0.01} {3.0e-9 0.8e-9 0.3e-9} {setup.1.0.0 setup 1 0.01 0.01} {3.0e-9 0.3e-9}]
    lassign [char::constraint_session mistack_dff_1 tt_025C_1v80 [char_case dff.spice] $plan sweep] deck
    set slow {}
    foreach line $deck {
        if {![regexp {^alter @vin_d\[pwl\] = \[ (.*) \]$} $line -> points]} continue
        foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
            if {$t2 eq ""} break
            if {$v1 != $v2 && $t2 - $t1 > 20e-12} {
                lappend slow [format "%.3g to %.3g" $t1 $t2]
            }
        }
    }
    set slow
} -result {}

# --- a steep wall in the push-out: the secant lands next to one end of the bracket and creeps. The
# setup sweep brackets a wall at 0.12 ns between a pass at 0.3 ns (ratio 1.0) and a fail at 0.1 ns
# (ratio 1.8); the search must end within 0.95 / 4 of that 0.2 ns bracket above the wall

test char-search-8 {a secant creeping from the passing end keeps within its bound} -body {
    set found [dict get [charmodel::search {setup {wall 0.12e-9 1.8} hold 0.05e-9 high 0.3e-9 low 0.3e-9}] setup.1.0.0]
    list [format %.6g [expr {$found * 1e9}]] [expr {$found >= 0.12e-9 && $found - 0.12e-9 <= 0.2375 * 0.2e-9}]
} -result {0.14375 1}

test char-search-9 {a secant creeping from the failing end keeps within its bound} -body {
    set found [dict get [charmodel::search {setup {wall 0.2e-9 1.125} hold 0.05e-9 high 0.3e-9 low 0.3e-9}] setup.1.0.0]
    list [format %.6g [expr {$found * 1e9}]] [expr {$found >= 0.2e-9 && $found - 0.2e-9 <= 0.2375 * 0.2e-9}]
} -result {0.22 1}

test char-search-10 {a bracket at the widest takes the secant, one just wider is halved, either end above} -body {
    list [format %.4g [char::next_offset {0.3e-9 1.05} {0.1e-9 1.3} 0.2e-9]] \
        [format %.4g [char::next_offset {0.3e-9 1.05} {0.1e-9 1.3} 0.199e-9]] \
        [format %.4g [char::next_offset {0.1e-9 1.05} {0.3e-9 1.3} 0.2e-9]] \
        [format %.4g [char::next_offset {0.1e-9 1.05} {0.3e-9 1.3} 0.199e-9]]
} -result {2.6e-10 2e-10 1.4e-10 2e-10}

test char-search-11 {a secant toward another target lands where the measure reaches it} -body {
    list [format %.4g [char::next_offset {1.5e-9 0.0} {0.8e-9 1.0} 0.7e-9 0.1]] \
        [format %.4g [char::next_offset {1.5e-9 0.0} {0.8e-9 1.0} 0.69e-9 0.1]]
} -result {1.43e-09 1.15e-09}

# --- the wake recovery of CLK on SLEEP, on the model: the sweep steps down from 3 ns over the
# floor, so a threshold between 1.5 and 0.8 ns is found less than 0.95 / 4 of that 0.7 ns
# bracket above it

proc charmodel::wake_search {aligned late {lost ""}} {
    search [list setup 0.2e-9 hold 0.05e-9 high 0.3e-9 low 0.3e-9 recovery.aligned $aligned recovery.late $late] \
        mistack_dff_ds_1 $lost
}

proc charmodel::wake_samples {session} {
    variable plans
    set count 0
    foreach {search offsets} [dict get $plans $session] {
        if {[lindex $search 1] eq "recovery"} {
            incr count [llength $offsets]
        }
    }
    return $count
}

test char-recovery-1 {a wake threshold is found at or above it, within the bound of its bracket} -body {
    set found [charmodel::wake_search 1.0e-9 0.3e-9]
    set value [dict get $found recovery.1.aligned]
    list [format %.6g [expr {$value * 1e9}]] [expr {$value >= 1.0e-9 && $value - 1.0e-9 <= 0.2375 * 0.7e-9}] \
        [format %.6g [expr {[dict get $found recovery.0.late] * 1e9}]]
} -result {1.115 1 0.335}

test char-recovery-2 {a wake that fails at the easiest offset, just past the window, fails} -body {
    charmodel::wake_search 3.01e-9 0.3e-9
} -returnCodes error -result {char: mistack_dff_ds_1 tt_025C_1v80: recovery.1.aligned fails at its easiest offset 3e-9}

test char-recovery-3 {a wake just inside the window is found} -body {
    set value [dict get [charmodel::wake_search 0.3e-9 2.99e-9] recovery]
    list [expr {$value >= 2.99e-9}] [expr {$value <= 3.0e-9}]
} -result {1 1}

test char-recovery-4 {SLEEPB aligned and late give the greater recovery time, in either order} -body {
    set first [charmodel::wake_search 1.0e-9 0.3e-9]
    set second [charmodel::wake_search 0.3e-9 1.0e-9]
    list [format %.6g [expr {[dict get $first recovery] * 1e9}]] [format %.6g [expr {[dict get $second recovery] * 1e9}]] \
        [expr {[dict get $first recovery] == [dict get $first recovery.0.aligned]}] \
        [expr {[dict get $second recovery] == [dict get $second recovery.1.late]}]
} -result {1.115 1.115 1 1}

test char-recovery-5 {a wake that works at every offset takes the floor and no secant sample} -body {
    set found [charmodel::wake_search -1e-9 -1e-9]
    list [dict get $found recovery] [template::get recovery_floor] [charmodel::wake_samples mistack_dff_ds_1.tt_025C_1v80.sweep] \
        [charmodel::wake_samples mistack_dff_ds_1.tt_025C_1v80.secant1]
} -result {0.0 0.0 24 0}

test char-recovery-6 {a bracketed wake takes one sample a secant session for each case} -body {
    charmodel::wake_search 1.0e-9 0.3e-9
    lmap step {1 2 3} {charmodel::wake_samples mistack_dff_ds_1.tt_025C_1v80.secant$step}
} -result {4 4 4}

test char-recovery-7 {a wake sample that started with a stored value lost fails} -body {
    charmodel::wake_search 1.0e-9 0.3e-9 recovery.0.late.2.second.sb
} -returnCodes error -result {char: mistack_dff_ds_1 tt_025C_1v80: recovery.0.late sample 2 slept with the second flop's sb at 1.800 V, off its stored value}

test char-recovery-8 {a flop without held pins gets no wake search} -body {
    set found [charmodel::search {setup 0.2e-9 hold 0.05e-9 high 0.3e-9 low 0.3e-9}]
    list [dict exists $found recovery] [charmodel::wake_samples mistack_dff_1.tt_025C_1v80.sweep] [char::recovery_cases mistack_dff_1]
} -result {0 0 {}}

test char-recovery-9 {a Q within a tenth of vdd of its rail works and one just past fails, for either value} -body {
    set results {w.0.q1 0.1799 w.0.q2 1.6201 w.1.q1 0.1801 w.1.q2 1.8 w.2.q1 0.0 w.2.q2 1.6199
        v.0.q1 1.6201 v.0.q2 0.1799 v.1.q1 1.6199 v.1.q2 0.0 v.2.q1 1.8 v.2.q2 0.1801}
    list {*}[lmap k {0 1 2} {char::recovery_works [char::recovery_margin $results w $k 1 1.8]}] \
        {*}[lmap k {0 1 2} {char::recovery_works [char::recovery_margin $results v $k 0 1.8]}]
} -result {1 0 0 1 0 0}

test char-recovery-10 {a wake sample without the second flop's Q fails} -body {
    char::recovery_margin {w.0.q1 0.0} w 0 1 1.8
} -returnCodes error -result {char: no value for w.0.q2}

test char-recovery-11 {the worst of the wake cases is the greatest, in either order, and none fails} -body {
    list [char::worst {1e-9 2e-9}] [char::worst {2e-9 1e-9}] [catch {char::worst {}} message] $message
} -result {2e-9 2e-9 1 {char: no recovery time to take the worst of}}

# the wake chains of a session: each CLK edge comes its offset after the later of SLEEP's and
# SLEEPB's 50% points, Q is read as CLK starts to fall, and every stored node has a nodeset
proc charmodel::wake_deck {offsets} {
    set plan [list {low.0 low 0 0.01 0.01} {3.0e-9}]
    foreach search [char::recovery_cases mistack_dff_ds_1] {
        lappend plan $search $offsets
    }
    char::constraint_session mistack_dff_ds_1 tt_025C_1v80 [file join $::char_root tests cases char_recovery dff_ds.spice] $plan sweep
}

proc charmodel::crossing {points level} {
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t2 eq ""} break
        if {($v1 - $level) * ($v2 - $level) < 0} {
            return [expr {$t1 + ($level - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
        }
    }
    error "no crossing of $level"
}

# the last crossing of a level by a piecewise-linear waveform
proc charmodel::last_crossing {points level} {
    set found ""
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$t2 eq ""} break
        if {($v1 - $level) * ($v2 - $level) < 0} {
            set found [expr {$t1 + ($level - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
        }
    }
    if {$found eq ""} {
        error "no crossing of $level"
    }
    return $found
}

# for each wake sample of a deck in order: its chain, the CLK edge after the later wake edge and
# SLEEPB's rise after SLEEP's fall, in ns, all at 50%; a sample sleeps first, so its wake edges
# are SLEEP's and SLEEPB's last
proc charmodel::wake_lags {deck} {
    set lags {}
    foreach line $deck {
        if {[regexp {^alter @v_(recovery_\d_\w+)_(sleep|sleepb|clk)\[pwl\] = \[ (.*) \]$} $line -> tag pin points]} {
            set edge($pin) [expr {$pin eq "clk" ? [crossing $points 0.9] : [last_crossing $points 0.9]}]
            if {$pin eq "clk"} {
                set later [expr {max($edge(sleep), $edge(sleepb))}]
                lappend lags $tag [format %.4g [expr {($edge(clk) - $later) * 1e9}]] \
                    [format %.4g [expr {($edge(sleepb) - $edge(sleep)) * 1e9}]]
            }
        }
    }
    return $lags
}

test char-recovery-12 {each wake CLK edge comes its offset after the later wake edge, for aligned and late} -body {
    lassign [charmodel::wake_deck {2e-9 0.0}] deck keys transients files
    list $transients [charmodel::wake_lags $deck]
} -result {3 {recovery_1_aligned 2 0 recovery_1_late 2 2 recovery_0_aligned 2 0 recovery_0_late 2 2 recovery_1_aligned 0 0 recovery_1_late 0 2 recovery_0_aligned 0 0 recovery_0_late 0 2}}

test char-recovery-15 {a copy that times the wake CLK edge from SLEEP alone puts the late edges 2 ns early} -setup {
    set copy [file join [temporaryDirectory] char_recovery_fault]
    file delete -force $copy
    file mkdir [file join $copy char] [file join $copy tech]
    file copy [file join $char_root char lib.tcl] [file join $copy char lib.tcl]
    file copy [file join $char_root tech template.tcl] [file join $copy tech template.tcl]
    exec patch -s -p1 -d $copy -i [file join $char_root tests faults recovery_from_sleep.patch]
    set child [interp create]
} -body {
    $child eval [list source [file join $copy char lib.tcl]]
    set plan [list {recovery.1.late recovery 1 late} {2e-9}]
    set deck [lindex [$child eval [list char::constraint_session mistack_dff_ds_1 tt_025C_1v80 \
        [file join $char_root tests cases char_recovery dff_ds.spice] $plan sweep]] 0]
    charmodel::wake_lags $deck
} -cleanup {
    interp delete $child
    file delete -force $copy
} -result {recovery_1_late 0 2}

test char-recovery-13 {Q is read as CLK starts to fall, the high phase after the edge} -body {
    set sample [char::recovery_sample late 0.4e-9 1.8]
    set clk [dict get $sample clk]
    list [format %.4g [expr {([charmodel::crossing [lrange $clk 4 end] 0.9] - [charmodel::crossing $clk 0.9]) * 1e9}]] \
        [expr {[dict get $sample check] == [lindex $clk 6]}]
} -result {5 1}

test char-recovery-14 {the wake chains load in a circuit of their own after the DUT's transients} -body {
    lassign [charmodel::wake_deck {2e-9}] deck keys transients files
    set circuit [dict get $files mistack_dff_ds_1.tt_025C_1v80.sweep.recovery.sp]
    set nodeset [lsearch -inline $circuit .nodeset*]
    set missing {}
    foreach search [char::recovery_cases mistack_dff_ds_1] {
        lassign $search name kind value
        set tag [string map {. _} $name]
        foreach {flop node bit} [char::recovery_nodes mistack_dff_ds_1 $value] {
            if {![string match "* v([char::recovery_net $tag $flop $node])=*" $nodeset]} {
                lappend missing $tag.$flop.$node
            }
        }
        foreach flop {first second} {
            foreach rail {vvdd vgndv} {
                if {![string match "* v(x${tag}_$flop.$rail)=*" $nodeset]} {
                    lappend missing $tag.$flop.$rail
                }
            }
        }
    }
    set source [lsearch $deck "source mistack_dff_ds_1.tt_025C_1v80.sweep.recovery.sp"]
    list $missing [llength [lsearch -all $circuit xdut*]] [llength [lsearch -all $circuit "x*mistack_dff_ds_1"]] \
        [expr {$source > [lindex [lsearch -all $deck "tran *"] 0]}] [llength [lsearch -all [lrange $deck $source end] "tran *"]] \
        [llength [lsearch -all $keys recovery.*]]
} -result {{} 0 8 1 1 32}

# --- the leakage states: every operating point must keep the stored value; the model session
# puts every node on its side of mid-supply, or the one named in wrong on the other side

proc charmodel::leakage_session {wrong folder name deck keys transients {optional ""}} {
    set results {}
    foreach state [char::states mistack_dff_1] {
        lassign $state state_name when levels nodes
        dict set results $state_name.power 1e-11
        foreach {node bit} $nodes {
            set value [expr {$bit ? 1.7 : 0.1}]
            if {"$state_name.$node" eq $wrong} {
                set value [expr {$bit ? 0.1 : 1.7}]
            }
            dict set results $state_name.$node $value
        }
    }
    return $results
}

proc charmodel::leakage {wrong} {
    rename ::char::session ::charmodel::real_session
    interp alias {} ::char::session {} ::charmodel::leakage_session $wrong
    try {
        return [char::leakage mistack_dff_1 tt_025C_1v80 [char_case dff.spice] [temporaryDirectory]]
    } finally {
        interp alias {} ::char::session {}
        rename ::charmodel::real_session ::char::session
    }
}

test char-leakage-1 {operating points that keep every stored value give 8 states} -body {
    expr {[llength [charmodel::leakage none]] / 3}
} -result 8

test char-leakage-2 {an operating point that lost its stored Q fails} -body {
    charmodel::leakage active.c0.d1.q1.q
} -returnCodes error -result {char: mistack_dff_1 tt_025C_1v80: state active.c0.d1.q1 lost its stored value at q (0.100 V)}

test char-leakage-3 {an operating point whose master lost its value fails} -body {
    charmodel::leakage active.c1.d0.q1.m
} -returnCodes error -result {char: mistack_dff_1 tt_025C_1v80: state active.c1.d0.q1 lost its stored value at m (0.100 V)}

# --- the worst of two: the greater of storing 1 and storing 0, in both orders

test char-worst-1 {the specify setup is the greater, whichever stored value has it} -body {
    list [char::limit {setup.1 0.2 setup.0 0.1} setup] [char::limit {setup.1 0.1 setup.0 0.2} setup] \
        [char::limit {hold.1 -0.05 hold.0 -0.01} hold] [char::limit {hold.1 -0.01 hold.0 -0.05} hold]
} -result {0.2 0.2 -0.01 -0.01}

test char-worst-2 {a missing stored value fails} -body {
    char::limit {setup.1 0.2} setup
} -returnCodes error -result {char: no setup.0 for the specify block}

# the Liberty groups that constraint_order names are judged by a second simulation, D edge by D
# edge, in tests/char_constraints.test

test char-order-2 {an unknown constraint kind fails} -body {
    char::constraint_order recovery
} -returnCodes error -result {char: no constraint kind recovery}

# --- the counts budget: at most 6 ngspice starts for each cell and corner

test char-counts-1 {6 starts for a cell and corner pass} -body {
    char::check_counts [char_case counts_6.tsv] 6
} -result {{mistack_dff_1 tt_025C_1v80} 6 {mistack_inv_1 tt_025C_1v80} 1}

test char-counts-2 {7 starts, one past the budget, fail} -body {
    char::check_counts [char_case counts_7.tsv] 6
} -returnCodes error -result {char: mistack_dff_1 tt_025C_1v80 took 7 ngspice starts, more than 6}

test char-counts-3 {a garbled count fails} -body {
    char::check_counts [char_case counts_garbled.tsv] 6
} -returnCodes error -match glob -result {char: *counts_garbled.tsv: cannot read 'mistack_dff_1*one*'}

test char-counts-4 {a missing counts file fails} -body {
    char::check_counts [char_case nothing.tsv] 6
} -returnCodes error -match glob -result {char: no counts file *nothing.tsv}

test char-counts-5 {the counts of the last characterisation keep to the budget} -body {
    dict size [char::check_counts [file join $char_root build char counts.tsv] 6]
} -result 16

cleanupTests
