source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] liberty.tcl]

set workers 2
if {[lindex $argv 0] eq "-j"} {
    set workers [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set out [file normalize [lindex $argv 0]]
file mkdir $out [file join $out results] [file join $out lib] [file join $out specify]

proc kinds {cell} {
    switch -- [dict get [char::cell $cell] kind] {
        comb {return {comb_timing leakage}}
        tie {return {leakage}}
        flop {return {flop_timing constraints leakage}}
        none {return {}}
    }
}

# jobs, longest first, so that the pool ends together; a job whose result is already in OUTDIR is kept
set jobs {}
foreach corner [dict keys $char::corners] {
    foreach cell [dict keys $char::cells] {
        foreach kind [kinds $cell] {
            if {[file exists [file join $out results $cell.$corner.$kind]]} continue
            set weight [dict get {constraints 3 flop_timing 2 comb_timing 1 leakage 0} $kind]
            lappend jobs [list $weight $cell $corner $kind]
        }
    }
}
set jobs [lsort -integer -decreasing -index 0 $jobs]

# pool: each worker has its own folder and runs one job, so one ngspice process, at a time
set running {}
set failed {}
proc start {slot} {
    global jobs running out
    if {![llength $jobs]} return
    set jobs [lassign $jobs job]
    lassign $job - cell corner kind
    set result [file join $out results $cell.$corner.$kind]
    set folder [file join $out worker$slot]
    set channel [open |[list tclsh [file join $char::root char job.tcl] $cell $corner $kind $folder $result 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $slot $channel $job]
    dict set running $slot $job
}
proc finish {slot channel job} {
    global running failed done
    if {[gets $channel line] >= 0} {
        puts $line
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "[lrange $job 1 end]: $message"
    }
    dict unset running $slot
    start $slot
    if {![dict size $running]} {
        set done 1
    }
}
set started [clock milliseconds]
for {set slot 0} {$slot < $workers} {incr slot} {
    start $slot
}
if {[dict size $running]} {
    vwait done
}
if {[llength $failed]} {
    foreach line $failed {
        puts stderr "char: $line"
    }
    exit 1
}

proc load_result {cell corner kind} {
    global out
    set path [file join $out results $cell.$corner.$kind]
    set channel [open $path r]
    set data [lindex [read $channel] 0]
    close $channel
    return $data
}

proc area {cell} {
    set channel [open [file join $char::root build layout lef $cell.lef] r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $text -> width height]} {
        error "char: no SIZE in the LEF of $cell"
    }
    return [expr {$width * $height}]
}

# energy the supplies deliver in one window of a timing point (supply_WINDOW and body_WINDOW charges),
# less the leakage over the window's span
proc energy {timing point window vdd leakage} {
    set charge [expr {[dict get $timing $point.supply_$window] + [dict get $timing $point.body_$window]}]
    expr {-$vdd * $charge - $leakage * [dict get $timing $point.span_$window]}
}

# mean leakage power of the active states, as in cell_leakage_power
proc active_leakage {cell corner} {
    set total 0.0
    set count 0
    foreach {name when power} [load_result $cell $corner leakage] {
        if {[string match sleep* $name]} continue
        set total [expr {$total + $power}]
        incr count
    }
    if {!$count} {
        error "char: $cell $corner: no active leakage state"
    }
    return [expr {$total / $count}]
}

# comb arcs: supply energy in each window, less the load's CV2 where the output rose
proc comb_cell {cell corner} {
    global specify
    set description [char::cell $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set timing [load_result $cell $corner comb_timing]
    set leakage [active_leakage $cell $corner]
    set text ""
    set loads [char::grid load]
    foreach pin [dict get $description inputs] {
        set arcs [lsearch -all -inline -index 0 [dict get $description arcs] $pin]
        set prefix "$pin.[lindex $arcs 0 1].0.0"
        set rise [expr {-[dict get $timing $prefix.pin_rise_charge] / $vdd}]
        set fall [expr {[dict get $timing $prefix.pin_fall_charge] / $vdd}]
        append text [liberty::input_pin $pin $rise $fall]
    }
    foreach {output function} [dict get $description outputs] {
        append text "        pin ($output) \{\n            direction : output ;\n            function : \"$function\" ;\n"
        append text "            related_power_pin : VPWR ;\n            related_ground_pin : VGND ;\n"
        foreach arc [lsearch -all -inline -index 1 [dict get $description arcs] $output] {
            lassign $arc input - sense
            set prefix $input.$output
            append text "            timing () \{\n                related_pin : \"$input\" ;\n                timing_sense : $sense ;\n                timing_type : combinational ;\n"
            foreach {group quantity} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
                append text [liberty::group 16 $group delay_7x7 [liberty::table $timing $prefix $quantity 1e9]]
            }
            append text "            \}\n"
            foreach edge {rise fall} {
                dict set specify $cell $corner $prefix.$edge [expr {[dict get $timing $prefix.0.0.${edge}_delay] * 1e9}]
            }
            # the input's rise drives the output one way, its fall the other
            set first [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
            foreach edge {rise fall} {
                set window [expr {$edge eq $first ? "rise" : "fall"}]
                set rows {}
                for {set i 0} {$i < 7} {incr i} {
                    set row {}
                    for {set j 0} {$j < 7} {incr j} {
                        set point $prefix.$i.$j
                        set energy [energy $timing $point ${window}_charge $vdd $leakage]
                        if {$edge eq "rise"} {
                            set energy [expr {$energy - [lindex $loads $j] * 1e-15 * $vdd * $vdd}]
                        }
                        lappend row [expr {$energy * 1e12}]
                    }
                    lappend rows [liberty::row $row]
                }
                dict set power $edge $rows
            }
            append text "            internal_power () \{\n                related_pin : \"$input\" ;\n"
            append text [liberty::group 16 rise_power energy_7x7 [dict get $power rise]]
            append text [liberty::group 16 fall_power energy_7x7 [dict get $power fall]]
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    return $text
}

proc tie_cell {cell corner} {
    set text ""
    foreach {output function} [dict get [char::cell $cell] outputs] {
        append text "        pin ($output) \{\n            direction : output ;\n            function : \"$function\" ;\n"
        append text "            related_power_pin : VPWR ;\n            related_ground_pin : VGND ;\n        \}\n"
    }
    return $text
}

proc flop_cell {cell corner} {
    global specify
    set description [char::cell $cell]
    set vdd [dict get [char::corner $corner] vdd]
    set timing [load_result $cell $corner flop_timing]
    set limits [load_result $cell $corner constraints]
    set leakage [active_leakage $cell $corner]
    set loads [char::grid load]
    set text "        ff (IQ, IQN) \{\n            clocked_on : \"CLK\" ;\n            next_state : \"D\" ;\n        \}\n"

    # CLK: pulse widths, capacitance and the energy of a cycle that leaves Q alone
    set rise [expr {-[dict get $timing CLK.Q.0.0.clk_clock_rise] / $vdd}]
    set fall [expr {[dict get $timing CLK.Q.0.0.clk_clock_fall] / $vdd}]
    set high [expr {[char::limit $limits high] * 1e9}]
    set low [expr {[char::limit $limits low] * 1e9}]
    set extra "            clock : true ;\n            min_pulse_width_high : [liberty::number $high] ;\n            min_pulse_width_low : [liberty::number $low] ;\n"
    append extra "            internal_power () \{\n"
    foreach {edge window} {rise clock_rise fall clock_fall} {
        set row {}
        for {set i 0} {$i < 7} {incr i} {
            lappend row [expr {[energy $timing CLK.Q.$i.0 $window $vdd $leakage] * 1e12}]
        }
        append extra [liberty::group 16 ${edge}_power energy_7 [list [liberty::row $row]]]
    }
    append extra "            \}\n"
    append text [liberty::input_pin CLK $rise $fall $extra]

    # D: capacitance with CLK low, its energy at each of its slews, and the constraints against CLK rising
    set rise [expr {-[dict get $timing CLK.Q.0.0.d_d_rise] / $vdd}]
    set fall [expr {[dict get $timing CLK.Q.0.0.d_d_fall] / $vdd}]
    set extra "            internal_power () \{\n"
    foreach {edge window} {rise d_rise fall d_fall} {
        set row {}
        for {set i 0} {$i < 7} {incr i} {
            lappend row [expr {[energy $timing CLK.Q.$i.0 $window $vdd $leakage] * 1e12}]
        }
        append extra [liberty::group 16 ${edge}_power energy_7 [list [liberty::row $row]]]
    }
    append extra "            \}\n"
    foreach kind {setup hold} {
        append extra "            timing () \{\n                related_pin : \"CLK\" ;\n                timing_type : ${kind}_rising ;\n"
        foreach {group value} [char::constraint_order $kind] {
            set rows {}
            for {set i 0} {$i < 3} {incr i} {
                set row {}
                for {set j 0} {$j < 3} {incr j} {
                    lappend row [expr {[dict get $limits $kind.$value.$i.$j] * 1e9}]
                }
                lappend rows [liberty::row $row]
            }
            append extra [liberty::group 16 $group constraint_3x3 $rows]
            dict set specify $cell $corner $kind.$value [expr {[dict get $limits $kind.$value.0.0] * 1e9}]
        }
        append extra "            \}\n"
    }
    append text [liberty::input_pin D $rise $fall $extra]

    # pins held in active mode, switched together into sleep and out of it. SLEEP leaves sleep with
    # its fall and SLEEPB with its rise, and CLK may rise no sooner than the wake recovery time after
    # either, because in a block either can come later
    set checks {}
    set held_pins [dict get $description held]
    if {[dict size $held_pins]} {
        if {![dict exists $limits recovery]} {
            error "char: $cell $corner: no wake recovery time"
        }
        set recovery [expr {[dict get $limits recovery] * 1e9}]
    }
    foreach {pin bit} $held_pins {
        set first [dict get $timing $pin.first]
        set second [dict get $timing $pin.second]
        if {$bit} {
            lassign [list [expr {-$second / $vdd}] [expr {$first / $vdd}]] rise fall
        } else {
            lassign [list [expr {-$first / $vdd}] [expr {$second / $vdd}]] rise fall
        }
        set wake [expr {$bit ? "rise" : "fall"}]
        set extra "            timing () \{\n                related_pin : \"CLK\" ;\n                timing_type : recovery_rising ;\n"
        append extra [liberty::group 16 ${wake}_constraint scalar [list [liberty::row [list $recovery]]]]
        append extra "            \}\n"
        lappend checks [list [expr {$bit ? "posedge" : "negedge"}] $pin $recovery]
        append text [liberty::input_pin $pin $rise $fall $extra]
    }
    if {[llength $checks]} {
        dict set specify $cell $corner recovery $checks
    }

    # Q: CLK-to-Q, with the energy beyond a cycle that leaves Q alone
    append text "        pin (Q) \{\n            direction : output ;\n            function : \"IQ\" ;\n"
    append text "            related_power_pin : VPWR ;\n            related_ground_pin : VGND ;\n"
    append text "            timing () \{\n                related_pin : \"CLK\" ;\n                timing_sense : non_unate ;\n                timing_type : rising_edge ;\n"
    foreach {group quantity} {cell_rise rise_delay rise_transition rise_slew cell_fall fall_delay fall_transition fall_slew} {
        append text [liberty::group 16 $group delay_7x7 [liberty::table $timing CLK.Q $quantity 1e9]]
    }
    append text "            \}\n            internal_power () \{\n                related_pin : \"CLK\" ;\n"
    foreach edge {rise fall} {
        set rows {}
        for {set i 0} {$i < 7} {incr i} {
            set row {}
            for {set j 0} {$j < 7} {incr j} {
                set point CLK.Q.$i.$j
                # a cycle with Q held at the lightest load: Q's load takes no charge in it
                set held CLK.Q.$i.0
                set value [expr {[energy $timing $point $edge $vdd $leakage] - [energy $timing $held clock_rise $vdd $leakage]
                    - [energy $timing $held clock_fall $vdd $leakage]}]
                if {$edge eq "rise"} {
                    set value [expr {$value - [lindex $loads $j] * 1e-15 * $vdd * $vdd}]
                }
                lappend row [expr {$value * 1e12}]
            }
            lappend rows [liberty::row $row]
        }
        append text [liberty::group 16 ${edge}_power energy_7x7 $rows]
    }
    append text "            \}\n        \}\n"
    dict set specify $cell $corner high $high
    dict set specify $cell $corner low $low
    foreach edge {rise fall} {
        dict set specify $cell $corner CLK.Q.$edge [expr {[dict get $timing CLK.Q.0.0.${edge}_delay] * 1e9}]
    }
    return $text
}

# libraries
set specify {}
foreach corner [dict keys $char::corners] {
    set text [liberty::head mistack_$corner $corner]
    foreach cell [dict keys $char::cells] {
        set description [char::cell $cell]
        set kind [dict get $description kind]
        set pins [char::ports $cell [file join $char::root build extracted $cell.spice]]
        append text "    cell ($cell) \{\n        area : [liberty::number [area $cell]] ;\n"
        append text [liberty::pg_pins $pins]
        if {$kind ne "none"} {
            append text [liberty::leakage [load_result $cell $corner leakage]]
        }
        switch -- $kind {
            comb {append text [comb_cell $cell $corner]}
            tie {append text [tie_cell $cell $corner]}
            flop {append text [flop_cell $cell $corner]}
        }
        append text "    \}\n"
    }
    append text "\}\n"
    set channel [open [file join $out lib mistack_$corner.lib] w]
    puts -nonewline $channel $text
    close $channel
}

# specify blocks for the Verilog views, from the typical corner's smallest slew and load
dict for {cell corners} $specify {
    set values [dict get $corners tt_025C_1v80]
    set lines {"    specify"}
    if {[dict exists $values CLK.Q.rise]} {
        set setup [char::limit $values setup]
        set hold [char::limit $values hold]
        lappend lines \
            "        (posedge CLK => (Q +: D)) = ([liberty::number [dict get $values CLK.Q.rise]], [liberty::number [dict get $values CLK.Q.fall]]);" \
            "        \$setup(D, posedge CLK, [liberty::number $setup]);" \
            "        \$hold(posedge CLK, D, [liberty::number $hold]);" \
            "        \$width(posedge CLK, [liberty::number [dict get $values high]]);" \
            "        \$width(negedge CLK, [liberty::number [dict get $values low]]);"
        if {[dict exists $values recovery]} {
            foreach check [dict get $values recovery] {
                lassign $check edge pin recovery
                lappend lines "        \$recovery($edge $pin, posedge CLK, [liberty::number $recovery], notifier);"
            }
        }
    } else {
        foreach arc [dict get [char::cell $cell] arcs] {
            lassign $arc input output
            lappend lines "        ($input => $output) = ([liberty::number [dict get $values $input.$output.rise]], [liberty::number [dict get $values $input.$output.fall]]);"
        }
    }
    lappend lines "    endspecify"
    set channel [open [file join $out specify $cell.v] w]
    puts $channel [join $lines \n]
    close $channel
}

# an empty block for the cells with no arc, so that the Verilog step finds a file for every cell
foreach cell [dict keys $char::cells] {
    if {![dict exists $specify $cell]} {
        close [open [file join $out specify $cell.v] w]
    }
}

# counts of ngspice starts and transients, per cell and corner
set lines [list [join {cell corner kind starts transients} \t]]
foreach path [lsort [glob -nocomplain [file join $out results *.counts]]] {
    set channel [open $path r]
    lappend lines [join [lindex [split [string trim [read $channel]] \n] 0] \t]
    close $channel
}
set channel [open [file join $out counts.tsv] w]
puts $channel [join $lines \n]
close $channel
# the budget: at most 6 ngspice starts for each cell and corner
char::check_counts [file join $out counts.tsv] 6
puts [format "char: done in %.0f s with %d workers" [expr {([clock milliseconds] - $started) / 1000.0}] $workers]
