package require tcltest 2
namespace import tcltest::*

set penalty_root [file normalize [file join [file dirname [info script]] ..]]
set penalty_cases [file join $penalty_root tests cases penalty]
set penalty_post [file join $penalty_root bench penalty.tcl]
set penalty_count 0

source [file join $penalty_root tech template.tcl]
source $penalty_post

proc penalty_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc penalty_scratch {} {
    global penalty_count
    set folder [file join [temporaryDirectory] penalty [incr penalty_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# runs a post script on a raw case file; returns {exit-status stdout stderr}
proc penalty_run {script case} {
    global penalty_cases
    set folder [penalty_scratch]
    file copy [file join $penalty_cases $case] [file join $folder penalty.raw]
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
    return [list $status $output [string trim [penalty_read $errors]]]
}

# name and value pairs of the "name = value" lines
proc penalty_printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

# first crossing of level after a time, rising or falling, interpolated
proc penalty_crossing {times values level after sense} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time <= $after} continue
        set before [lindex $values $index-1]
        set value [lindex $values $index]
        if {($sense eq "rise" && $before < $level && $value >= $level)
                || ($sense eq "fall" && $before > $level && $value <= $level)} {
            set start [lindex $times $index-1]
            return [expr {$start + ($time - $start) * ($level - $before) / ($value - $before)}]
        }
    }
    error "no $sense crossing of $level after $after"
}

# the bench deck at tt on the extracted cells, with the reference flop's clock and Q written
# out as a waveform; run once, the result is kept for the tests that need it
proc penalty_spice {} {
    global penalty_root penalty_spice_result
    if {[info exists penalty_spice_result]} {
        return $penalty_spice_result
    }
    set folder [penalty_scratch]
    set deck [penalty_read [file join $penalty_root bench penalty.sp]]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set dump "set wr_singlescale\nwrdata reference.txt v(clk_ref) v(q_ref)\n.endc"
    if {[regsub -line {^\.endc$} $body $dump body] != 1} {
        error "no .endc line in the deck"
    }
    set header [list "penalty cross-check" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.8" ".temp 25" ".option gmin=[template::get gmin]"]
    foreach cell {mistack_dff_1 mistack_dff_ds_1} {
        set netlist [file join $penalty_root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist"
        }
        lappend header ".include $netlist"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $header \n]\n$body
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice: $message"
    }

    set raw [bench::read_raw [file join $folder penalty.raw]]
    set times {}
    set clock {}
    set output {}
    foreach line [split [penalty_read [file join $folder reference.txt]] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "waveform line '$line'"
        }
        lassign $line time clk q
        lappend times $time
        lappend clock $clk
        lappend output $q
    }
    set penalty_spice_result [list $raw $times $clock $output]
    return $penalty_spice_result
}

# rule table entries in the deck

test penalty-grid-1 {the deck's slew and load are the grid's smallest entries} -body {
    set deck [penalty_read [file join $penalty_root bench penalty.sp]]
    set found {}
    foreach name {slew_1 load_1} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $deck -> value]} {
            error "no .param $name in the deck"
        }
        lappend found $name [expr {$value == [template::get $name]}]
    }
    set found
} -result {slew_1 1 load_1 1}

# reductions that pick the greater value

test penalty-reduce-1 {worst clock-to-Q ratio, rise edge worse} -body {
    format %.6g [penalty::tcq_ratio 1.4e-10 1.1e-10 1e-10 1e-10]
} -result 1.4

test penalty-reduce-2 {worst clock-to-Q ratio, fall edge worse} -body {
    format %.6g [penalty::tcq_ratio 1.1e-10 1.4e-10 1e-10 1e-10]
} -result 1.4

test penalty-reduce-3 {disturbance, held 0 worse} -body {
    format %.6g [penalty::disturb_frac 0.36 1.62 1.8]
} -result 0.2

test penalty-reduce-4 {disturbance, held 1 worse} -body {
    format %.6g [penalty::disturb_frac 0.18 1.44 1.8]
} -result 0.2

test penalty-reduce-5 {energy ratio, D at 0 worse} -body {
    format %.6g [penalty::energy_ratio 1.25e-13 1.05e-13 1e-13 1e-13]
} -result 1.25

test penalty-reduce-6 {energy ratio, D at 1 worse} -body {
    format %.6g [penalty::energy_ratio 1.05e-13 1.25e-13 1e-13 1e-13]
} -result 1.25

test penalty-reduce-7 {pin capacitance averages rising and falling charge} -body {
    format %.6g [penalty::pin_cap {4e-15 4.2e-15} {-3.8e-15 -4e-15} 2.0]
} -result 2e-15

test penalty-reduce-8 {a rising edge that takes charge is refused} -body {
    penalty::pin_cap {-4e-15 4e-15} {-4e-15 -4e-15} 1.8
} -returnCodes error -match glob -result {*rising edge is not positive}

# values past the limits are printed as they are

test penalty-limits-1 {figures just past the limits} -body {
    lassign [penalty_run $penalty_post past_limits.txt] status output errors
    set figures [penalty_printed $output]
    list $status [dict get $figures tcq_ratio] [dict get $figures disturb_frac] \
        [dict get $figures energy_ratio] [dict get $figures clkcap_ratio]
} -result {0 1.5015 0.1001 1.3013 1.2012}

test penalty-limits-2 {clock-to-Q just past the stretch limit} -body {
    bench::emit tcq_ratio [penalty::tcq_ratio 1.1512e-10 1.1e-10 1e-10 1e-10]
} -output "tcq_ratio = 1.1512\n"

# broken raw files

test penalty-raw-1 {a missing record fails the post} -body {
    lassign [penalty_run $penalty_post missing.txt] status output errors
    list $status $output [llength [split $errors \n]] [string match "*e1_ds is missing*" $errors]
} -result {1 {} 1 1}

test penalty-raw-2 {a garbled record fails the post} -body {
    lassign [penalty_run $penalty_post garbled.txt] status output errors
    list $status $output [llength [split $errors \n]] [string match "*cannot read*tcq_ds_fall*" $errors]
} -result {1 {} 1 1}

# dff_ds_1's Q that never crosses half of vdd. The cases are tt.txt with records replaced as
# the deck writes them; penalty_run_with writes such a copy into the scratch folder

proc penalty_run_with {map} {
    global penalty_cases penalty_post
    set folder [penalty_scratch]
    set text [string map $map [penalty_read [file join $penalty_cases tt.txt]]]
    set name [file join $folder case.txt]
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
    penalty_run $penalty_post [file normalize $name]
}

test penalty-missed-1 {a fall that Q never made gives nan clock-to-Q figures, the others, and a note} -body {
    lassign [penalty_run_with {"raw tcq_ds_fall 4.96862E-10" "raw tcq_ds_fall_missed 1"}] status output errors
    set figures [penalty_printed $output]
    list $status [dict get $figures tcq_ratio] [dict get $figures tcq_ds_fall_ps] \
        [dict get $figures tcq_ds_rise_ps] [string is double -strict [dict get $figures disturb_frac]] \
        [string match "*did not fall*tcq_ds_fall is not measured*" $errors] [llength [split $errors \n]]
} -result {0 nan nan 566.29 1 1 1}

test penalty-missed-2 {a rise that Q never made is named in its own right} -body {
    lassign [penalty_run_with {"raw tcq_ds_rise 5.6629E-10" "raw tcq_ds_rise_missed 1"}] status output errors
    set figures [penalty_printed $output]
    list $status [dict get $figures tcq_ratio] [dict get $figures tcq_ds_rise_ps] \
        [dict get $figures tcq_ds_fall_ps] [string match "*did not rise*tcq_ds_rise*" $errors]
} -result {0 nan nan 496.862 1}

test penalty-missed-3 {a missed record other than 1 fails the post} -body {
    lassign [penalty_run_with {"raw tcq_ds_fall 4.96862E-10" "raw tcq_ds_fall_missed 2"}] status output errors
    list $status $output [string match "*tcq_ds_fall_missed is 2, expected 1*" $errors]
} -result {1 {} 1}

test penalty-missed-4 {an edge both timed and missed fails the post} -body {
    lassign [penalty_run_with {"raw tcq_ds_fall 4.96862E-10" "raw tcq_ds_fall 4.96862E-10\nraw tcq_ds_fall_missed 1"}] \
        status output errors
    list $status $output [string match "*both present*" $errors]
} -result {1 {} 1}

test penalty-missed-5 {an edge neither timed nor missed fails the post} -body {
    lassign [penalty_run_with {"raw tcq_ds_rise 5.6629E-10\n" ""}] status output errors
    list $status $output [string match "*tcq_ds_rise is missing*" $errors]
} -result {1 {} 1}

# second measurement of the reference flop at tt

test penalty-check-1 {clock-to-Q of dff_1 from the deck agrees with its waveform within 2%} -body {
    lassign [penalty_spice] raw times clock output
    set half 0.9
    set rise [expr {[penalty_crossing $times $output $half 49e-9 rise]
        - [penalty_crossing $times $clock $half 49e-9 rise]}]
    set fall [expr {[penalty_crossing $times $output $half 97e-9 fall]
        - [penalty_crossing $times $clock $half 97e-9 rise]}]
    lassign [bench::values $raw {tcq_ref_rise tcq_ref_fall}] deck_rise deck_fall
    list [expr {abs($rise / $deck_rise - 1) < 0.02}] [expr {abs($fall / $deck_fall - 1) < 0.02}]
} -result {1 1}

# CLK drives one inverter. The gate alone at 8 fF/um2 is the least the pin can be; the most
# adds 10 fF/um2, 0.3 fF/um of overlap on both gate edges and the extracted wiring counted
# twice, as if every coupled net swung against CLK.
test penalty-check-2 {CLK pin capacitance of dff_1 against its gate area} -body {
    lassign [penalty_spice] raw
    set area [expr {([template::get logic_nfet_width] + [template::get logic_pfet_width])
        * [template::get logic_length]}]
    set wiring 0.0
    set netlist [penalty_read [file join $penalty_root build extracted mistack_dff_1.spice]]
    foreach {line value} [regexp -all -inline -line {^C\S*\s+(?:CLK\s+\S+|\S+\s+CLK)\s+(\S+)} $netlist] {
        set wiring [expr {$wiring + $value * 1e15}]
    }
    set least [expr {$area * 8}]
    set most [expr {$area * 10 + 2 * 0.3 * ([template::get logic_nfet_width]
        + [template::get logic_pfet_width]) + 2 * $wiring}]
    set vdd [dict get $raw vdd]
    set cap [expr {1e15 * [penalty::pin_cap \
        [bench::values $raw {qclk_ref_rise0 qclk_ref_rise1}] \
        [bench::values $raw {qclk_ref_fall0 qclk_ref_fall1}] $vdd]}]
    list [expr {$wiring > 0}] [expr {$cap > $least && $cap < $most}]
} -result {1 1}

file delete -force [file join [temporaryDirectory] penalty]
cleanupTests
