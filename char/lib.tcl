# characterisation of the mistack cells: cell descriptions, decks, ngspice sessions and their results

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # logic of each cell: inputs, outputs with their functions, and the arcs to characterise; an arc is
    # {input output sense side-inputs}, the side inputs at the values that let the input through.
    # A flop's held pins keep their level in active mode; slow scales its timing frame with the load,
    # frame is its base (10 ns unless given); settle is the time it takes to come to rest after an
    # input edge (1 ns unless given); storage and names pick the nodes that its leakage states give a
    # nodeset and check
    variable cells {
        mistack_tap_1     {kind none}
        mistack_fill_1    {kind none}
        mistack_fill_2    {kind none}
        mistack_inv_1     {kind comb inputs A outputs {Y !A} arcs {{A Y negative_unate {}}}}
        mistack_buf_2     {kind comb inputs A outputs {X A} arcs {{A X positive_unate {}}}}
        mistack_buf_4     {kind comb inputs A outputs {X A} arcs {{A X positive_unate {}}}}
        mistack_isonand_1 {kind comb inputs {A SLEEPB} outputs {Y {!(A&SLEEPB)}}
                           arcs {{A Y negative_unate {SLEEPB 1}} {SLEEPB Y negative_unate {A 1}}}}
        mistack_tiehi     {kind tie inputs {} outputs {HI 1}}
        mistack_tielo     {kind tie inputs {} outputs {LO 0}}
        mistack_dff_1     {kind flop inputs {CLK D} outputs {Q IQ} held {} frame 6e-9}
        mistack_dff_ds_1  {kind flop inputs {CLK D SLEEP SLEEPB} outputs {Q IQ} held {SLEEP 0 SLEEPB 1} slow 5
                           settle 6e-9}
    }
    # sleep of a retention flop's leakage states, and the transient's largest step; the virtual
    # rails still drift after 6 s at tt, and a 100 ms step flipped a latch where 10 ms does not
    variable leakage_sleep 20.0
    # sleep of a wake recovery sample before its wake
    variable recovery_sleep 1e-3
    variable leakage_step 10e-3
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
    }
}

source [file join $char::root tech template.tcl]

proc char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "char: no description of cell $name"
    }
    return [dict get $cells $name]
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "char: no corner $name"
    }
    return [dict get $corners $name]
}

proc char::grid {kind} {
    set values {}
    set count [expr {$kind eq "constraint_slew" ? 3 : 7}]
    for {set i 1} {$i <= $count} {incr i} {
        lappend values [template::get ${kind}_$i]
    }
    return $values
}

# ports of a cell's extracted subcircuit, in order
proc char::ports {cell netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "char: $netlist has no subcircuit $cell"
    }
    return $ports
}

# deck head: models at the corner, the cell, supplies with their own sources, one source per input
proc char::head {cell corner title netlist} {
    set conditions [corner $corner]
    dict with conditions {}
    set lines [list "* $title" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".include $netlist" \
        ".option gmin=[template::get gmin] reltol=1e-4 trtol=1" \
        ".temp $temp" \
        "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0" "vvpb vpb 0 $vdd" "vvnb vnb 0 0"]
    set nets {}
    foreach port [ports $cell $netlist] {
        lappend nets [string tolower $port]
    }
    lappend lines "xdut $nets $cell"
    return $lines
}

# a session's control block writes "result KEY VALUE" lines; a failed meas leaves its vector unset,
# so its echo names an unknown variable and the parser finds no value for that key. Files maps the
# names of further decks that the control block sources to their lines, written beside the deck
proc char::run {deck output {files {}}} {
    set channel [open $deck w]
    puts $channel [join $output \n]
    close $channel
    dict for {name lines} $files {
        set channel [open [file join [file dirname $deck] $name] w]
        puts $channel [join $lines \n]
        close $channel
    }
    set log [file normalize [file rootname $deck].log]
    # ngspice runs in the deck's folder, where it leaves its model notes (bsim4v5.out). Its
    # messages go to a file of their own: written unbuffered into the same file as the buffered
    # results, the model warnings of every transient at ss can split a result line in two
    set here [pwd]
    cd [file dirname $log]
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2> [file rootname $log].err} message]
    cd $here
    if {$failed} {
        if {![file exists $log]} {
            error "char: [file tail $deck]: ngspice did not run: $message"
        }
    }
    return $log
}

# KEY VALUE pairs of the result lines; every expected key must be there with a number
proc char::parse {log expected {optional ""}} {
    set deck [file rootname [file tail $log]].sp
    if {![file readable $log]} {
        error "char: $deck: no ngspice output"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set results [dict create]
    foreach line [split $text \n] {
        if {![string match "result *" $line]} continue
        set words [split [string trim $line]]
        if {[llength $words] == 2 && $optional ne "" && [string match $optional [lindex $words 1]]} {
            continue
        }
        if {[llength $words] != 3} {
            error "char: $deck: cannot read '$line'"
        }
        lassign $words - key value
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "char: $deck: $key is not a number ($value)"
        }
        dict set results $key [expr {double($value)}]
    }
    foreach key $expected {
        if {![dict exists $results $key]} {
            error "char: $deck: no value for $key (a measure failed or the run stopped)"
        }
    }
    return $results
}

# input ramp of a 20% to 80% slew, as a full swing time
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# names of a cell's input sources and the level each input rests at
proc char::source_name {pin} {
    return "vin_[string tolower $pin]"
}

proc char::level {bit vdd} {
    return [expr {$bit ? $vdd : 0}]
}

# delay, slew, energy and input charge of every arc of a combinational cell over the 7 by 7 grid;
# the related input rises at 0.2 ns and falls half a period later
proc char::comb_timing {cell corner netlist} {
    set description [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set start 0.2e-9
    set lines [head $cell $corner "$cell $corner timing" $netlist]
    set keys {}
    set control {".control" "set num_threads=1"}
    set inputs [dict get $description inputs]
    foreach pin $inputs {
        lappend lines "[source_name $pin] [string tolower $pin] 0 pulse(0 0 0 1e-12 1e-12 1 2)"
    }
    foreach {output function} [dict get $description outputs] {
        lappend lines "cload_[string tolower $output] [string tolower $output] 0 1f"
    }
    set transients 0
    foreach arc [dict get $description arcs] {
        lassign $arc input output sense side
        set in [string tolower $input]
        set out [string tolower $output]
        set key "$input.$output"
        foreach pin $inputs {
            if {$pin ne $input} {
                # a steady pulse, so that an earlier arc's pulse on this pin does not go on
                set value [expr {[dict exists $side $pin] ? [level [dict get $side $pin] $vdd] : 0}]
                lappend control "alter @[source_name $pin]\[pulse\] = \[ $value $value 0 1e-12 1e-12 1 2 \]"
            }
        }
        set i 0
        foreach slew [grid slew] {
            set ramp [expr {[ramp $slew] * 1e-9}]
            set j 0
            foreach load [grid load] {
                set point "$key.$i.$j"
                set half [expr {5e-9 * (1.0 + $load / 50.0)}]
                set width [expr {$half - $ramp}]
                lappend control "alter @[source_name $input]\[pulse\] = \[ 0 $vdd $start $ramp $ramp $width [expr {2 * $half}] \]"
                lappend control "alter cload_$out = [expr {$load * 1e-15}]"
                set step [expr {max(2e-12, min(20e-12, $ramp / 4))}]
                # steps of at most 5 ps on light loads: 20 ps steps put a 27 ps output slew 9% high
                lappend control "tran $step [expr {$start + 2 * $half}] 0 [expr {max(5e-12, $half / 1000.0)}]"
                set first [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
                set second [expr {$sense eq "negative_unate" ? "rise" : "fall"}]
                set half_vdd [expr {$vdd / 2.0}]
                set low [expr {0.2 * $vdd}]
                set high [expr {0.8 * $vdd}]
                set end1 [expr {$start + $half}]
                set end2 [expr {$start + 2 * $half}]
                # every measure gets its own vector, because a failed one keeps an old vector's value
                set n [incr transients]
                lappend control \
                    "meas tran d1_$n trig v($in) val=$half_vdd rise=1 targ v($out) val=$half_vdd $first=1" \
                    "meas tran d2_$n trig v($in) val=$half_vdd fall=1 targ v($out) val=$half_vdd $second=1"
                foreach {name edge} [list s1 $first s2 $second] {
                    if {$edge eq "rise"} {
                        lappend control "meas tran ${name}_$n trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
                    } else {
                        lappend control "meas tran ${name}_$n trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
                    }
                }
                lappend control \
                    "meas tran q1_$n integ i(vvpwr) from=0 to=$end1" \
                    "meas tran q2_$n integ i(vvpwr) from=$end1 to=$end2" \
                    "meas tran b1_$n integ i(vvpb) from=0 to=$end1" \
                    "meas tran b2_$n integ i(vvpb) from=$end1 to=$end2" \
                    "meas tran c1_$n integ i([source_name $input]) from=0 to=$end1" \
                    "meas tran c2_$n integ i([source_name $input]) from=$end1 to=$end2"
                foreach {name quantity} [list d1 ${first}_delay d2 ${second}_delay s1 ${first}_slew s2 ${second}_slew \
                        q1 supply_rise_charge q2 supply_fall_charge b1 body_rise_charge b2 body_fall_charge \
                        c1 pin_rise_charge c2 pin_fall_charge] {
                    lappend control "echo \"result $point.$quantity \$&${name}_$n\""
                    lappend keys $point.$quantity
                }
                foreach {window span} [list rise_charge $end1 fall_charge [expr {$end2 - $end1}]] {
                    lappend control "echo \"result $point.span_$window [format %.6g $span]\""
                    lappend keys $point.span_$window
                }
                incr j
            }
            incr i
        }
    }
    lappend control "quit" ".endc" ".end"
    return [list [concat $lines $control] $keys $transients]
}

# flop timing over the CLK slew by load grid, one transient a point. CLK's edge 0 clears Q, edge 1
# moves it up and edge 2 down. Each edge starts a period of CLK's rise and fall, the cell's settle
# time and a gap, then D's next edge and its lead to the next CLK edge. The energy window of a cycle
# ends where D's edge begins, so that it holds CLK's two edges and Q's one whatever the slew. The
# lead is at least 0.45 F: the dual-stack flop's VVDD takes some ns to recover from D's edge, and Q,
# which hangs on VVDD, would otherwise start its fall from the dip
proc char::flop_frame {cell load} {
    set description [cell $cell]
    set slow [expr {[dict exists $description slow] ? [dict get $description slow] : 1}]
    set base [expr {[dict exists $description frame] ? [dict get $description frame] : 10e-9}]
    return [expr {$base * (1.0 + $slow * $load / 20.0)}]
}

proc char::flop_settle {cell} {
    set description [cell $cell]
    return [expr {[dict exists $description settle] ? [dict get $description settle] : 1e-9}]
}

proc char::flop_timing {cell corner netlist} {
    set description [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set lines [head $cell $corner "$cell $corner timing" $netlist]
    set held [dict get $description held]
    foreach pin [dict get $description inputs] {
        if {$pin in {CLK D}} continue
        lappend lines "[source_name $pin] [string tolower $pin] 0 [level [dict get $held $pin] $vdd]"
    }
    set ramp_d [expr {[ramp [template::get slew_1]] * 1e-9}]
    set settle [flop_settle $cell]
    lappend lines "[source_name D] d 0 0" "[source_name CLK] clk 0 0" "cload q 0 1f"
    set control {".control" "set num_threads=1"}
    set keys {}
    set transients 0
    set half_vdd [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set i 0
    foreach slew [grid slew] {
        set ramp [expr {[ramp $slew] * 1e-9}]
        set j 0
        foreach load [grid load] {
            set point "CLK.Q.$i.$j"
            set frame [flop_frame $cell $load]
            set gap [expr {0.05 * $frame}]
            set lead [expr {max(0.45 * $frame, $gap + $ramp_d + $settle)}]
            set period [expr {0.5 * $frame + $ramp + $settle + $gap + $lead}]
            set clk {0 0}
            foreach k {0 1 2} {
                set edge($k) [expr {0.2 * $frame + $k * $period}]
                set fall [expr {$edge($k) + 0.5 * $frame}]
                lappend clk $edge($k) 0 [expr {$edge($k) + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0
            }
            set d [list 0 0 [expr {$edge(1) - $lead}] 0 [expr {$edge(1) - $lead + $ramp_d}] $vdd \
                [expr {$edge(2) - $lead}] $vdd [expr {$edge(2) - $lead + $ramp_d}] 0]
            # Q's windows end a gap past the settle time: under a heavy load Q takes longer to
            # recover from the dip that CLK's fall leaves on the dual-stack flop's VVDD
            set windows {}
            foreach k {1 2} window {rise fall} {
                lappend windows $window [expr {$edge($k) - $gap}] [expr {$edge($k) + 0.5 * $frame + $ramp + $settle + $gap}]
            }

            # energy section, run at the lightest load only: a cycle with Q held, then D's rise and
            # fall at the point's slew with CLK low, each edge in a window of its own
            set from [lindex $windows end]
            set span [expr {$gap + $ramp + $settle}]
            foreach window {clock_rise clock_fall d_rise d_fall} {
                lappend windows $window $from [expr {$from + $span}]
                set at($window) [expr {$from + $gap}]
                set from [expr {$from + $span}]
            }
            lappend clk $at(clock_rise) 0 [expr {$at(clock_rise) + $ramp}] $vdd $at(clock_fall) $vdd [expr {$at(clock_fall) + $ramp}] 0
            lappend d $at(d_rise) 0 [expr {$at(d_rise) + $ramp}] $vdd $at(d_fall) $vdd [expr {$at(d_fall) + $ramp}] 0
            if {$j == 0} {
                set stop $from
            } else {
                set windows [lrange $windows 0 5]
                set stop [lindex $windows end]
            }
            lappend control "alter @[source_name D]\[pwl\] = \[ $d \]"
            lappend control "alter @[source_name CLK]\[pwl\] = \[ $clk \]"
            lappend control "alter cload = [expr {$load * 1e-15}]"
            set step [expr {max(2e-12, min(20e-12, $ramp / 4))}]
            lappend control "tran $step $stop 0 [expr {max(5e-12, $frame / 2000.0)}]"
            set n [incr transients]
            set after1 [lindex $windows 1]
            set after2 [lindex $windows 4]
            lappend control \
                "meas tran d1_$n trig v(clk) val=$half_vdd rise=2 targ v(q) val=$half_vdd rise=1 td=$after1" \
                "meas tran d2_$n trig v(clk) val=$half_vdd rise=3 targ v(q) val=$half_vdd fall=1 td=$after2" \
                "meas tran s1_$n trig v(q) val=$low rise=1 td=$after1 targ v(q) val=$high rise=1 td=$after1" \
                "meas tran s2_$n trig v(q) val=$high fall=1 td=$after2 targ v(q) val=$low fall=1 td=$after2"
            foreach {name quantity} {d1 rise_delay d2 fall_delay s1 rise_slew s2 fall_slew} {
                lappend control "echo \"result $point.$quantity \$&${name}_$n\""
                lappend keys $point.$quantity
            }
            foreach {window from to} $windows {
                foreach {source tag} {vvpwr supply vvpb body vin_clk clk vin_d d} {
                    lappend control "meas tran m_${n}_${tag}_$window integ i($source) from=$from to=$to"
                    lappend control "echo \"result $point.${tag}_$window \$&m_${n}_${tag}_$window\""
                    lappend keys $point.${tag}_$window
                }
                lappend control "echo \"result $point.span_$window [format %.6g [expr {$to - $from}]]\""
                lappend keys $point.span_$window
            }
            incr j
        }
        incr i
    }

    # pins held in active mode: SLEEP and SLEEPB switch together, into sleep at 2 ns and out at 6 ns
    set pair [dict keys $held]
    if {[llength $pair]} {
        lappend control "alter @[source_name CLK]\[pulse\] = \[ 0 0 2e-9 1e-10 1e-10 1e-9 100e-9 \]"
        lappend control "alter @[source_name D]\[pwl\] = \[ 0 0 1 0 \]"
        foreach pin $pair {
            set rest [level [dict get $held $pin] $vdd]
            set other [expr {$rest ? 0 : $vdd}]
            lappend control "alter @[source_name $pin]\[pulse\] = \[ $rest $other 2e-9 $ramp_d $ramp_d 4e-9 100e-9 \]"
        }
        lappend control "tran 5e-12 10e-9 0 5e-12"
        incr transients
        foreach pin $pair {
            set source [source_name $pin]
            lappend control "meas tran first_$pin integ i($source) from=1.5e-9 to=5.5e-9" "echo \"result $pin.first \$&first_$pin\""
            lappend control "meas tran second_$pin integ i($source) from=5.5e-9 to=10e-9" "echo \"result $pin.second \$&second_$pin\""
            lappend keys $pin.first $pin.second
        }
    }
    lappend control "quit" ".endc" ".end"
    return [list [concat $lines $control] $keys $transients]
}

# constraint searches of a flop: setup and hold of D capturing 1 and 0 over the 3 by 3 grid of CLK
# and D slews, and the narrowest CLK high and low pulses; an offset that is smaller is harder
proc char::searches {} {
    set list {}
    set slews [grid constraint_slew]
    foreach kind {setup hold} {
        foreach value {1 0} {
            set i 0
            foreach clock $slews {
                set j 0
                foreach data $slews {
                    lappend list [list $kind.$value.$i.$j $kind $value $clock $data]
                    incr j
                }
                incr i
            }
        }
    }
    foreach kind {high low} {
        foreach value {1 0} {
            lappend list [list $kind.$value $kind $value [template::get slew_1] [template::get slew_1]]
        }
    }
    return $list
}

# offsets of a sweep: the first is the easy reference, the rest step down through the window
proc char::sweep_offsets {kind} {
    switch -- $kind {
        setup {return {3.0e-9 1.5e-9 1.0e-9 0.6e-9 0.3e-9 0.1e-9 -0.1e-9 -0.4e-9 -0.8e-9}}
        hold  {return {3.0e-9 1.0e-9 0.5e-9 0.25e-9 0.1e-9 0.0 -0.1e-9 -0.3e-9 -0.6e-9 -1.0e-9 -1.5e-9}}
        high - low {return {3.0e-9 2.0e-9 1.2e-9 0.8e-9 0.5e-9 0.3e-9 0.2e-9 0.12e-9 0.06e-9}}
        recovery {
            set floor [template::get recovery_floor]
            return [lmap step {3.0 1.5 0.8 0.4 0.2 0.0} {expr {($floor + $step) / 1e9}}]
        }
    }
    error "char: no sweep for $kind"
}

# wake recovery of CLK after SLEEP and SLEEPB, for a cell with held pins: a chain of two flops
# that wakes from a settled sleep and takes one CLK edge, storing value in the first flop and its
# opposite in the second, with SLEEPB rising together with SLEEP's fall or late
proc char::recovery_cases {cell} {
    if {![dict size [dict get [cell $cell] held]]} {
        return {}
    }
    set cases {}
    foreach value {1 0} {
        foreach order {aligned late} {
            lappend cases [list recovery.$value.$order recovery $value $order]
        }
    }
    return $cases
}

# stored nodes of the chain in sleep, {flop node bit} each: the first flop stores value with D at its
# opposite, the second the opposite with D at value; the closed slave holds Q, the master follows D
proc char::recovery_nodes {cell value} {
    set description [cell $cell]
    set storage [expr {[dict exists $description storage] ? [dict get $description storage] : {q s sb m mb}}]
    set names [expr {[dict exists $description names] ? [dict get $description names] : {}}]
    set nodes {}
    foreach flop {first second} stored [list $value [expr {!$value}]] {
        set data [expr {!$stored}]
        foreach {node bit} [list q $stored s $stored sb [expr {!$stored}] m $data mb [expr {!$data}]] {
            if {$node in {m mb}} continue
            if {$node in $storage} {
                lappend nodes $flop [expr {[dict exists $names $node] ? [dict get $names $node] : $node}] $bit
            }
        }
    }
    return $nodes
}

# levels of a sleeping flop's nodes, as the leakage states set them: the stored nodes follow the
# virtual rails, which stay near the real ones (in the retention testbench of 2026-12-21 VGNDV
# lifts to about 0.25 V at tt and 0.02 V at ss)
proc char::sleep_level {bit vdd} {
    return [expr {$bit ? $vdd : 0.2}]
}

# node sets of a retention flop's virtual rails: awake they sit at the real rails; asleep the
# retained pair stays near them and the master's pair collapses towards the middle
proc char::rail_nodesets {instance vdd {mode sleep}} {
    if {$mode eq "active"} {
        return [list "v($instance.vvdd)=$vdd" "v($instance.vgndv)=0" "v($instance.vvddx)=$vdd" "v($instance.vgndx)=0"]
    }
    return [list "v($instance.vvdd)=$vdd" "v($instance.vgndv)=0.2" "v($instance.vvddx)=[expr {$vdd / 2.0}]" \
        "v($instance.vgndx)=[expr {$vdd / 4.0}]"]
}

# net of a chain's node: Q is a net of the chain, the rest lie inside its flops
proc char::recovery_net {tag flop node} {
    if {$node eq "q"} {
        return [expr {$flop eq "first" ? "${tag}_q1" : "${tag}_q2"}]
    }
    return x${tag}_$flop.$node
}

# the lines of a process section of the kit's combined models, with its includes made absolute.
# A second .lib of the combined file in one ngspice session took 20 to 40 s to load, where the
# section's own lines took about a second and gave the same results
proc char::model_section {process} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "char: no models $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -lineanchor "^\\.lib $process\\s*\n(.*?)^\\.endl $process\\s*$" $text -> body]} {
        error "char: $path has no section $process"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} continue
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name]} {
            lappend lines ".include [file join [file dirname $path] $name]"
        } elseif {[string match ".param *" $line]} {
            lappend lines $line
        } else {
            error "char: $path section $process: cannot expand '$line'"
        }
    }
    return $lines
}

# the chains of the cases given, each with its own sources, in a deck of their own; every chain
# starts awake with CLK low and the first flop's D at the opposite of its stored value, and each
# sample puts it to sleep for recovery_sleep before the wake, because an operating point of a
# sleeping chain does not converge from node sets
proc char::recovery_circuit {cell corner netlist cases} {
    set vdd [dict get [corner $corner] vdd]
    set lines [lrange [head $cell $corner "$cell $corner wake recovery" $netlist] 0 8]
    set lines [lreplace $lines 1 1 {*}[model_section [dict get [corner $corner] process]]]
    set ports [ports $cell $netlist]
    set nodesets {}
    foreach search $cases {
        lassign $search name kind value
        set tag [string map {. _} $name]
        lappend lines "v_${tag}_sleep ${tag}_sleep 0 0" "v_${tag}_sleepb ${tag}_sleepb 0 $vdd" \
            "v_${tag}_clk ${tag}_clk 0 0" "v_${tag}_d ${tag}_d 0 [level [expr {!$value}] $vdd]"
        foreach flop {first second} data [list ${tag}_d ${tag}_q1] out [list ${tag}_q1 ${tag}_q2] {
            set nets {}
            foreach port $ports {
                switch -- $port {
                    D {lappend nets $data}
                    Q {lappend nets $out}
                    CLK - SLEEP - SLEEPB {lappend nets ${tag}_[string tolower $port]}
                    VPWR - VGND - VPB - VNB {lappend nets [string tolower $port]}
                    default {error "char: $cell: no net of the wake chain for port $port"}
                }
            }
            lappend lines "x${tag}_$flop $nets $cell"
            lappend nodesets {*}[rail_nodesets x${tag}_$flop $vdd active]
        }
        lappend lines "c_${tag}_q2 ${tag}_q2 0 [expr {[template::get load_1] * 1e-15}]"
        foreach {flop node bit} [recovery_nodes $cell $value] {
            lappend nodesets "v([recovery_net $tag $flop $node])=[level $bit $vdd]"
        }
    }
    lappend lines ".nodeset [join $nodesets { }]" ".end"
    return $lines
}

# one wake of a chain: SLEEP falls, SLEEPB rises with it (order aligned) or recovery_lag later
# (late), and CLK's 50% point comes offset after the later of their 50% points; CLK stays high for
# recovery_high and Q is read as CLK starts to fall. All ramps are those of slew_1
proc char::recovery_sample {order offset vdd} {
    variable recovery_sleep
    set ramp [expr {[ramp [template::get slew_1]] * 1e-9}]
    set lag [expr {$order eq "late" ? [template::get recovery_lag] * 1e-9 : 0.0}]
    set high [expr {[template::get recovery_high] * 1e-9}]
    set enter 1e-9
    set start [expr {$enter + $recovery_sleep + max(0.0, -$offset)}]
    set rise [expr {$start + $lag}]
    set edge [expr {$rise + $ramp / 2.0 + $offset}]
    set fall [expr {$edge + $high - $ramp / 2.0}]
    return [dict create \
        sleep [list 0 0 $enter 0 [expr {$enter + $ramp}] $vdd $start $vdd [expr {$start + $ramp}] 0] \
        sleepb [list 0 $vdd $enter $vdd [expr {$enter + $ramp}] 0 $rise 0 [expr {$rise + $ramp}] $vdd] \
        clk [list 0 0 [expr {$edge - $ramp / 2.0}] 0 [expr {$edge + $ramp / 2.0}] $vdd $fall $vdd [expr {$fall + $ramp}] 0] \
        asleep [expr {$start - 1e-9}] check $fall]
}

# control lines of the wake samples: one transient for each offset index, every case at its own
# offset, and the stored nodes read at the start of each
proc char::recovery_control {cell vdd plan} {
    set count [llength [lindex $plan 1]]
    set control {}
    set keys {}
    foreach {search offsets} $plan {
        if {[llength $offsets] != $count} {
            error "char: $cell: the wake cases of a session take different numbers of samples"
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set stop 0.0
        set measures {}
        foreach {search offsets} $plan {
            lassign $search name kind value order
            set tag [string map {. _} $name]
            set s [recovery_sample $order [lindex $offsets $k] $vdd]
            foreach pin {sleep sleepb clk} {
                lappend control "alter @v_${tag}_$pin\[pwl\] = \[ [dict get $s $pin] \]"
            }
            set check [dict get $s check]
            set stop [expr {max($stop, $check)}]
            foreach out {q1 q2} {
                lappend measures "meas tran r_${tag}_${k}_$out find v(${tag}_$out) at=$check" \
                    "echo \"result $name.$k.$out \$&r_${tag}_${k}_$out\""
                lappend keys $name.$k.$out
            }
            foreach {flop node bit} [recovery_nodes $cell $value] {
                lappend measures "meas tran h_${tag}_${k}_${flop}_$node find v([recovery_net $tag $flop $node]) at=[dict get $s asleep]" \
                    "echo \"result $name.$k.$flop.$node \$&h_${tag}_${k}_${flop}_$node\""
                lappend keys $name.$k.$flop.$node
            }
        }
        # the breakpoints of the edges set the step around the wake and the capture; through the
        # sleep it may grow to 1 us
        lappend control "tran 5e-12 [expr {$stop + 20e-12}] 0 1e-6" {*}$measures
    }
    return [list $control $keys $count]
}

# one sample of a search, starting at t0: edge A stores the opposite of value, edge B must store value;
# returns CLK and D breakpoints and the times that the measures need
proc char::sample {kind value offset t0 clock data vdd} {
    set period 8e-9
    set rc [expr {[ramp $clock] * 1e-9}]
    set rd [expr {[ramp $data] * 1e-9}]
    set a [expr {$t0 + 1e-9}]
    set b [expr {$a + $period}]
    set high [expr {$period / 2.0}]
    set start [level [expr {!$value}] $vdd]
    set target [level $value $vdd]

    # CLK: edge A with a normal high phase, then edge B; the pulse searches set one of the widths
    set fall_a [expr {$a + $high}]
    set fall_b [expr {$b + $high}]
    # a pulse's width is taken between its 50% points, as both ramps are rc long
    if {$kind eq "low"} {
        set fall_a [expr {$b - $offset}]
    }
    if {$kind eq "high"} {
        set fall_b [expr {$b + $offset}]
    }
    set clk [list $a 0 [expr {$a + $rc}] $vdd $fall_a $vdd [expr {$fall_a + $rc}] 0 \
        $b 0 [expr {$b + $rc}] $vdd $fall_b $vdd [expr {$fall_b + $rc}] 0]

    # D, switching at its 50% point relative to CLK's 50% point of edge B
    set mid_b [expr {$b + $rc / 2.0}]
    # a hold sample moves D to its target 1 ns after edge A, far past any hold of edge A, so that a
    # slow D still reaches it before it turns back at the most negative offset of the sweep
    switch -- $kind {
        setup {set change [expr {$mid_b - $offset - $rd / 2.0}]}
        hold {set change [expr {$a + $rc + 1e-9}]}
        high {set change [expr {$a + $high + $rc}]}
        low {set change [expr {$a + $rc + $high / 2.0}]}
    }
    set d [list [expr {$t0 + $rd}] $start $change $start [expr {$change + $rd}] $target]
    if {$kind eq "hold"} {
        set back [expr {$mid_b + $offset - $rd / 2.0}]
        if {$back < $change + $rd} {
            error "char: a hold sample at [format %.3g $offset] s turns D back before it reaches its target"
        }
        lappend d $back $target [expr {$back + $rd}] $start
    }
    set check [expr {$kind eq "high" ? $t0 + 2 * $period - 0.3e-9 : $b + $high - 0.2e-9}]
    return [dict create clk $clk d $d edge [expr {$b - 0.5e-9}] end $check length [expr {2 * $period}]]
}

# a session with one transient per search, each holding the samples at the offsets given for it
proc char::constraint_session {cell corner netlist plan title} {
    set description [cell $cell]
    set vdd [dict get [corner $corner] vdd]
    set lines [head $cell $corner "$cell $corner $title" $netlist]
    set held [dict get $description held]
    foreach pin [dict get $description inputs] {
        if {$pin in {CLK D}} continue
        lappend lines "[source_name $pin] [string tolower $pin] 0 [level [dict get $held $pin] $vdd]"
    }
    lappend lines "[source_name D] d 0 0" "[source_name CLK] clk 0 0" "cload q 0 [expr {[template::get load_1] * 1e-15}]"
    set control {".control" "set num_threads=1"}
    set keys {}
    set half_vdd [expr {$vdd / 2.0}]
    set transients 0
    set wakes {}
    foreach {search offsets} $plan {
        lassign $search name kind value clock data
        if {$kind eq "recovery"} {
            lappend wakes $search $offsets
            continue
        }
        set clk {0 0}
        set d {}
        set t0 0.0
        set samples {}
        foreach offset $offsets {
            set s [sample $kind $value $offset $t0 $clock $data $vdd]
            lappend clk {*}[dict get $s clk]
            # D keeps the last sample's level up to t0, then steps to the new start in one ramp
            # (without the point at t0 it would drift linearly across the whole last sample)
            set points [dict get $s d]
            lappend d $t0 [expr {[llength $d] ? [lindex $d end] : [lindex $points 1]}] {*}$points
            lappend samples $s
            set t0 [expr {$t0 + [dict get $s length]}]
        }
        lappend control "alter @[source_name CLK]\[pwl\] = \[ $clk \]" "alter @[source_name D]\[pwl\] = \[ $d \]"
        lappend control "tran 5e-12 $t0 0 20e-12"
        incr transients
        set edge [expr {$value ? "rise" : "fall"}]
        set k 0
        foreach s $samples {
            set after [dict get $s edge]
            set tag [string map {. _} $name]_$k
            lappend control \
                "meas tran t_$tag trig v(clk) val=$half_vdd rise=1 td=$after targ v(q) val=$half_vdd $edge=1 td=$after" \
                "echo \"result $name.$k.tcq \$&t_$tag\"" \
                "meas tran e_$tag find v(q) at=[dict get $s end]" \
                "echo \"result $name.$k.q \$&e_$tag\""
            lappend keys $name.$k.q
            incr k
        }
    }

    # wake chains in a circuit of their own, loaded once the DUT's transients are done, because
    # in the DUT's circuit their devices are evaluated at every step of those transients too (one
    # chain made a secant session's transients 3.3 times as slow)
    set files {}
    if {[llength $wakes]} {
        set file "$cell.$corner.$title.recovery.sp"
        set cases [lmap {search offsets} $wakes {set search}]
        dict set files $file [recovery_circuit $cell $corner $netlist $cases]
        lassign [recovery_control $cell $vdd $wakes] wake_control wake_keys count
        lappend control "source $file" {*}$wake_control
        lappend keys {*}$wake_keys
        incr transients $count
    }
    lappend control "quit" ".endc" ".end"
    return [list [concat $lines $control] $keys $transients $files]
}

# a sample passes when Q crosses to value within 10% more than the reference CLK-to-Q and is still
# on that side of mid-supply at the check; a missing CLK-to-Q (Q never crossed) fails it
proc char::sample_passes {results name k value vdd reference} {
    if {![dict exists $results $name.$k.tcq]} {
        return 0
    }
    set q [dict get $results $name.$k.q]
    set settled [expr {$value ? $q > 0.5 * $vdd : $q < 0.5 * $vdd}]
    return [expr {$settled && [dict get $results $name.$k.tcq] <= 1.1 * $reference}]
}

# the next offset inside a bracket: secant on the push-out where both ends have a CLK-to-Q, else halving.
# A bracket wider than widest is halved whatever the ratios, because a secant that lands next to
# one end can creep along a steep wall and leave most of the bracket after three steps. Target is
# the limit of the measure that the ratios stand for (1.1 times the CLK-to-Q)
proc char::next_offset {pass fail {widest ""} {target 1.1}} {
    lassign $pass offset_pass ratio_pass
    lassign $fail offset_fail ratio_fail
    set middle [expr {($offset_pass + $offset_fail) / 2.0}]
    if {$ratio_fail eq "" || $ratio_pass eq "" || $ratio_fail == $ratio_pass} {
        return $middle
    }
    if {$widest ne "" && abs($offset_pass - $offset_fail) > $widest} {
        return $middle
    }
    set guess [expr {$offset_pass - ($ratio_pass - $target) * ($offset_fail - $offset_pass) / ($ratio_fail - $ratio_pass)}]
    set low [expr {min($offset_pass, $offset_fail)}]
    set high [expr {max($offset_pass, $offset_fail)}]
    set margin [expr {0.05 * ($high - $low)}]
    if {$guess <= $low + $margin || $guess >= $high - $margin} {
        return $middle
    }
    return $guess
}

# runs one session of a job in a worker's folder and logs it; returns its results
proc char::session {folder name deck keys transients {optional ""} {files {}}} {
    variable counts
    set log [run [file join $folder $name.sp] $deck $files]
    dict incr counts starts
    dict incr counts transients $transients
    return [parse $log $keys $optional]
}

# a wake sample works when, at the check, the first flop's Q lies within recovery_tolerance of vdd
# of the rail opposite to value and the second flop's Q as near value's rail; the measure is the
# larger of the two distances, as a share of vdd
proc char::recovery_margin {results name k value vdd} {
    foreach out {q1 q2} {
        if {![dict exists $results $name.$k.$out]} {
            error "char: no value for $name.$k.$out"
        }
    }
    set first [expr {abs([dict get $results $name.$k.q1] - [level [expr {!$value}] $vdd]) / $vdd}]
    set second [expr {abs([dict get $results $name.$k.q2] - [level $value $vdd]) / $vdd}]
    return [expr {max($first, $second)}]
}

proc char::recovery_works {margin} {
    return [expr {$margin <= [template::get recovery_tolerance]}]
}

# every stored node of a wake sample must sit on its own side of the middle of the sleeping swing,
# read just before the wake
proc char::recovery_held {cell corner results name k value vdd} {
    set middle [expr {([sleep_level 1 $vdd] + [sleep_level 0 $vdd]) / 2.0}]
    foreach {flop node bit} [recovery_nodes $cell $value] {
        set key $name.$k.$flop.$node
        if {![dict exists $results $key]} {
            error "char: $cell $corner: no value for $key"
        }
        set level [dict get $results $key]
        if {($bit && $level <= $middle) || (!$bit && $level >= $middle)} {
            error "char: $cell $corner: $name sample $k slept with the $flop flop's $node at [format %.3f $level] V, off its stored value"
        }
    }
}

# setup, hold, pulse widths and the wake recovery: one sweep session, then at most three secant sessions.
# A wake case that works at every offset of its sweep takes the floor and no secant sample
proc char::constraints {cell corner netlist folder} {
    set vdd [dict get [corner $corner] vdd]
    set tolerance [template::get recovery_tolerance]
    set searches [searches]
    set wakes [recovery_cases $cell]
    set plan {}
    foreach search [concat $searches $wakes] {
        lappend plan $search [sweep_offsets [lindex $search 1]]
    }
    lassign [constraint_session $cell $corner $netlist $plan sweep] deck keys transients files
    set results [session $folder $cell.$corner.sweep $deck $keys $transients *.tcq $files]

    set brackets {}
    set widths {}
    foreach search $searches {
        lassign $search name kind value
        set offsets [sweep_offsets $kind]
        if {![sample_passes $results $name 0 $value $vdd inf]} {
            error "char: $cell $corner: $name fails at its easiest offset [lindex $offsets 0]"
        }
        set reference [dict get $results $name.0.tcq]
        set pass [list [lindex $offsets 0] 1.0]
        set fail {}
        for {set k 1} {$k < [llength $offsets]} {incr k} {
            set ratio [expr {[dict exists $results $name.$k.tcq] ? [dict get $results $name.$k.tcq] / $reference : ""}]
            if {[sample_passes $results $name $k $value $vdd $reference]} {
                set pass [list [lindex $offsets $k] $ratio]
            } else {
                set fail [list [lindex $offsets $k] $ratio]
                break
            }
        }
        if {$fail eq ""} {
            error "char: $cell $corner: $name still passes at [lindex $offsets end], past its window"
        }
        dict set brackets $name [list $pass $fail $reference $value]
        dict set widths $name [expr {abs([lindex $pass 0] - [lindex $fail 0])}]
    }

    set found {}
    set open {}
    foreach search $wakes {
        lassign $search name kind value
        set offsets [sweep_offsets $kind]
        set pass {}
        set fail {}
        for {set k 0} {$k < [llength $offsets]} {incr k} {
            recovery_held $cell $corner $results $name $k $value $vdd
            set margin [recovery_margin $results $name $k $value $vdd]
            if {![recovery_works $margin]} {
                set fail [list [lindex $offsets $k] $margin]
                break
            }
            set pass [list [lindex $offsets $k] $margin]
        }
        if {$pass eq ""} {
            error "char: $cell $corner: $name fails at its easiest offset [lindex $offsets 0]"
        }
        if {$fail eq ""} {
            dict set found $name [lindex $pass 0]
            continue
        }
        dict set brackets $name [list $pass $fail {} $value]
        dict set widths $name [expr {abs([lindex $pass 0] - [lindex $fail 0])}]
        lappend open $search
    }

    # step N may take the secant only in a bracket no wider than the sweep's halved N - 1 times
    foreach step {1 2 3} {
        set plan {}
        foreach search [concat $searches $open] {
            set name [lindex $search 0]
            lassign [dict get $brackets $name] pass fail
            set widest [expr {[dict get $widths $name] / (1 << ($step - 1))}]
            set target [expr {[lindex $search 1] eq "recovery" ? $tolerance : 1.1}]
            lappend plan $search [list [next_offset $pass $fail $widest $target]]
        }
        lassign [constraint_session $cell $corner $netlist $plan secant$step] deck keys transients files
        set results [session $folder $cell.$corner.secant$step $deck $keys $transients *.tcq $files]
        foreach search $searches {
            set name [lindex $search 0]
            lassign [dict get $brackets $name] pass fail reference value
            set offset [lindex $plan [expr {[lsearch -exact $plan $search] + 1}] 0]
            set ratio [expr {[dict exists $results $name.0.tcq] ? [dict get $results $name.0.tcq] / $reference : ""}]
            if {[sample_passes $results $name 0 $value $vdd $reference]} {
                set pass [list $offset $ratio]
            } else {
                set fail [list $offset $ratio]
            }
            dict set brackets $name [list $pass $fail $reference $value]
        }
        foreach search $open {
            set name [lindex $search 0]
            lassign [dict get $brackets $name] pass fail - value
            set offset [lindex $plan [expr {[lsearch -exact $plan $search] + 1}] 0]
            recovery_held $cell $corner $results $name 0 $value $vdd
            set margin [recovery_margin $results $name 0 $value $vdd]
            if {[recovery_works $margin]} {
                set pass [list $offset $margin]
            } else {
                set fail [list $offset $margin]
            }
            dict set brackets $name [list $pass $fail {} $value]
        }
    }

    set constraints {}
    dict for {name bracket} $brackets {
        dict set constraints $name [lindex $bracket 0 0]
    }
    set constraints [dict merge $constraints $found]
    if {[llength $wakes]} {
        dict set constraints recovery [worst [lmap search $wakes {dict get $constraints [lindex $search 0]}]]
    }
    return $constraints
}

# the worst of the wake cases, the greatest recovery time
proc char::worst {values} {
    if {![llength $values]} {
        error "char: no recovery time to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# leakage states of a cell: {name when inputs nodesets checks}, inputs and expected levels as bits
proc char::states {cell} {
    set description [cell $cell]
    set inputs [dict get $description inputs]
    set states {}
    switch -- [dict get $description kind] {
        comb - tie {
            set count [expr {1 << [llength $inputs]}]
            for {set n 0} {$n < $count} {incr n} {
                set levels {}
                set terms {}
                set i 0
                foreach pin $inputs {
                    set bit [expr {($n >> ([llength $inputs] - 1 - $i)) & 1}]
                    dict set levels $pin $bit
                    lappend terms [expr {$bit ? $pin : "!$pin"}]
                    incr i
                }
                lappend states [list s$n [join $terms " & "] $levels {} {}]
            }
        }
        flop {
            # the nodes given a nodeset and checked, and their nets where a kit cell names them otherwise
            set storage [expr {[dict exists $description storage] ? [dict get $description storage] : {q s sb m mb}}]
            set names [expr {[dict exists $description names] ? [dict get $description names] : {}}]
            set held [dict get $description held]
            set modes [list active $held]
            if {[dict size $held]} {
                lappend modes sleep [dict map {pin bit} $held {expr {!$bit}}]
            }
            foreach {mode pair} $modes {
                foreach clock {0 1} {
                    if {$mode eq "sleep" && $clock} continue
                    foreach d {0 1} {
                        foreach q {0 1} {
                            set levels [dict merge [dict create CLK $clock D $d] $pair]
                            set terms {}
                            dict for {pin bit} $levels {
                                lappend terms [expr {$bit ? $pin : "!$pin"}]
                            }
                            lappend terms [expr {$q ? "Q" : "!Q"}]
                            # the closed latch holds Q; the open one follows its input
                            set master [expr {$clock ? $q : $d}]
                            set nodes {}
                            # asleep the master collapses, so only the slave and Q are checked
                            foreach {node bit} [list q $q s $q sb [expr {!$q}] m $master mb [expr {!$master}]] {
                                if {$mode eq "sleep" && $node in {m mb}} continue
                                if {$node in $storage} {
                                    lappend nodes [expr {[dict exists $names $node] ? [dict get $names $node] : $node}] $bit
                                }
                            }
                            lappend states [list $mode.c$clock.d$d.q$q [join $terms " & "] $levels $nodes {q s sb}]
                        }
                    }
                }
            }
        }
    }
    return $states
}

# every state of a cell in one circuit, each copy with its own sources, solved by one operating
# point. A retention flop's sleeping states do not converge from node sets (ngspice falls back to
# gmin stepping and lands on a metastable point), so for a cell with held pins every copy starts
# awake at an operating point, the sleeping ones go to sleep after 10 ns, and the powers are read at
# the end of a transient long enough for the virtual rails to settle
proc char::leakage {cell corner netlist folder} {
    variable leakage_sleep
    variable leakage_step
    set conditions [corner $corner]
    set vdd [dict get $conditions vdd]
    set lines [lrange [head $cell $corner "$cell $corner leakage" $netlist] 0 4]
    set ports [ports $cell $netlist]
    set description [cell $cell]
    set settled [expr {[dict exists $description held] && [dict size [dict get $description held]] > 0}]
    if {$settled} {
        set control [list ".control" "set num_threads=1" "option method=gear" \
            "tran 1n [expr {$leakage_sleep + 10e-9}] 0 $leakage_step" "let last = length(time) - 1"]
        set at {[last]}
    } else {
        set control {".control" "set num_threads=1" "op"}
        set at ""
    }
    set keys {}
    set nodesets {}
    foreach state [states $cell] {
        lassign $state name when levels nodes checks
        set tag [string map {. _} $name]
        set asleep [string match sleep* $name]
        set nets {}
        set sources {}
        foreach port $ports {
            set net ${tag}_[string tolower $port]
            lappend nets $net
            switch -- $port {
                VPWR - VPB {set value $vdd}
                VGND - VNB {set value 0}
                default {set value [expr {[dict exists $levels $port] ? [level [dict get $levels $port] $vdd] : ""}]}
            }
            if {$value eq ""} continue
            if {$asleep && $settled && [dict exists [dict get [cell $cell] held] $port]} {
                set awake [level [dict get [cell $cell] held $port] $vdd]
                lappend lines "v_$net $net 0 pwl(0 $awake 10n $awake 10.1n $value)"
            } else {
                lappend lines "v_$net $net 0 $value"
            }
            lappend sources v_$net $value
        }
        lappend lines "x$tag $nets $cell"
        set power {}
        foreach {source value} $sources {
            lappend power "-$value*i($source)$at"
        }
        lappend control "let p = [join $power +]" "echo \"result $name.power \$&p\""
        lappend keys $name.power
        foreach {node bit} $nodes {
            set path [expr {$node eq "q" ? "${tag}_q" : "x$tag.$node"}]
            set level [level $bit $vdd]
            if {$asleep && !$settled} {
                # asleep the storage nodes follow the virtual rails
                set level [sleep_level $bit $vdd]
            }
            lappend nodesets "v($path)=$level"
            lappend control "let value = v($path)$at" "echo \"result $name.$node \$&value\""
            lappend keys $name.$node
        }
        if {$settled} {
            lappend nodesets {*}[rail_nodesets x$tag $vdd active]
        }
    }
    if {[llength $nodesets]} {
        lappend lines ".nodeset [join $nodesets { }]"
    }
    lappend control "quit" ".endc" ".end"
    set results [session $folder $cell.$corner.leakage [concat $lines $control] $keys [expr {$settled ? 1 : 0}]]

    # every stored node must sit on its own side of the middle of its swing
    set leakage {}
    foreach state [states $cell] {
        lassign $state name when levels nodes checks
        foreach {node bit} $nodes {
            set value [dict get $results $name.$node]
            set middle [expr {[string match sleep* $name] ? ([sleep_level 1 $vdd] + [sleep_level 0 $vdd]) / 2.0 : $vdd / 2.0}]
            if {($bit && $value <= $middle) || (!$bit && $value >= $middle)} {
                error "char: $cell $corner: state $name lost its stored value at $node ([format %.3f $value] V)"
            }
        }
        lappend leakage $name $when [dict get $results $name.power]
    }
    return $leakage
}

# Liberty group and stored value of each constraint table: a setup's D edge is the one into the
# stored value, a hold's the one out of it, after the clock edge
proc char::constraint_order {kind} {
    switch -- $kind {
        setup {return {rise_constraint 1 fall_constraint 0}}
        hold {return {rise_constraint 0 fall_constraint 1}}
    }
    error "char: no constraint kind $kind"
}

# a flop's single setup, hold or pulse width: the greater of storing 1 and storing 0
proc char::limit {values kind} {
    foreach value {1 0} {
        if {![dict exists $values $kind.$value]} {
            error "char: no $kind.$value for the specify block"
        }
    }
    return [expr {max([dict get $values $kind.1], [dict get $values $kind.0])}]
}

# counts.tsv: a header, then cell, corner, kind, starts and transients of each job; returns the
# ngspice starts of each cell and corner, and fails on a garbled line or on more than limit starts
proc char::check_counts {path limit} {
    if {![file readable $path]} {
        error "char: no counts file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne [join {cell corner kind starts transients} \t]} {
        error "char: $path: the first line is not the counts header"
    }
    if {[llength $lines] < 2} {
        error "char: $path: no jobs"
    }
    set starts [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 3]]
                || ![string is integer -strict [lindex $fields 4]]} {
            error "char: $path: cannot read '$line'"
        }
        lassign $fields cell corner kind count transients
        dict incr starts "$cell $corner" $count
    }
    dict for {key count} $starts {
        if {$count > $limit} {
            error "char: $key took $count ngspice starts, more than $limit"
        }
    }
    return $starts
}
