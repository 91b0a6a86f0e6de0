package require tcltest 2
namespace import tcltest::*

# setup and hold of the flops at tt_025C_1v80 against a second simulation with decks of their own:
# at one point of each table the Liberty value must pass the 10% push-out definition, and the
# value one step of the search's resolution harder must fail

set recheck_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $recheck_root tests liberty.tcl]
source [file join $recheck_root char lib.tcl]

namespace eval recheck {
    variable root $::recheck_root
    variable cases [file join $::recheck_root tests cases char_constraints]
    variable lib [file join $::recheck_root build char lib mistack_tt_025C_1v80.lib]
    variable swapped [file join [tcltest::temporaryDirectory] char_constraints_swapped.lib]
    variable count 0
    variable outcomes {}

    # the point checked is CLK slew 0.5 ns and D slew 0.01 ns (row 1, column 0). At row 0 the
    # hold rise and fall of mistack_dff_1 lie within two steps of each other, too close for a swap
    # of the two to fail with any margin.
    variable row 1
    variable column 0
}

# Liberty groups and the value each stores: a setup's D edge goes into the stored value before
# CLK rises, a hold's D edge comes out of it after CLK rises
proc recheck::groups {} {
    return {setup rise_constraint 1 setup fall_constraint 0 hold rise_constraint 0 hold fall_constraint 1}
}

proc recheck::table {lib cell kind group} {
    variable row
    variable column
    set body [libread::timing $lib $cell D CLK ${kind}_rising]
    return [expr {[libread::entry $body $group $row $column] * 1e-9}]
}

# the search's resolution at an offset: the table value lies less than 0.95 / 4 of the sweep's
# bracket above the threshold, the bracket being the two sweep offsets around it
proc recheck::step {kind offset} {
    set offsets [char::sweep_offsets $kind]
    foreach above [lrange $offsets 0 end-1] below [lrange $offsets 1 end] {
        if {$offset <= $above + 1e-15 && $offset > $below + 1e-15} {
            return [expr {0.2375 * ($above - $below)}]
        }
    }
    error "$kind offset [format %.4g $offset] lies outside the sweep from [lindex $offsets 0] to [lindex $offsets end]"
}

# ramp of a 20% to 80% slew in ns, as a full swing in seconds
proc recheck::ramp {slew} {
    return [expr {$slew / 0.6 * 1e-9}]
}

# one transient for each sample {kind value offset}. Edge A at 0.5 ns stores the opposite of value
# and edge B 8 ns later must store value. For a setup, D changes to value offset before edge B. For a
# hold, D changes to value while CLK is low and back offset after edge B. Offsets are taken between
# 50% points, and Q is checked 0.2 ns before CLK would fall again.
proc recheck::deck {cell samples} {
    variable root
    variable row
    variable column
    set netlist [file join $root build extracted $cell.spice]
    if {![regexp -line "^\\.subckt $cell (.*)$" [libread::text $netlist] -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set vdd 1.8
    set lines [list "* setup and hold check of $cell at tt_025C_1v80" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" \
        ".option gmin=[template::get gmin] reltol=1e-4 trtol=1" \
        ".temp 25"]
    set nets {}
    foreach port $ports {
        set net [string tolower $port]
        lappend nets $net
        switch -- $port {
            VPWR - VPB - SLEEPB {lappend lines "v$net $net 0 $vdd"}
            VGND - VNB - SLEEP - CLK - D {lappend lines "v$net $net 0 0"}
            Q {}
            default {error "$cell: no source for port $port"}
        }
    }
    lappend lines "xdut $nets $cell" "cq q 0 [expr {[template::get load_1] * 1e-15}]"

    set rc [ramp [template::get constraint_slew_[expr {$row + 1}]]]
    set rd [ramp [template::get constraint_slew_[expr {$column + 1}]]]
    set a 0.5e-9
    set b [expr {$a + 8e-9}]
    set middle [expr {$b + $rc / 2.0}]
    set check [expr {$b + 3.8e-9}]
    set clk [list 0 0 $a 0 [expr {$a + $rc}] $vdd [expr {$a + 4e-9}] $vdd [expr {$a + 4e-9 + $rc}] 0 \
        $b 0 [expr {$b + $rc}] $vdd]
    # trtol=1 with steps of at most 10 ps keeps CLK-to-Q within 0.5 ps of a run with 2 ps steps and
    # reltol 1e-5. That matters because a smooth push-out leaves the table value within a few tenths
    # of a percent of the 10% limit.
    set control [list ".control" "set num_threads=1"]
    set n 0
    foreach sample $samples {
        lassign $sample kind value offset
        set start [expr {$value ? 0 : $vdd}]
        set target [expr {$value ? $vdd : 0}]
        if {$kind eq "setup"} {
            set change [expr {$middle - $offset - $rd / 2.0}]
            set d [list 0 $start $change $start [expr {$change + $rd}] $target]
        } else {
            set change [expr {$a + 4e-9 + $rc}]
            set back [expr {$middle + $offset - $rd / 2.0}]
            set d [list 0 $start $change $start [expr {$change + $rd}] $target \
                $back $target [expr {$back + $rd}] $start]
        }
        set edge [expr {$value ? "rise" : "fall"}]
        set after [expr {$b - 0.5e-9}]
        lappend control \
            "alter @vclk\[pwl\] = \[ $clk \]" \
            "alter @vd\[pwl\] = \[ $d \]" \
            "tran 5e-12 [expr {$check + 0.1e-9}] 0 10e-12" \
            "meas tran tcq_$n trig v(clk) val=[expr {$vdd / 2}] rise=1 td=$after targ v(q) val=[expr {$vdd / 2}] $edge=1 td=$after" \
            "meas tran q_$n find v(q) at=$check" \
            "echo \"result tcq_$n \$&tcq_$n\"" \
            "echo \"result q_$n \$&q_$n\""
        incr n
    }
    lappend control "quit" ".endc" ".end"
    return [concat $lines $control]
}

# CLK-to-Q (empty where Q never crossed) and the final Q of each of count samples, from a log
proc recheck::parse {log count} {
    set found {}
    foreach line [split [libread::text $log] \n] {
        if {![string match "result *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words - key value
        set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
        if {![regexp {^(tcq|q)_(\d+)$} $key -> name n] || [llength $words] > 3
                || ([llength $words] == 3 && ![regexp $number $value])
                || ([llength $words] == 2 && $name eq "q")} {
            error "[file tail $log]: cannot read '$line'"
        }
        dict set found $n $name $value
    }
    set outcomes {}
    for {set n 0} {$n < $count} {incr n} {
        if {![dict exists $found $n tcq] || ![dict exists $found $n q]} {
            error "[file tail $log]: no result for sample $n"
        }
        lappend outcomes [list [dict get $found $n tcq] [dict get $found $n q]]
    }
    return $outcomes
}

# outcomes of the samples of each cell in requests {cell samples ...}: one ngspice start for each
# cell with samples not simulated before, the cells side by side; a run's folder is kept when its
# log cannot be read
proc recheck::simulate {requests} {
    variable outcomes
    variable count
    set runs {}
    foreach {cell samples} $requests {
        set missing {}
        foreach sample $samples {
            if {![dict exists $outcomes [list $cell {*}$sample]] && $sample ni $missing} {
                lappend missing $sample
            }
        }
        if {![llength $missing]} continue
        set folder [file join [temporaryDirectory] char_constraints [pid].[incr count]]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder check.sp] w]
        puts $channel [join [deck $cell $missing] \n]
        close $channel
        lappend runs $cell $missing $folder
    }

    set channels {}
    foreach {cell missing folder} $runs {
        lappend channels [open |[list sh -c {cd "$1" && exec ngspice -b check.sp > check.log 2>&1} sh $folder] r]
    }
    foreach channel $channels {
        catch {close $channel}
    }

    foreach {cell missing folder} $runs {
        foreach sample $missing outcome [parse [file join $folder check.log] [llength $missing]] {
            dict set outcomes [list $cell {*}$sample] $outcome
        }
        file delete -force $folder
    }
    return [lmap {cell samples} $requests {lmap sample $samples {dict get $outcomes [list $cell {*}$sample]}}]
}

# the definition: Q crosses to value at most 1.1 times the reference CLK-to-Q after edge B, and is
# on value's side of mid-supply at the check
proc recheck::passes {outcome reference value} {
    lassign $outcome tcq q
    if {$tcq eq ""} {
        return 0
    }
    set settled [expr {$value ? $q > 0.9 : $q < 0.9}]
    return [expr {$settled && $tcq <= 1.1 * $reference}]
}

proc recheck::describe {outcome reference} {
    lassign $outcome tcq q
    if {$tcq eq ""} {
        return "Q never crossed, [format %.2f $q] V at the check"
    }
    return "CLK-to-Q [format %.1f [expr {$tcq * 1e12}]] ps, ratio [format %.4f [expr {$tcq / $reference}]], [format %.2f $q] V at the check"
}

# the Liberty groups of the kinds given, each as {name value table past}, and the samples that
# check them: the reference at 3 ns (the easiest offset of the sweeps), the table value and the
# step past it
proc recheck::plan {lib cell kinds} {
    set groups {}
    set samples {}
    foreach {kind group value} [groups] {
        if {$kind ni $kinds} continue
        set table [table $lib $cell $kind $group]
        set past [expr {$table - [step $kind $table]}]
        lappend groups [list $kind.$group $value $table $past]
        lappend samples [list $kind $value 3e-9] [list $kind $value $table] [list $kind $value $past]
    }
    return [list $groups $samples]
}

# every sample that the tests below simulate: both flops on the built Liberty and on its copy with
# the holds swapped, so that each flop takes one ngspice start
proc recheck::simulate_all {} {
    variable lib
    variable swapped
    swap_holds $lib $swapped
    set requests {}
    foreach cell {mistack_dff_1 mistack_dff_ds_1} {
        set samples [lindex [plan $lib $cell {setup hold}] 1]
        lappend samples {*}[lindex [plan $swapped $cell hold] 1]
        lappend requests $cell $samples
    }
    simulate $requests
}

# each Liberty group of the kinds given: "ok" when the table value passes and the step past fails,
# else what went wrong
proc recheck::check {lib cell kinds} {
    lassign [plan $lib $cell $kinds] groups samples
    set outcomes [lindex [simulate [list $cell $samples]] 0]

    set verdicts {}
    foreach group $groups {reference at_table at_past} $outcomes {
        lassign $group name value table past
        if {![passes $reference inf $value]} {
            error "$cell $name: the reference at 3 ns does not store $value"
        }
        set reference [lindex $reference 0]
        set problems {}
        if {![passes $at_table $reference $value]} {
            lappend problems "fails at its table value [format %.4f [expr {$table * 1e9}]] ns ([describe $at_table $reference])"
        }
        if {[passes $at_past $reference $value]} {
            lappend problems "passes a step past at [format %.4f [expr {$past * 1e9}]] ns ([describe $at_past $reference])"
        }
        lappend verdicts $name [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
    }
    return $verdicts
}

# a copy of a Liberty file with the hold rise_constraint and fall_constraint groups swapped in
# every cell
proc recheck::swap_holds {lib copy} {
    set pieces [split [string map [list "timing_type : " \x01] [libread::text $lib]] \x01]
    set swapped 0
    set text [lindex $pieces 0]
    foreach piece [lrange $pieces 1 end] {
        if {[string match "hold_rising ;*" $piece]} {
            set piece [string map {rise_constraint fall_constraint fall_constraint rise_constraint} $piece]
            incr swapped
        }
        append text "timing_type : " $piece
    }
    if {!$swapped} {
        error "$lib has no hold group"
    }
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $swapped
}

# --- the second simulation on the built Liberty

foreach cell {mistack_dff_1 mistack_dff_ds_1} n {1 2} {
    test char-constraint-$n "$cell at tt: each setup and hold passes at its table value and fails a step past" -body {
        recheck::simulate_all
        recheck::check $recheck::lib $cell {setup hold}
    } -result {setup.rise_constraint ok setup.fall_constraint ok hold.rise_constraint ok hold.fall_constraint ok}
}

# --- hold rise and fall swapped, in a scratch copy of the Liberty, must fail for both flops

test char-constraint-3 {a Liberty with the hold rise and fall groups swapped fails the check} -body {
    recheck::simulate_all
    set caught {}
    foreach cell {mistack_dff_1 mistack_dff_ds_1} {
        foreach {name verdict} [recheck::check $recheck::swapped $cell hold] {
            if {$verdict ne "ok"} {
                lappend caught $cell.$name
            }
        }
    }
    set caught
} -result {mistack_dff_1.hold.rise_constraint mistack_dff_1.hold.fall_constraint mistack_dff_ds_1.hold.rise_constraint mistack_dff_ds_1.hold.fall_constraint}

# --- the step: the bracket of sweep offsets around the value, at each end of the windows

test char-constraint-4 {a value at a sweep offset takes the bracket below it, one just above takes the one above} -body {
    list [format %.4g [recheck::step setup 0.3e-9]] [format %.4g [recheck::step setup 0.3001e-9]] \
        [format %.4g [recheck::step hold 0.1e-9]] [format %.4g [recheck::step hold 0.1001e-9]]
} -result {4.75e-11 7.125e-11 2.375e-11 3.562e-11}

test char-constraint-5 {a value at the easiest offset is inside the sweep, one just easier is not} -body {
    list [format %.4g [recheck::step setup 3.0e-9]] [catch {recheck::step setup 3.0001e-9} message] $message
} -result {3.562e-10 1 {setup offset 3e-09 lies outside the sweep from 3.0e-9 to -0.8e-9}}

test char-constraint-6 {a value just above the last sweep offset is inside, one at it is not} -body {
    list [format %.4g [recheck::step hold -1.4999e-9]] [catch {recheck::step hold -1.5e-9} message] $message
} -result {1.187e-10 1 {hold offset -1.5e-09 lies outside the sweep from 3.0e-9 to -1.5e-9}}

# --- the definition, at 10% push-out and just past it, for both stored values

test char-constraint-7 {a sample passes at 1.1 times the reference and fails just past it} -body {
    list [recheck::passes {110e-12 1.8} 100e-12 1] [recheck::passes {110.1e-12 1.8} 100e-12 1] \
        [recheck::passes {110e-12 0.0} 100e-12 0] [recheck::passes {110.1e-12 0.0} 100e-12 0]
} -result {1 0 1 0}

test char-constraint-8 {a sample whose Q crossed but did not stay, or never crossed, fails} -body {
    list [recheck::passes {100e-12 0.89} 100e-12 1] [recheck::passes {100e-12 0.91} 100e-12 0] \
        [recheck::passes {{} 1.8} 100e-12 1] [recheck::passes {{} 0.0} 100e-12 0]
} -result {0 0 0 0}

# --- missing and garbled inputs

test char-constraint-9 {a log with a failed CLK-to-Q reads it as empty} -body {
    recheck::parse [file join $recheck::cases no_crossing.txt] 2
} -result {{1.05e-10 1.79} {{} 0.02}}

test char-constraint-10 {a garbled number in the log fails} -body {
    recheck::parse [file join $recheck::cases garbled.txt] 2
} -returnCodes error -result {garbled.txt: cannot read 'result q_1 1.7.9'}

test char-constraint-11 {a log that stopped before the last sample fails} -body {
    recheck::parse [file join $recheck::cases stopped.txt] 2
} -returnCodes error -result {stopped.txt: no result for sample 1}

test char-constraint-12 {a missing log fails} -body {
    recheck::parse [file join $recheck::cases nothing.log] 2
} -returnCodes error -match glob -result {no file *nothing.log}

test char-constraint-13 {a Liberty whose hold table lacks fall_constraint fails} -body {
    recheck::table [file join $recheck::cases no_fall.lib] mistack_dff_1 hold fall_constraint
} -returnCodes error -result {no fall_constraint table}

test char-constraint-14 {a Liberty with a garbled table entry fails} -body {
    recheck::table [file join $recheck::cases garbled.lib] mistack_dff_1 hold rise_constraint
} -returnCodes error -result {rise_constraint entry 1,0 is not a number (0.05x)}

test char-constraint-15 {a Liberty without the cell fails} -body {
    recheck::table [file join $recheck::cases no_fall.lib] mistack_dff_ds_1 hold rise_constraint
} -returnCodes error -match glob -result {*no_fall.lib: mistack_dff_ds_1 has no pin D}

test char-constraint-16 {a Liberty without a hold group cannot be swapped} -body {
    recheck::swap_holds [file join $recheck::cases no_hold.lib] [file join [temporaryDirectory] no_hold_swapped.lib]
} -returnCodes error -match glob -result {*no_hold.lib has no hold group}

# --- the verdicts on outcomes set in place of a run, for a cell of the case Liberty

test char-constraint-17 {a table value that fails and a step past that passes are each reported} -body {
    set case [file join $recheck::cases case.lib]
    lassign [recheck::plan $case mistack_case_1 hold] groups samples
    foreach sample $samples outcome {{4e-10 0.0} {4.39e-10 0.0} {4.41e-10 0.0} {4e-10 1.8} {4.41e-10 1.8} {4.2e-10 1.8}} {
        dict set recheck::outcomes [list mistack_case_1 {*}$sample] $outcome
    }
    recheck::check $case mistack_case_1 hold
} -result {hold.rise_constraint ok hold.fall_constraint {fails at its table value 0.1400 ns (CLK-to-Q 441.0 ps, ratio 1.1025, 1.80 V at the check); passes a step past at 0.1044 ns (CLK-to-Q 420.0 ps, ratio 1.0500, 1.80 V at the check)}}

test char-constraint-18 {a reference that did not store its value fails} -body {
    set case [file join $recheck::cases case.lib]
    lassign [recheck::plan $case mistack_case_1 hold] groups samples
    foreach sample $samples outcome {{4e-10 1.8} {4.39e-10 0.0} {4.41e-10 0.0} {4e-10 1.8} {4.39e-10 1.8} {4.2e-10 0.0}} {
        dict set recheck::outcomes [list mistack_case_1 {*}$sample] $outcome
    }
    recheck::check $case mistack_case_1 hold
} -returnCodes error -result {mistack_case_1 hold.rise_constraint: the reference at 3 ns does not store 0}

# --- a missing netlist or tool, and the edges of a table

test char-constraint-19 {a cell without an extracted netlist fails} -body {
    recheck::deck mistack_case_1 {{setup 1 1e-9}}
} -returnCodes error -match glob -result {no file *build/extracted/mistack_case_1.spice}

test char-constraint-20 {a run without ngspice on the path fails} -setup {
    set bin [file join [temporaryDirectory] char_constraints_bin]
    file mkdir $bin
    file link -symbolic [file join $bin sh] [auto_execok sh]
    set path $env(PATH)
    set env(PATH) $bin
} -body {
    recheck::simulate {mistack_dff_1 {{setup 1 1e-9}}}
} -cleanup {
    set env(PATH) $path
    file delete -force $bin [file join [temporaryDirectory] char_constraints [pid].$recheck::count]
} -returnCodes error -result {check.log: no result for sample 0}

test char-constraint-21 {the last row and column of a table are read, one past either fails} -body {
    set body [libread::timing [file join $recheck::cases case.lib] mistack_case_1 D CLK hold_rising]
    list [libread::entry $body rise_constraint 2 2] [catch {libread::entry $body rise_constraint 3 0} message] $message \
        [catch {libread::entry $body rise_constraint 0 3} message] $message
} -result {-0.1 1 {rise_constraint has no row 3} 1 {rise_constraint has no column 3 in row 0}}

# the scratch folder stays when a run left a log that could not be read
file delete $recheck::swapped
catch {file delete [file join [temporaryDirectory] char_constraints]}
cleanupTests
