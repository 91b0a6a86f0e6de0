package require tcltest 2
namespace import tcltest::*

# the wake recovery time of mistack_dff_ds_1 at tt_025C_1v80 against a second simulation with a
# deck of its own: a chain of two flops sleeps for a millisecond, wakes and takes one CLK edge the
# Liberty recovery time after the later of SLEEP's fall and SLEEPB's rise. The capture must work
# there for both stored values with SLEEPB aligned and late, and must fail in at least one case at
# half that time, unless the Liberty value is the search's floor

set wake_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $wake_root tests liberty.tcl]
source [file join $wake_root tech template.tcl]

namespace eval wake {
    variable root $::wake_root
    variable cases [file join $::wake_root tests cases char_recovery]
    variable lib [file join $::wake_root build char lib mistack_tt_025C_1v80.lib]
    variable cell mistack_dff_ds_1
    variable vdd 1.8
    # the time asleep before the wake, in ns
    variable sleep 1e6
    variable count 0
    variable outcomes {}
}

# the recovery time in the Liberty, in ns
proc wake::liberty {lib} {
    variable cell
    set chunk [libread::timing $lib $cell SLEEP CLK recovery_rising]
    return [libread::first $chunk fall_constraint]
}

# edge times to simulate: the Liberty value, and half of it unless the value is the floor
proc wake::times {value floor} {
    if {$value < $floor - 1e-9} {
        error "recovery time $value ns lies below the floor $floor ns"
    }
    if {abs($value - $floor) <= 1e-9} {
        return [list $value]
    }
    return [list $value [expr {$value / 2.0}]]
}

proc wake::tag {n value order} {
    return c${n}_${value}_$order
}

# one transient, every chain side by side: for each time n, stored value and SLEEPB order, the
# chain starts awake, goes to sleep at 1 ns, and after the time asleep SLEEP falls and SLEEPB rises
# with it or recovery_lag later. Times are in ns.
proc wake::deck {times} {
    variable root
    variable cell
    variable vdd
    variable sleep
    set netlist [file join $root build extracted $cell.spice]
    if {![regexp -line "^\\.subckt $cell (.*)$" [libread::text $netlist] -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set ramp [expr {[template::get slew_1] / 0.6}]
    set lag [template::get recovery_lag]
    set high [template::get recovery_high]
    set lines [list "* wake recovery check of $cell at tt_025C_1v80" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" \
        ".option gmin=[template::get gmin] reltol=1e-4 trtol=1" \
        ".temp 25" \
        "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0" "vvpb vpb 0 $vdd" "vvnb vnb 0 0"]
    set nodesets {}
    set measures {}
    set stop 0.0
    set half [expr {$vdd / 2.0}]
    set n 0
    foreach time $times {
        foreach value {1 0} {
            foreach order {aligned late} {
                set tag [tag $n $value $order]
                set wake [expr {1.0 + $sleep}]
                set rise [expr {$wake + ($order eq "late" ? $lag : 0.0)}]
                set edge [expr {$rise + $ramp / 2.0 + $time}]
                set read [expr {$edge + $high - $ramp / 2.0}]
                set stop [expr {max($stop, $read + 0.1)}]
                lappend lines \
                    "v${tag}_sleep ${tag}_sleep 0 pwl(0 0 1n 0 [expr {1.0 + $ramp}]n $vdd ${wake}n $vdd\
                        [expr {$wake + $ramp}]n 0)" \
                    "v${tag}_sleepb ${tag}_sleepb 0 pwl(0 $vdd 1n $vdd [expr {1.0 + $ramp}]n 0 ${rise}n 0\
                        [expr {$rise + $ramp}]n $vdd)" \
                    "v${tag}_clk ${tag}_clk 0 pwl(0 0 [expr {$edge - $ramp / 2.0}]n 0 [expr {$edge + $ramp / 2.0}]n $vdd\
                        ${read}n $vdd [expr {$read + $ramp}]n 0)" \
                    "v${tag}_d ${tag}_d 0 [expr {$value ? 0 : $vdd}]"
                foreach flop {first second} data [list ${tag}_d ${tag}_q1] out [list ${tag}_q1 ${tag}_q2] {
                    set nets {}
                    foreach port $ports {
                        switch -- $port {
                            CLK - SLEEP - SLEEPB {lappend nets ${tag}_[string tolower $port]}
                            D {lappend nets $data}
                            Q {lappend nets $out}
                            VPWR - VGND - VPB - VNB {lappend nets [string tolower $port]}
                            default {error "$cell: no net for port $port"}
                        }
                    }
                    lappend lines "x${tag}_$flop $nets $cell"
                    # awake with CLK low, the first flop holds value and the second its opposite,
                    # each with its master on its D, and every rail at the real one
                    set stored [expr {$flop eq "first" ? $value : !$value}]
                    foreach {node bit} [list s $stored sb [expr {!$stored}] m [expr {!$stored}] mb $stored] {
                        lappend nodesets "v(x${tag}_$flop.$node)=[expr {$bit ? $vdd : 0}]"
                    }
                    lappend nodesets "v($out)=[expr {$stored ? $vdd : 0}]"
                    foreach rail {vvdd vvddx} {
                        lappend nodesets "v(x${tag}_$flop.$rail)=$vdd"
                    }
                    foreach rail {vgndv vgndx} {
                        lappend nodesets "v(x${tag}_$flop.$rail)=0"
                    }
                    # the slave's pair is read a nanosecond before the wake
                    foreach node {s sb} {
                        lappend measures "meas tran ${tag}_${flop}_$node find v(x${tag}_$flop.$node) at=[expr {$wake - 1.0}]n"
                    }
                }
                lappend lines "c${tag} ${tag}_q2 0 [template::get load_1]f"
                lappend measures \
                    "meas tran ${tag}_sleep when v(${tag}_sleep)=$half fall=1" \
                    "meas tran ${tag}_sleepb when v(${tag}_sleepb)=$half rise=1" \
                    "meas tran ${tag}_clk when v(${tag}_clk)=$half rise=1" \
                    "meas tran ${tag}_q1 find v(${tag}_q1) at=${read}n" \
                    "meas tran ${tag}_q2 find v(${tag}_q2) at=${read}n"
            }
        }
        incr n
    }
    lappend lines ".nodeset [join $nodesets { }]" ".control" "set num_threads=1" "tran 5p ${stop}n 0 1u"
    foreach measure $measures {
        set name [lindex $measure 2]
        lappend lines $measure "echo \"result $name \$&$name\""
    }
    lappend lines "quit" ".endc" ".end"
    return $lines
}

# the values of every key of a log's result lines
proc wake::parse {log keys} {
    set found {}
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [split [libread::text $log] \n] {
        if {![string match "result *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![regexp $number [lindex $words 2]]} {
            error "[file tail $log]: cannot read '$line'"
        }
        dict set found [lindex $words 1] [lindex $words 2]
    }
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "[file tail $log]: no result for $key"
        }
    }
    return $found
}

proc wake::keys {times} {
    set keys {}
    for {set n 0} {$n < [llength $times]} {incr n} {
        foreach value {1 0} {
            foreach order {aligned late} {
                set tag [tag $n $value $order]
                foreach name {sleep sleepb clk q1 q2 first_s first_sb second_s second_sb} {
                    lappend keys ${tag}_$name
                }
            }
        }
    }
    return $keys
}

# the results of each time in times, from one ngspice start for those not simulated before; a
# run's folder is kept when its log cannot be read
proc wake::simulate {times} {
    variable outcomes
    variable count
    set missing {}
    foreach time $times {
        if {![dict exists $outcomes $time] && $time ni $missing} {
            lappend missing $time
        }
    }
    if {[llength $missing]} {
        set folder [file join [temporaryDirectory] char_recovery [pid].[incr count]]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder check.sp] w]
        puts $channel [join [deck $missing] \n]
        close $channel
        catch {exec sh -c {cd "$1" && exec ngspice -b check.sp > check.log 2> check.err} sh $folder}
        set results [parse [file join $folder check.log] [keys $missing]]
        file delete -force $folder
        set n 0
        foreach time $missing {
            set found {}
            foreach value {1 0} {
                foreach order {aligned late} {
                    set tag [tag $n $value $order]
                    foreach key [dict keys $results ${tag}_*] {
                        dict set found $value.$order.[string range $key [string length ${tag}_] end] [dict get $results $key]
                    }
                }
            }
            dict set outcomes $time $found
            incr n
        }
    }
    return [lmap time $times {dict get $outcomes $time}]
}

# the times that the tests below simulate, those of the built Liberty
proc wake::built_times {} {
    variable lib
    return [times [liberty $lib] [template::get recovery_floor]]
}

# the capture works when the first flop's Q lies within recovery_tolerance of vdd of the rail
# opposite to value and the second flop's Q as near value's rail
proc wake::works {q1 q2 value} {
    variable vdd
    set limit [expr {[template::get recovery_tolerance] * $vdd}]
    set first [expr {$value ? 0.0 : $vdd}]
    set second [expr {$value ? $vdd : 0.0}]
    return [expr {abs($q1 - $first) <= $limit && abs($q2 - $second) <= $limit}]
}

# "ok" when every case works at the Liberty value and, unless that is the floor, one fails at half
# of it; else what went wrong
proc wake::check {lib} {
    set times [times [liberty $lib] [template::get recovery_floor]]
    set problems {}
    set failed {}
    foreach time $times results [simulate $times] {
        foreach value {1 0} {
            foreach order {aligned late} {
                set q1 [dict get $results $value.$order.q1]
                set q2 [dict get $results $value.$order.q2]
                if {[works $q1 $q2 $value]} continue
                if {$time == [lindex $times 0]} {
                    lappend problems "stored $value, SLEEPB $order: no capture at $time ns (Q [format %.3f $q1] V and [format %.3f $q2] V)"
                } else {
                    lappend failed $value.$order
                }
            }
        }
    }
    if {[llength $times] == 2 && ![llength $failed]} {
        lappend problems "every case captures at half the Liberty value, [lindex $times 1] ns"
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}

# --- the second simulation on the built Liberty

test char-wake-1 {at tt the chain captures at the Liberty recovery time, and fails at half of it unless that is the floor} -body {
    wake::check $wake::lib
} -result ok

test char-wake-2 {each CLK edge of the run comes its time after the later wake edge} -body {
    set times [wake::built_times]
    set wrong {}
    foreach time $times results [wake::simulate $times] {
        foreach value {1 0} {
            foreach order {aligned late} {
                set later [expr {max([dict get $results $value.$order.sleep], [dict get $results $value.$order.sleepb])}]
                set measured [expr {([dict get $results $value.$order.clk] - $later) * 1e9}]
                if {abs($measured - $time) > 1e-3} {
                    lappend wrong "$time ns, stored $value, SLEEPB $order: [format %.4f $measured] ns"
                }
            }
        }
    }
    set wrong
} -result {}

test char-wake-3 {every chain of the run kept its stored values to the end of its sleep} -body {
    set middle [expr {($wake::vdd + 0.2) / 2.0}]
    set lost {}
    foreach results [wake::simulate [wake::built_times]] {
        foreach value {1 0} {
            foreach order {aligned late} {
                foreach flop {first second} stored [list $value [expr {!$value}]] {
                    foreach node {s sb} bit [list $stored [expr {!$stored}]] {
                        set level [dict get $results $value.$order.${flop}_$node]
                        if {$bit != ($level > $middle)} {
                            lappend lost $value.$order.${flop}_$node
                        }
                    }
                }
            }
        }
    }
    set lost
} -result {}

# --- the verdicts on outcomes set in place of a run, for the case Liberty of 0.25 ns

# each case captures at both times unless named in misses as TIME.VALUE.ORDER
proc wake::pretend {misses} {
    variable outcomes
    variable vdd
    foreach time {0.25 0.125} {
        set found {}
        foreach value {1 0} {
            foreach order {aligned late} {
                set captured [expr {"$time.$value.$order" ni $misses}]
                set first [expr {$value ? 0.0 : $vdd}]
                set second [expr {$value ? $vdd : 0.0}]
                dict set found $value.$order.q1 [expr {$captured ? $first : $second}]
                dict set found $value.$order.q2 [expr {$captured ? $second : $first}]
            }
        }
        dict set outcomes $time $found
    }
}

test char-wake-4 {a value at which no case fails at half is reported, one where a case fails at half passes} -body {
    set case [file join $wake::cases recovery.lib]
    wake::pretend {}
    set loose [wake::check $case]
    wake::pretend {0.125.0.late}
    list $loose [wake::check $case]
} -cleanup {
    dict unset wake::outcomes 0.25
    dict unset wake::outcomes 0.125
} -result {{every case captures at half the Liberty value, 0.125 ns} ok}

test char-wake-5 {a case without capture at the Liberty value is reported, in either order of SLEEPB} -body {
    set case [file join $wake::cases recovery.lib]
    wake::pretend {0.25.1.aligned 0.125.1.aligned}
    set first [wake::check $case]
    wake::pretend {0.25.0.late 0.125.0.late}
    list $first [wake::check $case]
} -cleanup {
    dict unset wake::outcomes 0.25
    dict unset wake::outcomes 0.125
} -result {{stored 1, SLEEPB aligned: no capture at 0.25 ns (Q 1.800 V and 0.000 V)} {stored 0, SLEEPB late: no capture at 0.25 ns (Q 0.000 V and 1.800 V)}}

# --- the definition, just inside and just past the tolerance, for both stored values

test char-wake-6 {a Q within a tenth of vdd of its rail works and one just past fails} -body {
    list [wake::works 0.1799 1.6201 1] [wake::works 0.1801 1.8 1] [wake::works 0.0 1.6199 1] \
        [wake::works 1.6201 0.1799 0] [wake::works 1.6199 0.0 0] [wake::works 1.8 0.1801 0]
} -result {1 0 0 1 0 0}

test char-wake-7 {the floor takes one time, a value just above it takes its half as well} -body {
    list [wake::times 0.0 0.0] [wake::times 0.01 0.0] [wake::times 0.8 0.0]
} -result {0.0 {0.01 0.005} {0.8 0.4}}

test char-wake-8 {a value below the floor fails} -body {
    wake::times -0.01 0.0
} -returnCodes error -result {recovery time -0.01 ns lies below the floor 0.0 ns}

# --- missing and garbled inputs

test char-wake-9 {a Liberty without a recovery group fails} -body {
    wake::liberty [file join $wake::cases no_recovery.lib]
} -returnCodes error -result {mistack_dff_ds_1: no timing of SLEEP from CLK recovery_rising}

test char-wake-10 {the recovery time of a case Liberty is read} -body {
    wake::liberty [file join $wake::cases recovery.lib]
} -result 0.25

test char-wake-11 {a garbled number in the log fails} -body {
    wake::parse [file join $wake::cases garbled.txt] {c0_1_aligned_q1 c0_1_aligned_q2}
} -returnCodes error -result {garbled.txt: cannot read 'result c0_1_aligned_q2 1.79.7'}

test char-wake-12 {a log that stopped before the last result fails} -body {
    wake::parse [file join $wake::cases stopped.txt] {c0_1_aligned_q1 c0_1_aligned_q2}
} -returnCodes error -result {stopped.txt: no result for c0_1_aligned_q2}

test char-wake-13 {a failed measure, an empty echo, fails} -body {
    wake::parse [file join $wake::cases failed.txt] {c0_1_aligned_q1 c0_1_aligned_q2}
} -returnCodes error -result {failed.txt: cannot read 'result c0_1_aligned_q2 '}

test char-wake-14 {a missing log fails} -body {
    wake::parse [file join $wake::cases nothing.txt] {c0_1_aligned_q1}
} -returnCodes error -match glob -result {no file *nothing.txt}

test char-wake-15 {a run without ngspice on the path fails} -setup {
    set bin [file join [temporaryDirectory] char_recovery_bin]
    file mkdir $bin
    file link -symbolic [file join $bin sh] [auto_execok sh]
    set path $env(PATH)
    set env(PATH) $bin
} -body {
    wake::simulate {0.5}
} -cleanup {
    set env(PATH) $path
    file delete -force $bin [file join [temporaryDirectory] char_recovery [pid].$wake::count]
} -returnCodes error -result {check.log: no result for c0_1_aligned_sleep}

# the scratch folder stays when a run left a log that could not be read
catch {file delete [file join [temporaryDirectory] char_recovery]}
cleanupTests
