package require tcltest 2
namespace import tcltest::*

set blocksleep_root [file normalize [file join [file dirname [info script]] ..]]
set blocksleep_cases [file join $blocksleep_root tests cases blocksleep]
set blocksleep_script [file join $blocksleep_root bench blocksleep.tcl]
set blocksleep_count 0

source $blocksleep_script

proc blocksleep_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc blocksleep_write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc blocksleep_scratch {} {
    global blocksleep_count
    set folder [file join [temporaryDirectory] blocksleep [incr blocksleep_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a recorded run: tt (signoff sim at tt_025C_1v80) or reference (the reference transient)
proc blocksleep_raw {name} {
    global blocksleep_cases
    bench::read_raw [file join $blocksleep_cases ${name}_raw.txt]
}

proc blocksleep_deck {name} {
    global blocksleep_cases
    blocksleep_read [file join $blocksleep_cases ${name}_deck.txt]
}

proc blocksleep_points {name} {
    global blocksleep_cases
    blocksleep::read_description [file join $blocksleep_cases ${name}_deck.txt]
}

proc blocksleep_set {rawName name value} {
    upvar $rawName raw
    if {![dict exists $raw $name]} {
        error "no record $name in the case"
    }
    dict set raw $name $value
}

proc blocksleep_unset {rawName name} {
    upvar $rawName raw
    if {![dict exists $raw $name]} {
        error "no record $name in the case"
    }
    dict unset raw $name
}

# every current of a point times a factor, which keeps its breakdown
proc blocksleep_scale {rawName point factor} {
    upvar $rawName raw
    foreach name [concat [dict keys $raw $point.source.*.i] [dict keys $raw $point.meter.*.i]] {
        dict set raw $name [expr {[dict get $raw $name] * $factor}]
    }
}

proc blocksleep_bank {raw point} {
    blocksleep::bank [blocksleep::kind_powers $raw $point [dict get [blocksleep_points tt] $point meters]]
}

# scales our point of a pattern so that its bank over the kit's becomes target
proc blocksleep_aim {rawName pattern target} {
    upvar $rawName raw
    set ratio [expr {[blocksleep_bank $raw ours_$pattern] / [blocksleep_bank $raw kit_$pattern]}]
    blocksleep_scale raw ours_$pattern [expr {$target / $ratio}]
}

# a run folder with raw.txt and deck.txt, from records and deck text
proc blocksleep_folder {raw deck} {
    set folder [blocksleep_scratch]
    set text ""
    dict for {name value} $raw {
        append text "raw $name $value\n"
    }
    blocksleep_write_text [file join $folder raw.txt] $text
    blocksleep_write_text [file join $folder deck.txt] $deck
    return $folder
}

# runs the bench's reduction on a run folder; returns {exit-status stdout stderr}
proc blocksleep_run {folder} {
    global blocksleep_script
    set errors [file join [temporaryDirectory] blocksleep_stderr.txt]
    set status 0
    if {[catch {exec tclsh $blocksleep_script reduce $folder 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set message [string trim [blocksleep_read $errors]]
    file delete $errors
    return [list $status $output $message]
}

# figures printed by the bench, failing on any other line
proc blocksleep_figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

proc blocksleep_post {raw {deck ""}} {
    if {$deck eq ""} {
        set deck [blocksleep_deck tt]
    }
    lassign [blocksleep_run [blocksleep_folder $raw $deck]] status output errors
    if {$status != 0} {
        error "the reduction failed: $errors"
    }
    return [blocksleep_figures $output]
}

proc blocksleep_near {value expected {tolerance 1e-5}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sets one meter of a point so that its kinds sum to the sources' total times (1 + share)
proc blocksleep_offset {rawName point kind global share} {
    upvar $rawName raw
    set parts [dict get [blocksleep_points tt] $point]
    set total [blocksleep::total $raw $point [dict get $parts sources]]
    set sum [tcl::mathop::+ 0.0 {*}[dict values [blocksleep::kind_powers $raw $point [dict get $parts meters]]]]
    set volts [dict get $raw $point.source.$global.v]
    set name $point.meter.$kind.$global.i
    blocksleep_set raw $name [expr {[dict get $raw $name] + ((1 + $share) * $total - $sum) / $volts}]
}

# the deck text without the lines of one point, and those lines
proc blocksleep_split {deck point} {
    set kept {}
    set taken {}
    foreach line [split $deck \n] {
        if {[lindex $line 1] eq $point} {
            lappend taken $line
        } else {
            lappend kept $line
        }
    }
    list [join $kept \n] [join $taken \n]
}

# the models at tt as signoff's header spells them out, because ngspice takes seconds to read
# the whole library through .lib
proc blocksleep_header {folder} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text [blocksleep_read [file join $models sky130.lib.spice]]
    if {![regexp {(?w)^\.lib tt\n(.*?)^\.endl tt} $text -> section]} {
        error "no tt section in sky130.lib.spice"
    }
    set lines [list "* tt_025C_1v80 for tests/blocksleep.test"]
    foreach line [split $section \n] {
        if {[regexp {^\.include (\S+)} $line -> path]} {
            lappend lines ".include [file join $models $path]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    lappend lines ".option gmin=1e-15" ".temp 25" ".param vdd=1.8"
    set path [file join $folder header.spice]
    blocksleep_write_text $path [join $lines \n]\n
    return $path
}

# runs body with a namespace variable of the bench set to value, then restores it
proc blocksleep_with {name value body} {
    set saved [set ::blocksleep::$name]
    set ::blocksleep::$name $value
    try {
        uplevel 1 $body
    } finally {
        set ::blocksleep::$name $saved
    }
}

# a copy of a case file with one string replaced, which must occur
proc blocksleep_edit {source from to} {
    set text [blocksleep_read $source]
    if {[string first $from $text] < 0} {
        error "$source holds no '$from'"
    }
    set path [file join [blocksleep_scratch] [file tail $source]]
    blocksleep_write_text $path [string map [list $from $to] $text]
    return $path
}

# Liberty

# leakage of a cell in a Liberty file: {{when watts} ...}, or the cell's total under the when ""
# where it has no state; a cell with neither (tap and fill) gives an empty list
proc blocksleep_leakage {text cell} {
    if {![regexp {leakage_power_unit\s*:\s*"1([munp]?)W"} $text -> prefix]} {
        error "no leakage_power_unit"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $prefix]
    if {![regexp -indices "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $text match]} {
        error "no cell $cell"
    }
    set start [lindex $match 1]
    if {[regexp -indices -start $start {\n\s*cell\s*\(} $text next]} {
        set body [string range $text $start [lindex $next 0]]
    } else {
        set body [string range $text $start end]
    }
    set states {}
    foreach {all group} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\{([^{}]*)\}} $body] {
        if {![regexp {when\s*:\s*"([^"]*)"} $group -> when] || ![regexp {value\s*:\s*([-+0-9.eE]+)} $group -> value]} {
            error "$cell: cannot read the leakage group '$group'"
        }
        lappend states [list $when [expr {$value * $scale}]]
    }
    if {![llength $states] && [regexp {cell_leakage_power\s*:\s*([-+0-9.eE]+)} $body -> value]} {
        lappend states [list "" [expr {$value * $scale}]]
    }
    return $states
}

# a conjunction of pins, each maybe negated, under pin values; "" holds always
proc blocksleep_when {when values} {
    foreach literal [split [string map {" " ""} $when] &] {
        if {$literal eq ""} continue
        if {![regexp {^(!?)(\w+)$} $literal -> negated pin]} {
            error "cannot read the when '$when'"
        }
        if {![dict exists $values $pin]} {
            error "no value of $pin for the when '$when'"
        }
        if {[dict get $values $pin] == ($negated eq "!")} {
            return 0
        }
    }
    return 1
}

# pin values of every instance of a block at the end of the bench, from its inputs, the flops'
# bits and the logic of the buffers, inverters, isolation cell and ties
proc blocksleep_states {design pattern asleep} {
    set nets [dict create CLK 0 SIN [blocksleep::bit $pattern 0] SLEEP $asleep]
    dict for {name instance} [dict get $design instances] {
        if {[dict exists $blocksleep::flops [dict get $instance cell]]} {
            dict set nets [dict get $instance pins Q] [blocksleep::expected $pattern $name]
        }
    }
    for {set pass 0} {$pass < 20} {incr pass} {
        dict for {name instance} [dict get $design instances] {
            set pins [dict get $instance pins]
            set known [dict create]
            dict for {pin net} $pins {
                if {[dict exists $nets $net]} {
                    dict set known $pin [dict get $nets $net]
                }
            }
            switch -glob -- [dict get $instance cell] {
                *buf* {set outputs {X {A}}}
                *inv* {set outputs {Y {!A}}}
                mistack_isonand_1 {set outputs {Y {!(A && SLEEPB)}}}
                mistack_tiehi {set outputs {HI 1}}
                mistack_tielo {set outputs {LO 0}}
                default {set outputs {}}
            }
            foreach {pin formula} $outputs {
                set inputs [regexp -all -inline {[A-Z]+} $formula]
                if {[llength [lmap input $inputs {expr {[dict exists $known $input] ? $input : [continue]}}]] == [llength $inputs]} {
                    dict set nets [dict get $pins $pin] [expr [string map $known $formula]]
                }
            }
        }
    }
    set states [dict create]
    dict for {name instance} [dict get $design instances] {
        set values [dict create]
        dict for {pin net} [dict get $instance pins] {
            if {![dict exists $nets $net]} {
                error "no level of $net at $name"
            }
            dict set values $pin [dict get $nets $net]
        }
        dict set states $name $values
    }
    return $states
}

# the sum of the Liberty leakage of a block's instances in their states at the end of the bench,
# each cell from the first Liberty text that has it; returns {total bank} in W
proc blocksleep_liberty_sum {block pattern texts} {
    global blocksleep_root
    set entry [dict get $blocksleep::blocks $block]
    set design [blocksleep::read_verilog [file join $blocksleep_root [dict get $entry verilog]]]
    set states [blocksleep_states $design $pattern [dict get $entry asleep]]
    set total 0.0
    set bank 0.0
    set cells [dict create]
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        if {![dict exists $cells $cell]} {
            dict set cells $cell ""
            foreach text $texts {
                if {[regexp "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {
                    dict set cells $cell [blocksleep_leakage $text $cell]
                    break
                }
            }
        }
        set leakage [dict get $cells $cell]
        if {$leakage eq ""} {
            if {[regexp {_(tap|fill)_} $cell]} continue
            error "no Liberty leakage of $cell"
        }
        set found {}
        foreach state $leakage {
            if {[blocksleep_when [lindex $state 0] [dict get $states $name]]} {
                lappend found [lindex $state 1]
            }
        }
        if {[llength $found] != 1} {
            error "$name ($cell) matches [llength $found] leakage states"
        }
        set total [expr {$total + [lindex $found 0]}]
        if {[blocksleep::kind $name] ni $blocksleep::outside} {
            set bank [expr {$bank + [lindex $found 0]}]
        }
    }
    list $total $bank
}

proc blocksleep_libraries {} {
    global blocksleep_root
    list [blocksleep_read [file join $blocksleep_root views lib mistack_tt_025C_1v80.lib]] \
        [blocksleep_read [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
}

# the netlist writer

test blocksleep-writer-1 {a cell missing from the extracted set fails the deck, as does a missing netlist of the retention flop} -body {
    global blocksleep_root
    set extracted [blocksleep_scratch]
    foreach path [glob [file join $blocksleep_root build extracted *.spice]] {
        if {[file tail $path] ne "sky130_fd_sc_hd__buf_2.spice"} {
            file copy $path $extracted
        }
    }
    set results {}
    blocksleep_with extracted $extracted {
        lappend results [catch {blocksleep::write_deck [blocksleep_scratch] test header.spice \
            [file join $blocksleep_root build extracted mistack_dff_ds_1.spice] transient} message] \
            [string match "no extracted netlist */sky130_fd_sc_hd__buf_2.spice of sky130_fd_sc_hd__buf_2*" $message]
    }
    lappend results [catch {blocksleep::write_deck [blocksleep_scratch] test header.spice \
        [file join [blocksleep_scratch] missing.spice] transient} message] \
        [string match "no extracted netlist */missing.spice of mistack_dff_ds_1*" $message]
} -result {1 1 1 1}

test blocksleep-writer-2 {the deck's transistors are the sum over the Verilog's instances of each cell's transistors} -body {
    global blocksleep_root
    set folder [blocksleep_scratch]
    set written [blocksleep::write_deck $folder test header.spice \
        [file join $blocksleep_root build extracted mistack_dff_ds_1.spice] transient]
    set deck [blocksleep_read [file join $folder run.sp]]

    # each cell's transistors, counted in its netlist by the deck's includes
    set counts [dict create]
    foreach {- path} [regexp -all -inline -line {^\.include (\S+\.spice)$} $deck] {
        if {$path eq "header.spice"} continue
        set text [blocksleep_read $path]
        if {[regexp -line {^\.subckt (\S+)} $text -> cell]} {
            dict set counts $cell [regexp -all -line -nocase {^x\S* .*sky130_fd_pr__\S*fet_\S+} $text]
        }
    }
    set in_deck 0
    foreach {- cell} [regexp -all -inline -line {^x\S+ .* (\S+)$} $deck] {
        incr in_deck [dict get $counts $cell]
    }

    # the instances of both Verilog files, once for each pattern
    set in_verilog 0
    foreach file {shift32.v shift32_kit.v} {
        set text [blocksleep_read [file join $blocksleep_root block $file]]
        foreach {- cell} [regexp -all -inline -line {^\s*(\w+) \w+ \(.*\);$} $text] {
            if {$cell eq "module"} continue
            if {[dict exists $counts $cell]} {
                incr in_verilog [expr {3 * [dict get $counts $cell]}]
            } elseif {![regexp {_(tap|fill)_} $cell]} {
                error "the deck includes no netlist of $cell"
            }
        }
    }
    list [expr {$written == $in_deck}] [expr {$in_deck == $in_verilog}] [expr {$in_deck > 3 * 32 * (24 + 41)}] \
        [regexp -line {^\* left out, as their extracted netlists hold no transistor: tap_0 \(mistack_tap_1\), fill_0 \(mistack_fill_1\), fill_1 \(mistack_fill_2\)$} $deck] \
        [regexp -line {^x\S*_(tap|fill)_} $deck]
} -result {1 1 1 1 0}

test blocksleep-writer-3 {a garbled Verilog line fails with its line number} -body {
    global blocksleep_root
    set source [file join $blocksleep_root block shift32.v]
    set results {}
    foreach {from to} {
        ".A(CLK), .X(clock_root));" ".A(CLK) .X(clock_root));"
        "    mistack_tiehi high_tie (.HI(HI));" "    assign HI = 1'b1;"
        "    output SOUT, HI, LO;" "    output SOUT, HI, LO"
    } {
        set path [blocksleep_edit $source $from $to]
        set number [llength [split [string range [blocksleep_read $source] 0 [string first $from [blocksleep_read $source]]] \n]]
        lappend results [catch {blocksleep::read_verilog $path} message] [string match "*line $number: cannot read*" $message]
    }
    set results
} -result {1 1 1 1 1 1}

test blocksleep-writer-4 {a pin that the subcircuit lacks, or a signal port left unconnected, fails} -body {
    global blocksleep_root blocksleep_cases
    set source [file join $blocksleep_cases kit_mini.v]
    set results {}
    foreach {from to expected} {
        ".A(serial_2), .X(SOUT)" ".B(serial_2), .X(SOUT)" "output_buffer: the subcircuit sky130_fd_sc_hd__buf_2 has no pin B"
        ".D(serial_0), " "" "stage_0 leaves the port D of sky130_fd_sc_hd__dfxtp_1 unconnected"
        ".D(serial_0), " ".D(serial_0), .VPWR(SIN), " "stage_0 connects the supply pin VPWR, which the bench binds"
    } {
        set design [blocksleep::read_verilog [blocksleep_edit $source $from $to]]
        set views [blocksleep::views $design [file join $blocksleep_root build extracted mistack_dff_ds_1.spice]]
        lappend results [catch {blocksleep::block_lines t $design $views} message] [expr {$message eq $expected ? 1 : $message}]
    }
    set results
} -result {1 1 1 1 1 1}

test blocksleep-writer-5 {supply, body and block-input pins reach their kind's meters in each subcircuit's port order} -body {
    global blocksleep_root blocksleep_cases
    set design [blocksleep::read_verilog [file join $blocksleep_cases kit_mini.v]]
    set views [blocksleep::views $design [file join $blocksleep_root build extracted mistack_dff_ds_1.spice]]
    set written [blocksleep::block_lines t $design $views]
    set lines [dict get $written lines]
    list [lsearch -inline $lines xt_output_buffer*] [lsearch -inline $lines xt_input_register*] \
        [dict get $written meters] [dict get $written left]
} -result [list \
    {xt_output_buffer t_serial_2 t_output_buffer_vgnd t_output_buffer_vnb t_output_buffer_vpb t_output_buffer_vpwr t_sout sky130_fd_sc_hd__buf_2} \
    {xt_input_register t_clock_root t_input_register_sin t_serial_0 t_input_register_vpwr t_input_register_vgnd t_input_register_vpb t_input_register_vnb mistack_dff_1} \
    {clock {clk vgnd vnb vpb vpwr} input_register {sin vpwr vgnd vpb vnb} flops {vgnd vnb vpb vpwr} output_buffer {vgnd vnb vpb vpwr}} \
    {tap_0 mistack_tap_1}]

test blocksleep-writer-6 {an instance in no cell kind fails} -body {
    blocksleep::kind spare_buffer
} -returnCodes error -result {the instance spare_buffer falls in no cell kind}

test blocksleep-writer-7 {a cell line that is not a four-terminal transistor fails} -body {
    set path [file join [blocksleep_scratch] cell.spice]
    blocksleep_write_text $path ".subckt cell A Y VPWR VGND VPB VNB\nX1 Y A VGND VNB other_cell\n.ends\n"
    blocksleep::read_cell $path cell
} -returnCodes error -match glob -result {*x1 of cell is not a four-terminal transistor*}

# the breakdown by cell kind

test blocksleep-breakdown-1 {every point's kinds sum to its total within 1 %, the bank to its kinds but the input register and ties} -body {
    set figures [blocksleep_post [blocksleep_raw tt]]
    set results [expr {[dict get $figures breakdown_pct] < 1}]
    foreach block {ours kit} {
        foreach pattern $blocksleep::patterns {
            set sum 0.0
            set bank 0.0
            foreach kind [dict keys $blocksleep::kinds] {
                set name ${block}_${pattern}_${kind}_pw
                if {[dict exists $figures $name]} {
                    set sum [expr {$sum + [dict get $figures $name]}]
                    if {$kind ni $blocksleep::outside} {
                        set bank [expr {$bank + [dict get $figures $name]}]
                    }
                }
            }
            lappend results [blocksleep_near $sum [dict get $figures ${block}_${pattern}_total_pw] 0.01] \
                [blocksleep_near $bank [dict get $figures ${block}_${pattern}_bank_pw]]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test blocksleep-breakdown-2 {a kind dropped from a recorded run fails it, and so does one current missing from its records} -body {
    set raw [blocksleep_raw tt]
    set deck [blocksleep_deck tt]
    foreach global {sin vpwr vgnd vpb vnb} {
        blocksleep_unset raw kit_ones.meter.input_register.$global.i
    }
    set deck [join [lsearch -all -inline -not [split $deck \n] "meter kit_ones input_register *"] \n]
    lassign [blocksleep_run [blocksleep_folder $raw $deck]] status output errors
    set results [list [expr {$status != 0}] [string match "*the cell kinds of kit_ones sum to *more than 1 %*" $errors]]

    set raw [blocksleep_raw tt]
    blocksleep_unset raw ours_zeros.meter.clock.vgnd.i
    lassign [blocksleep_run [blocksleep_folder $raw [blocksleep_deck tt]]] status output errors
    lappend results [expr {$status != 0}] [string match "*ours_zeros.meter.clock.vgnd.i is missing*" $errors] $output
} -result {1 1 1 1 {}}

test blocksleep-breakdown-3 {kinds 1.01 % over or under the total fail the run, 0.99 % passes} -body {
    set results {}
    foreach {point share} {kit_zeros 0.0101 ours_ones -0.0101 ours_alternating 0.0099} {
        set raw [blocksleep_raw tt]
        blocksleep_offset raw $point input_register vpwr $share
        lassign [blocksleep_run [blocksleep_folder $raw [blocksleep_deck tt]]] status output errors
        lappend results $status [blocksleep_near [dict get [blocksleep_figures $output] breakdown_pct] [expr {abs($share) * 100}] 1e-3] \
            [string match "*the cell kinds of $point sum to*" $errors]
    }
    set results
} -result {1 1 1 1 1 1 0 1 0}

# the deliberate test bug of tests/faults/blocksleep_global_rails.patch, on a copy of the bench:
# a register of two kit flops simulated as kit_zeros, each copy of the bench in a tclsh of its
# own, and put in place of kit_zeros in the recorded run
test blocksleep-breakdown-4 {a deck with the input register tied to the global rails fails the run, the clean deck passes} -body {
    global blocksleep_root blocksleep_cases
    set header [blocksleep_header [blocksleep_scratch]]
    set results {}
    foreach patched {0 1} {
        set copy [blocksleep_scratch]
        file mkdir [file join $copy bench]
        foreach name {blocksleep.tcl lib.tcl} {
            file copy [file join $blocksleep_root bench $name] [file join $copy bench]
        }
        if {$patched} {
            exec patch -s -p1 -d $copy -i [file join $blocksleep_root tests faults blocksleep_global_rails.patch]
        }
        set folder [file join $copy run]
        file mkdir $folder
        blocksleep_write_text [file join $copy driver.tcl] [join [list \
            "source [file join $copy bench blocksleep.tcl]" \
            "set blocksleep::blocks {kit {verilog [file join $blocksleep_cases kit_mini.v] module kit_mini asleep 0}}" \
            "set blocksleep::extracted [file join $blocksleep_root build extracted]" \
            "set blocksleep::relax_time 0.02" \
            "blocksleep::write_deck $folder test $header [file join $blocksleep_root build extracted mistack_dff_ds_1.spice] held {} {kit zeros}" \
            "bench::ngspice $folder run.sp run.log" \
            "blocksleep::direct [file join $folder run.log]"] \n]\n
        exec tclsh [file join $copy driver.tcl]

        # the recorded run with its kit_zeros replaced by the simulated one
        set raw [dict filter [blocksleep_raw tt] script {name value} {expr {![string match kit_zeros.* $name]}}]
        set raw [dict merge $raw [bench::read_raw [file join $folder raw.txt]]]
        set deck [lindex [blocksleep_split [blocksleep_deck tt] kit_zeros] 0]
        append deck \n [lindex [blocksleep_split [blocksleep_read [file join $folder deck.txt]] kit_zeros] 1]
        lassign [blocksleep_run [blocksleep_folder $raw $deck]] status output errors
        lappend results $status [string match "*the cell kinds of kit_zeros sum to*" $errors]
    }
    set results
} -result {0 0 1 1}

# kit_ratio

test blocksleep-ratio-1 {kit_ratio takes the greater ratio in either order} -body {
    list [blocksleep::kit_ratio {0.3 0.2}] [blocksleep::kit_ratio {0.2 0.3}]
} -result {0.3 0.3}

test blocksleep-ratio-2 {kit_ratio follows the worst of two unequal patterns, first or last} -body {
    set results {}
    foreach {zeros ones} {0.8 0.7 0.7 0.8} {
        set raw [blocksleep_raw tt]
        blocksleep_aim raw zeros $zeros
        blocksleep_aim raw ones $ones
        set figures [blocksleep_post $raw]
        lappend results [format %.4f [dict get $figures kit_ratio]] [format %.4f [dict get $figures zeros_ratio]]
    }
    set results
} -result {0.8000 0.8000 0.8000 0.7000}

test blocksleep-ratio-3 {a ratio of 1.01 is printed as it is} -body {
    set raw [blocksleep_raw tt]
    blocksleep_aim raw alternating 1.01
    blocksleep_near [dict get [blocksleep_post $raw] kit_ratio] 1.01
} -result 1

# stored state

test blocksleep-held-1 {a kit flop whose Q crossed mid-supply gives held 0 and leaves its pattern out of kit_ratio} -body {
    set raw [blocksleep_raw tt]
    blocksleep_aim raw ones 0.9
    blocksleep_aim raw zeros 0.5
    set figures [blocksleep_post $raw]
    blocksleep_set raw kit_ones.flop.stage_7.q 0.89
    set lost [blocksleep_post $raw]
    list [dict get $figures held] [format %.2f [dict get $figures kit_ratio]] \
        [dict get $lost held] [dict get $lost ones_held] [format %.2f [dict get $lost kit_ratio]]
} -result {1 0.90 0 0 0.50}

test blocksleep-held-2 {a retention flop's slave latch is judged against the middle of its virtual rails} -body {
    set results {}
    foreach offset {0.001 -0.001} {
        set raw [blocksleep_raw tt]
        set middle [expr {([dict get $raw ours_ones.flop.stage_12.high] + [dict get $raw ours_ones.flop.stage_12.low]) / 2}]
        blocksleep_set raw ours_ones.flop.stage_12.s [expr {$middle + $offset}]
        lappend results [dict get [blocksleep_post $raw] held]
    }
    set results
} -result {1 0}

test blocksleep-held-3 {every flop of the reference transient holds its bit after the shift from the opposite state} -body {
    set raw [blocksleep_raw reference]
    set points [blocksleep_points reference]
    lmap point {ours_zeros ours_alternating kit_alternating} {
        list [dict size [dict get $points $point flops]] [blocksleep::held $raw $point [dict get $points $point flops]]
    }
} -result {{33 1} {33 1} {33 1}}

# settling

test blocksleep-settle-1 {a probe node 10.1 uV off over the settle window fails the run, 9.9 uV passes} -body {
    set results {}
    foreach move {10.1e-6 -10.1e-6 9.9e-6} {
        set raw [blocksleep_raw tt]
        blocksleep_set raw probe.settle.alternating_2.vgndx $move
        lassign [blocksleep_run [blocksleep_folder $raw [blocksleep_deck tt]]] status output errors
        lappend results $status [string match "*probe has not settled*" $errors] \
            [blocksleep_near [dict get [blocksleep_figures $output] settle_uv] [expr {abs($move) * 1e6}]]
    }
    set results
} -result {1 1 1 1 1 1 0 0 1}

test blocksleep-settle-2 {a stage takes the probe copy with its own two bits} -body {
    list [blocksleep::probe_copy zeros 0] [blocksleep::probe_copy zeros 31] [blocksleep::probe_copy ones 2] \
        [blocksleep::probe_copy alternating 4] [blocksleep::probe_copy alternating 31]
} -result {zeros_0 zeros_3 ones_2 alternating_2 alternating_3}

# against the Liberty and the reference transient

test blocksleep-liberty-1 {our block asleep, all 0 at tt: total and bank within 20 % of its cells' Liberty leakage in the same states} -body {
    lassign [blocksleep_liberty_sum ours zeros [blocksleep_libraries]] total bank
    set figures [blocksleep_post [blocksleep_raw tt]]
    set results {}
    foreach {spice liberty} [list [dict get $figures ours_zeros_total_pw] $total [dict get $figures ours_zeros_bank_pw] $bank] {
        set ratio [expr {$spice / ($liberty * 1e12)}]
        lappend results [expr {abs($ratio - 1) <= 0.2 ? "within" : [format "%.3g times the Liberty" $ratio]}]
    }
    set results
} -result {within within}

# the input register, from our Liberty, is three quarters of the kit block's total, so the total
# agrees where the kit's own cells do not: see blocksleep-liberty-3
test blocksleep-liberty-2 {the kit's block awake, all 0 at tt: total within 20 % of its cells' Liberty leakage in the same states} -body {
    lassign [blocksleep_liberty_sum kit zeros [blocksleep_libraries]] total bank
    set ratio [expr {[dict get [blocksleep_post [blocksleep_raw tt]] kit_zeros_total_pw] / ($total * 1e12)}]
    expr {abs($ratio - 1) <= 0.2 ? "within" : [format "%.3g times the Liberty" $ratio]}
} -result within

test blocksleep-liberty-3 {the kit's bank awake, all 0 at tt: within 20 % of the kit's Liberty leakage in the same states} -body {
    lassign [blocksleep_liberty_sum kit zeros [blocksleep_libraries]] total bank
    set ratio [expr {[dict get [blocksleep_post [blocksleep_raw tt]] kit_zeros_bank_pw] / ($bank * 1e12)}]
    expr {abs($ratio - 1) <= 0.2 ? "within" : [format "%.3g times the Liberty" $ratio]}
} -result within

test blocksleep-reference-1 {the bench's totals are within 1 % of the reference transient's on the same cells, and the banks within 2 %} -body {
    set bench [blocksleep_raw tt]
    set points [blocksleep_points tt]
    set reference [blocksleep_raw reference]
    set results {}
    foreach point {ours_zeros ours_alternating kit_alternating} {
        set parts [dict get $points $point]
        set totals {}
        set banks {}
        foreach raw [list $bench $reference] {
            lappend totals [blocksleep::total $raw $point [dict get $parts sources]]
            lappend banks [blocksleep::bank [blocksleep::kind_powers $raw $point [dict get $parts meters]]]
        }
        lappend results [blocksleep_near {*}$totals 0.01] [blocksleep_near {*}$banks 0.02]
    }
    set results
} -result {1 1 1 1 1 1}

# broken runs

test blocksleep-raw-1 {a missing record fails the run with one line} -body {
    set raw [blocksleep_raw tt]
    blocksleep_unset raw kit_alternating.flop.stage_30.sb
    lassign [blocksleep_run [blocksleep_folder $raw [blocksleep_deck tt]]] status output errors
    list [expr {$status != 0}] [llength [split $errors \n]] [string match *kit_alternating.flop.stage_30.sb* $errors] $output
} -result {1 1 1 {}}

test blocksleep-raw-2 {a garbled record fails the run with one line} -body {
    set raw [blocksleep_raw tt]
    blocksleep_set raw ours_ones.source.vpwr.i -1.2E-1x2
    lassign [blocksleep_run [blocksleep_folder $raw [blocksleep_deck tt]]] status output errors
    list [expr {$status != 0}] [llength [split $errors \n]] [string match "*cannot read*" $errors] $output
} -result {1 1 1 {}}

test blocksleep-raw-3 {no raw file or no deck file fails the run} -body {
    set results {}
    foreach name {raw.txt deck.txt} {
        set folder [blocksleep_folder [blocksleep_raw tt] [blocksleep_deck tt]]
        file delete [file join $folder $name]
        lassign [blocksleep_run $folder] status output errors
        lappend results [expr {$status != 0}] [string match "*no * file*$name" $errors] $output
    }
    set results
} -result {1 1 {} 1 1 {}}

test blocksleep-raw-4 {a garbled line of the deck file fails the run} -body {
    set results {}
    foreach line {"meter ours_zeros clock" "meter ours_zeros gates vpwr" "flop kit_ones stage_3 2" "sources kit_ones vpwr"} {
        lassign [blocksleep_run [blocksleep_folder [blocksleep_raw tt] "$line\n[blocksleep_deck tt]"]] status output errors
        lappend results [expr {$status != 0}] [string match "*line 1: cannot read*" $errors]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test blocksleep-raw-5 {a record that the deck file does not describe fails the run} -body {
    set deck [join [lsearch -all -inline -not [split [blocksleep_deck tt] \n] "meter kit_ones clock vnb"] \n]
    lassign [blocksleep_run [blocksleep_folder [blocksleep_raw tt] $deck]] status output errors
    list [expr {$status != 0}] [string match "*kit_ones.meter.clock.vnb.i is not in the deck file*" $errors] $output
} -result {1 1 {}}

test blocksleep-raw-6 {a deck file without a point, or without any settled node, fails the run} -body {
    set results {}
    set raw [dict filter [blocksleep_raw tt] script {name value} {expr {![string match ours_ones.* $name]}}]
    set deck [lindex [blocksleep_split [blocksleep_deck tt] ours_ones] 0]
    lassign [blocksleep_run [blocksleep_folder $raw $deck]] status output errors
    lappend results [expr {$status != 0}] [string match "*no sources of the point ours_ones*" $errors]
    set raw [dict filter [blocksleep_raw tt] script {name value} {expr {![string match *.settle.* $name]}}]
    set deck [join [lsearch -all -inline -not [split [blocksleep_deck tt] \n] "settle *"] \n]
    lassign [blocksleep_run [blocksleep_folder $raw $deck]] status output errors
    lappend results [expr {$status != 0}] [string match "*no settled node*" $errors]
} -result {1 1 1 1}

test blocksleep-run-1 {the command without signoff's settings fails} -body {
    global blocksleep_script
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        tclsh $blocksleep_script run} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test blocksleep-run-2 {an operating point that ngspice reached by stepping fails the run} -body {
    set folder [blocksleep_scratch]
    set results {}
    foreach line {"Note: Starting dynamic gmin stepping" "Note: Starting source stepping" "Note: Transient op started" ""} {
        blocksleep_write_text [file join $folder run.log] "Circuit: * test\n$line\nNo. of Data Rows : 12\n"
        lappend results [catch {blocksleep::direct [file join $folder run.log]}]
    }
    set results
} -result {1 1 1 0}

file delete -force [file join [temporaryDirectory] blocksleep]
cleanupTests
