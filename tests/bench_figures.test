package require tcltest 2
namespace import tcltest::*

set figures_root [file normalize [file join [file dirname [info script]] ..]]
set figures_cases [file join $figures_root tests cases bench_figures]
set figures_vdd 1.8
set figures_count 0
set figures_standins {}

source [file join $figures_root tech template.tcl]
source [file join $figures_root bench retention.tcl]

proc figures_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures_scratch {} {
    global figures_count
    set folder [file join [temporaryDirectory] bench_figures [incr figures_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# rows of time and the named columns; the first line must name them
proc figures_waveform {path names} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set lines [split [string trim [figures_read $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list time {*}$names]} {
        error "$path names the columns '$header', expected 'time $names'"
    }
    set rows {}
    set number 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names] + 1} {
            error "$path line $number: [llength $row] columns in '$line'"
        }
        foreach value $row {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "$path line $number: cannot read '$line'"
            }
        }
        if {$last ne "" && [lindex $row 0] < $last} {
            error "$path line $number: time runs backwards"
        }
        set last [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# measures on rows

proc figures_at {rows column time} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        set value [lindex $row $column]
        if {$now == $time} {
            return $value
        }
        if {$previous ne "" && $now > $time} {
            lassign $previous then before
            if {$then > $time} break
            return [expr {$before + ($value - $before) * double($time - $then) / ($now - $then)}]
        }
        set previous [list $now $value]
    }
    error "time $time is outside the waveform"
}

# first crossing of a level after a time, interpolated
proc figures_crossing {rows column level sense after} {
    set previous {}
    foreach row $rows {
        set now [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $now > $after} {
            lassign $previous then before
            if {($sense eq "rise" && $before < $level && $value >= $level)
                    || ($sense eq "fall" && $before > $level && $value <= $level)} {
                return [expr {$then + ($now - $then) * double($level - $before) / ($value - $before)}]
            }
        }
        set previous [list $now $value]
    }
    error "no $sense crossing of $level after $after"
}

# least and greatest over a window, its ends interpolated
proc figures_extremes {rows column from to} {
    set least [figures_at $rows $column $from]
    set greatest $least
    foreach row $rows {
        set now [lindex $row 0]
        if {$now <= $from || $now >= $to} continue
        set value [lindex $row $column]
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    set last [figures_at $rows $column $to]
    list [expr {min($least, $last)}] [expr {max($greatest, $last)}]
}

# trapezoid rule over a window, its ends interpolated
proc figures_integral {rows column from to} {
    set points [list [list $from [figures_at $rows $column $from]]]
    foreach row $rows {
        set now [lindex $row 0]
        if {$now > $from && $now < $to} {
            lappend points [list $now [lindex $row $column]]
        }
    }
    lappend points [list $to [figures_at $rows $column $to]]
    set total 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first then before
        lassign $second now value
        set total [expr {$total + ($before + $value) / 2.0 * ($now - $then)}]
    }
    return $total
}

# reductions of the second decks

proc figures_energy_ratio {ref0 ref1 ds0 ds1} {
    expr {max($ds0 / $ref0, $ds1 / $ref1)}
}

# held 0 rises toward VPWR, held 1 falls toward VGND
proc figures_disturbance {q0_max q1_min vdd} {
    expr {max($q0_max, $vdd - $q1_min) / $vdd}
}

proc figures_margin {q1_min q0_max vdd} {
    expr {min($q1_min - $vdd / 2.0, $vdd / 2.0 - $q0_max)}
}

# held.sp: one clock cycle from just before a rising edge, and every edge from the first
# falling one after D is loaded
proc figures_held {rows vdd} {
    set second {}
    foreach name {ref0 ref1 ds0 ds1} column {1 2 3 4} {
        dict set second $name [expr {-$vdd * [figures_integral $rows $column 17.9e-9 33.9e-9]}]
    }
    dict set second q0_max [lindex [figures_extremes $rows 5 9.9e-9 39.9e-9] 1]
    dict set second q1_min [lindex [figures_extremes $rows 6 9.9e-9 39.9e-9] 0]
    dict set second ratio [figures_energy_ratio [dict get $second ref0] [dict get $second ref1] \
        [dict get $second ds0] [dict get $second ds1]]
    dict set second disturbance [figures_disturbance [dict get $second q0_max] [dict get $second q1_min] $vdd]
    return $second
}

# Q 10 ns after SLEEP falls through mid-supply, and its least and greatest from the rising
# crossing to then; column 1 is SLEEP
proc figures_sleep {rows column vdd} {
    set half [expr {$vdd / 2.0}]
    set entry [figures_crossing $rows 1 $half rise 0]
    set look [expr {[figures_crossing $rows 1 $half fall $entry] + 10e-9}]
    lassign [figures_extremes $rows $column $entry $look] least greatest
    dict create wake [figures_at $rows $column $look] least $least greatest $greatest
}

# time from SLEEP's fall through mid-supply until Q stays within a tenth of vdd of its rail, 0
# where it never leaves that band and "" where it ends outside; column 1 is SLEEP
proc figures_wake_delay {rows column vdd stored} {
    set half [expr {$vdd / 2.0}]
    set fall [figures_crossing $rows 1 $half fall [figures_crossing $rows 1 $half rise 0]]
    set target [expr {$vdd * (0.1 + 0.8 * $stored)}]
    set then $fall
    set before [figures_at $rows $column $fall]
    set since [expr {($stored ? $before >= $target : $before <= $target) ? $fall : ""}]
    foreach row $rows {
        set now [lindex $row 0]
        if {$now <= $fall} continue
        set value [lindex $row $column]
        set inside [expr {$stored ? $value >= $target : $value <= $target}]
        if {!$inside} {
            set since ""
        } elseif {$since eq ""} {
            set since [expr {$then + ($now - $then) * double($target - $before) / ($value - $before)}]
        }
        set then $now
        set before $value
    }
    if {$since eq ""} {
        return ""
    }
    expr {$since - $fall}
}

# agreement, empty when within the tolerance

proc figures_relative {name value reference tolerance} {
    set off [expr {$value / $reference - 1}]
    if {abs($off) <= $tolerance} {
        return ""
    }
    format "%s: %.6g against %.6g, %+.2f%%, allowed %.2f%%" $name $value $reference \
        [expr {100 * $off}] [expr {100 * $tolerance}]
}

proc figures_absolute {name value reference tolerance} {
    set off [expr {$value - $reference}]
    if {abs($off) <= $tolerance} {
        return ""
    }
    format "%s: %.6g against %.6g, off by %.3g, allowed %.3g" $name $value $reference $off $tolerance
}

proc figures_printed {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figures_figure {printed name} {
    if {![dict exists $printed $name]} {
        error "the post printed no $name"
    }
    set value [dict get $printed $name]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "the post printed $name = $value"
    }
    return $value
}

# figures that a post script prints for a run folder; a failed post is an error
proc figures_post {script folder {command {}}} {
    set errors [file join $folder post.stderr]
    if {[catch {exec tclsh $script {*}$command $folder 2> $errors} output]} {
        error "post [file tail $script] failed: [string trim [figures_read $errors]]"
    }
    figures_printed $output
}

# the checks

# Each cell's energy per cycle and the ratio within 2%. The second deck differs in step, window
# and stimulus, which moves each energy by under 0.5% at tt. Swapping the two cells moves them
# by 4% and the ratio by 8%, and a wrong cycle count by 100%.
proc figures_energy_check {raw printed second} {
    lassign [bench::values $raw {cycles e0_ref e1_ref e0_ds e1_ds}] cycles e0_ref e1_ref e0_ds e1_ds
    set problems {}
    foreach name {ref0 ref1 ds0 ds1} energy [list $e0_ref $e1_ref $e0_ds $e1_ds] {
        lappend problems [figures_relative "energy of $name" [expr {$energy / $cycles}] \
            [dict get $second $name] 0.02]
    }
    lappend problems [figures_relative energy_ratio [figures_figure $printed energy_ratio] \
        [dict get $second ratio] 0.02]
    lsearch -all -inline -not -exact $problems ""
}

# Each held value's excursion and the figure within 2%. The peaks move by under 1 mV (0.3%)
# between the two steps. The held-1 term is the larger at tt, so a sign slip on it moves the
# figure by 30%.
proc figures_disturb_check {raw printed second vdd} {
    lassign [bench::values $raw {q0_max_ds q1_min_ds}] q0_max q1_min
    set problems {}
    lappend problems [figures_relative "held 0 excursion" $q0_max [dict get $second q0_max] 0.02]
    lappend problems [figures_relative "held 1 excursion" [expr {$vdd - $q1_min}] \
        [expr {$vdd - [dict get $second q1_min]}] 0.02]
    lappend problems [figures_relative disturb_frac [figures_figure $printed disturb_frac] \
        [dict get $second disturbance] 0.02]
    lsearch -all -inline -not -exact $problems ""
}

# stored 0 and stored 1 measures against the printed figures, tolerances in volts
proc figures_wake_check {printed stored0 stored1 vdd tolerance} {
    set problems {}
    lappend problems [figures_absolute "q1_frac_min, in V" \
        [expr {[figures_figure $printed q1_frac_min] * $vdd}] [dict get $stored1 wake] $tolerance]
    lappend problems [figures_absolute "q0_frac_max, in V" \
        [expr {[figures_figure $printed q0_frac_max] * $vdd}] [dict get $stored0 wake] $tolerance]
    lsearch -all -inline -not -exact $problems ""
}

proc figures_margin_check {printed stored0 stored1 vdd tolerance} {
    set problem [figures_absolute margin_v [figures_figure $printed margin_v] \
        [figures_margin [dict get $stored1 least] [dict get $stored0 greatest] $vdd] $tolerance]
    lsearch -all -inline -not -exact [list $problem] ""
}

# the names in a list of problems
proc figures_failing {problems} {
    set names {}
    foreach problem $problems {
        lappend names [lindex [split $problem :] 0]
    }
    return $names
}

# the runs at tt

proc figures_deck {title source cells {extra {}}} {
    global figures_root figures_vdd
    set folder [figures_scratch]
    set lines [list $title \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=$figures_vdd" ".temp 25" ".option gmin=[template::get gmin]" {*}$extra]
    foreach cell $cells {
        set netlist [file join $figures_root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist"
        }
        lappend lines ".include $netlist"
    }
    set body [join [lrange [split $source \n] 1 end] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]\n$body
    close $channel

    # numdgt sets the digits of wrdata; 15 keeps the time column exact at 3 ms
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=15"
    close $channel
    return $folder
}

# the list in a "set NAME = ( ... )" line of a control section
proc figures_control_list {deck name} {
    if {![regexp -line "^set $name = \\((.*)\\)\$" $deck -> list]} {
        error "no 'set $name' line in bench/retention.sp"
    }
    string trim $list
}

proc figures_first_grain {} {
    global figures_root
    lindex [figures_control_list [figures_read [file join $figures_root bench retention.sp]] grains] 0
}

# The retention bench runs with stored 0 and 1 at its first order and step only, which must be
# aligned SLEEP and SLEEPB with D still and the capture at the recovery time (2 ns here).
proc figures_retention_source {} {
    global figures_root
    set deck [figures_read [file join $figures_root bench retention.sp]]
    foreach name {orders skews toggles tights finer grains steps} {
        set first [lindex [figures_control_list $deck $name] 0]
        regsub -line "^set $name = .*\$" $deck "set $name = ( $first )" deck
    }
    if {[figures_control_list $deck orders] ne "aligned" || [figures_control_list $deck toggles] ne "0"
            || [figures_control_list $deck tights] ne "0"} {
        error "the retention bench's first case is not aligned with D still at the recovery time"
    }
    regsub -line {^set values = .*$} $deck {set values = ( 0 1 )} deck
    return $deck
}

proc figures_retention_deck {} {
    figures_deck "retention, stored 0 and 1 aligned at the coarse step" [figures_retention_source] \
        mistack_dff_ds_1 [list [retention::capture_params 2.0]]
}

# The same case on a stand-in flop whose Q is a source, from a case file. It needs no models,
# so it runs at once, in a folder of its own, and the post reads its records.
proc figures_standin {name} {
    global figures_root figures_cases figures_standins figures_vdd
    if {[dict exists $figures_standins $name]} {
        return [dict get $figures_standins $name]
    }
    set folder [figures_scratch]
    set lines [list "* retention on the stand-in $name" ".param vdd=$figures_vdd" \
        ".include [file join $figures_cases $name.sp]" [retention::capture_params 2.0]]
    set body [join [lrange [split [figures_retention_source] \n] 1 end] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]\n$body
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset numdgt=15"
    close $channel
    bench::ngspice $folder run.sp run.log

    set raw [bench::read_raw [file join $folder retention.raw]]
    set rows {}
    foreach stored {0 1} {
        dict set rows $stored [figures_waveform [file join $folder wake_s${stored}_aligned_[figures_first_grain].txt] {v(sleep) v(q)}]
    }
    set post [figures_retention_folder $raw]
    set printed [figures_post [file join $figures_root bench retention.tcl] $post reduce]
    set errors [split [string trim [figures_read [file join $post post.stderr]]] \n]
    set run [dict create raw $raw rows $rows printed $printed errors $errors]
    dict set figures_standins $name $run
    return $run
}

# a run that left no log or logged an error, by deck name
proc figures_log_problems {folders} {
    set problems {}
    dict for {name folder} $folders {
        set log [file join $folder run.log]
        if {![file readable $log]} {
            lappend problems "no log of the $name deck"
        } elseif {[regexp -line -nocase {^\s*error.*$} [figures_read $log] line]} {
            lappend problems "the $name deck: [string trim $line]"
        }
    }
    return $problems
}

# Two lanes of two ngspice runs each, so the four model loads share two cores; every deck runs
# once for the whole file.
proc figures_simulate {} {
    global figures_root figures_cases figures_simulated
    if {[info exists figures_simulated]} {
        return $figures_simulated
    }
    set both {mistack_dff_1 mistack_dff_ds_1}
    set folders [dict create \
        penalty [figures_deck "penalty at tt" [figures_read [file join $figures_root bench penalty.sp]] $both] \
        held [figures_deck "held Q at tt" [figures_read [file join $figures_cases held.sp]] $both] \
        retention [figures_retention_deck] \
        sleep [figures_deck "sleep at tt" [figures_read [file join $figures_cases sleep.sp]] mistack_dff_ds_1]]

    set lanes {}
    foreach pair {{penalty retention} {held sleep}} {
        set steps {}
        foreach name $pair {
            lappend steps "cd '[dict get $folders $name]' && ngspice -b run.sp > run.log 2>&1"
        }
        lappend lanes [open "|sh -c {[join $steps { && }]} 2>@1" r]
    }
    set failures {}
    foreach lane $lanes {
        read $lane
        if {[catch {close $lane} message]} {
            lappend failures $message
        }
    }
    lappend failures {*}[figures_log_problems $folders]
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }
    set figures_simulated $folders
}

proc figures_penalty {} {
    global figures_penalty figures_root figures_vdd
    if {[info exists figures_penalty]} {
        return $figures_penalty
    }
    set folders [figures_simulate]
    set bench [dict get $folders penalty]
    set raw [bench::read_raw [file join $bench penalty.raw]]
    set printed [figures_post [file join $figures_root bench penalty.tcl] $bench]
    set rows [figures_waveform [file join [dict get $folders held] held.txt] \
        {i(vheld_ref0) i(vheld_ref1) i(vheld_ds0) i(vheld_ds1) v(held_ds0_q) v(held_ds1_q)}]
    set figures_penalty [dict create raw $raw printed $printed second [figures_held $rows $figures_vdd]]
}

# a run folder whose penalty.raw is the bench's with some records replaced, and its figures
proc figures_penalty_with {overrides} {
    global figures_root
    set raw [dict get [figures_penalty] raw]
    foreach {name value} $overrides {
        if {![dict exists $raw $name]} {
            error "no record $name"
        }
        dict set raw $name $value
    }
    set folder [figures_scratch]
    set channel [open [file join $folder penalty.raw] w]
    dict for {name value} $raw {
        puts $channel "raw $name $value"
    }
    close $channel
    list $raw [figures_post [file join $figures_root bench penalty.tcl] $folder]
}

# A run folder for the post of the retention bench, which wants every case. The aligned coarse
# records of each stored value stand in for the rest, so each least and greatest it takes is
# that case's. The toggling case's own records say its rails stood still, and the tight
# captures come at the tight time.
proc figures_retention_folder {raw} {
    global figures_root
    set deck [figures_read [file join $figures_root bench retention.sp]]
    set full $raw
    set fine [lmap name [retention::names c {0 1} {aligned lag lead} fine] {string range $name 2 end}]
    set cases [concat [retention::capture_cases] [retention::tight_cases] $fine]
    dict for {name value} $raw {
        if {![regexp "^(.+)_s(\[01\])_aligned_[figures_first_grain]\$" $name -> quantity stored]} continue
        foreach case [lsearch -all -inline $cases s${stored}_*] {
            dict set full ${quantity}_$case $value
        }
    }
    foreach case [retention::tight_cases] {
        dict set full capture_$case [dict get $raw recovery_tight]
    }
    foreach stored {0 1} {
        set case s${stored}_toggle_coarse
        dict set full toggle_periods_$case 1
        dict set full toggle_span_$case 1e-6
        foreach rail {vvdd vgndv} {
            foreach end {low high} {
                dict set full toggle_${rail}_${end}_$case [dict get $raw ${rail}_end_s${stored}_aligned_coarse]
            }
        }
    }
    set folder [figures_scratch]
    set channel [open [file join $folder retention.raw] w]
    dict for {name value} $full {
        puts $channel "raw $name $value"
    }
    close $channel
    return $folder
}

proc figures_retention_post {raw} {
    global figures_root
    figures_post [file join $figures_root bench retention.tcl] [figures_retention_folder $raw] reduce
}

proc figures_retention {} {
    global figures_retention figures_vdd
    if {[info exists figures_retention]} {
        return $figures_retention
    }
    set folders [figures_simulate]
    set bench [dict get $folders retention]
    set raw [bench::read_raw [file join $bench retention.raw]]
    set waves {}
    set bench_rows {}
    foreach stored {0 1} {
        set rows [figures_waveform [file join $bench wake_s${stored}_aligned_[figures_first_grain].txt] {v(sleep) v(q)}]
        dict set bench_rows $stored $rows
        dict set waves $stored [figures_sleep $rows 2 $figures_vdd]
    }
    set rows [figures_waveform [file join [dict get $folders sleep] sleep.txt] {v(sleep) v(sleep_q0) v(sleep_q1)}]
    set second [dict create 0 [figures_sleep $rows 2 $figures_vdd] 1 [figures_sleep $rows 3 $figures_vdd]]
    set figures_retention [dict create raw $raw printed [figures_retention_post $raw] \
        waves $waves second $second rows $bench_rows]
}

# the greatest wake delay over both stored values in the bench's waveforms, in ns
proc figures_wave_delay_ns {run} {
    global figures_vdd
    set delays {}
    foreach stored {0 1} {
        set delay [figures_wake_delay [dict get $run rows $stored] 2 $figures_vdd $stored]
        if {$delay eq ""} {
            error "Q of stored $stored does not stay within a tenth of vdd of its rail in the bench's waveform"
        }
        lappend delays [expr {$delay * 1e9}]
    }
    tcl::mathfunc::max {*}$delays
}

# a stand-in run's wake records, the test's own delays from its waveforms, both in ns or none,
# and the printed wake_ns
proc figures_wake_results {run} {
    global figures_vdd
    set results {}
    foreach stored {0 1} {
        set name wake_s${stored}_aligned_[figures_first_grain]
        lappend results [expr {[dict exists $run raw $name] ? [format %.6g [expr {[dict get $run raw $name] * 1e9}]] : "none"}]
    }
    foreach stored {0 1} {
        set delay [figures_wake_delay [dict get $run rows $stored] 2 $figures_vdd $stored]
        lappend results [expr {$delay eq "" ? "none" : [format %.6g [expr {$delay * 1e9}]]}]
    }
    lappend results [dict get $run printed wake_ns]
}

proc figures_wake_lines {run} {
    lsearch -all -inline -glob [dict get $run errors] "retention: no wake delay *"
}

# the bench's records with stored 0 and stored 1 exchanged
proc figures_swap_stored {raw} {
    set swapped {}
    dict for {name value} $raw {
        set name [string map {_s0_ _s1_ _s1_ _s0_} $name]
        dict set swapped $name $value
    }
    return $swapped
}

# Against the bench's own waveform. A record keeps six digits (5 uV near 1.8 V), so margin_v gets
# 10 uV. The wake figures get 50 uV because meas also reads Q 50 ps before the look time, which
# moves it by 25 uV at tt (figures-wake-2). At reltol 1e-4 a stored 0 sits only 0.3 uV above
# VGND at the wake time at tt, so a doubled q0_frac_max moves by less than that (figures-wake-4).
set figures_wave_wake 50e-6
set figures_wave_margin 10e-6

# Against the second deck at half the bench's coarse step. Q for stored 0 rings about VGND by up
# to 0.6 mV at these steps, so the wake figures get 2 mV. The extremes of Q after D flips in sleep
# moved by up to 6 mV over steps of 100 ns to 1 us in release 1, so margin_v gets 8 mV, which
# still fails a margin doubled or halved (15 mV or more at tt). In the redrawn cell the two decks
# give margins 11 mV apart (figures-margin-2, a listed miss).
set figures_second_wake 2e-3
set figures_second_margin 8e-3

# The wake delay of the bench and of the test read the same time points of Q, so they differ by
# the six digits of the record only, well under 1 ps.
set figures_wave_delay 1e-3

# reading waveforms

test figures-read-1 {a waveform reads as rows of time and its columns} -body {
    set rows [figures_waveform [file join $figures_cases wave.txt] {v(sleep) v(q)}]
    list [llength $rows] [lindex $rows 3]
} -result {5 {3.0e-09 0.9e+00 1.6e+00}}

test figures-read-2 {a value that is not a number fails} -body {
    figures_waveform [file join $figures_cases garbled.txt] {v(sleep) v(q)}
} -returnCodes error -match glob -result {*line 4: cannot read*}

test figures-read-3 {a row short of a column fails} -body {
    figures_waveform [file join $figures_cases short.txt] {v(sleep) v(q)}
} -returnCodes error -match glob -result {*line 3: 2 columns*}

test figures-read-4 {columns under other names fail} -body {
    figures_waveform [file join $figures_cases wave.txt] {v(sleep) v(sleep_q0)}
} -returnCodes error -match glob -result {*names the columns*}

test figures-read-5 {a missing waveform fails} -body {
    figures_waveform [file join $figures_cases nothere.txt] {v(sleep) v(q)}
} -returnCodes error -match glob -result {no waveform *}

test figures-read-6 {a garbled post line fails} -body {
    figures_printed "energy_ratio = 0.96\ndisturb_frac 0.208"
} -returnCodes error -result {not a figure line: 'disturb_frac 0.208'}

test figures-read-7 {a figure that is not a number fails} -body {
    figures_figure [figures_printed "energy_ratio = 0.96\ndisturb_frac = 0.2O8"] disturb_frac
} -returnCodes error -result {the post printed disturb_frac = 0.2O8}

test figures-read-8 {a figure the post did not print fails the check} -body {
    figures_energy_check [dict create cycles 2 e0_ref 1 e1_ref 1 e0_ds 1 e1_ds 1] \
        [dict create disturb_frac 0.2] [dict create ref0 0.5 ref1 0.5 ds0 0.5 ds1 0.5 ratio 1]
} -returnCodes error -result {the post printed no energy_ratio}

test figures-read-9 {a post that exits with an error fails} -body {
    set folder [figures_scratch]
    file copy [file join $figures_cases penalty_short.txt] [file join $folder penalty.raw]
    figures_post [file join $figures_root bench penalty.tcl] $folder
} -returnCodes error -match glob -result {post penalty.tcl failed: *e1_ds is missing*}

test figures-read-10 {a run that logged an error or left no log fails} -body {
    set folder [figures_scratch]
    file copy [file join $figures_cases failed_run.txt] [file join $folder run.log]
    figures_log_problems [dict create held $folder sleep [file join $figures_cases nothere]]
} -result {{the held deck: Error: unknown subckt: xdut clk d sleep sleepb q vpwr vgnd vpb vnb mistack_dff_ds_1} {no log of the sleep deck}}

test figures-read-11 {a record the deck did not write fails the check} -body {
    figures_disturb_check [dict create q0_max_ds 0.2] [dict create disturb_frac 0.2] \
        [dict create q0_max 0.2 q1_min 1.6 disturbance 0.11] 1.8
} -returnCodes error -result {raw record q1_min_ds is missing}

# measures on rows

test figures-measure-1 {interpolation between rows and on a row} -body {
    set rows [figures_waveform [file join $figures_cases wave.txt] {v(sleep) v(q)}]
    list [format %.6g [figures_at $rows 2 1.5e-9]] [format %.6g [figures_at $rows 2 3e-9]]
} -result {0.8 1.6}

test figures-measure-2 {a time outside the waveform fails} -body {
    figures_at {{0 0} {1e-9 1}} 1 2e-9
} -returnCodes error -result {time 2e-9 is outside the waveform}

test figures-measure-3 {the first crossing after a time, rising and falling} -body {
    set rows {{0 0} {1 2} {2 0} {3 2} {4 0}}
    list [figures_crossing $rows 1 1 rise 1.5] [figures_crossing $rows 1 1 fall 0]
} -result {2.5 1.5}

test figures-measure-4 {no crossing fails} -body {
    figures_crossing {{0 0} {1 0.8} {2 0.2}} 1 0.9 rise 0
} -returnCodes error -result {no rise crossing of 0.9 after 0}

test figures-measure-5 {extremes, peak before dip and dip before peak} -body {
    list [figures_extremes {{0 1} {1 1.5} {2 1} {3 0.2} {4 1}} 1 0.5 3.5] \
        [figures_extremes {{0 1} {1 0.2} {2 1} {3 1.5} {4 1}} 1 0.5 3.5]
} -result {{0.2 1.5} {0.2 1.5}}

test figures-measure-6 {extremes take the interpolated ends of the window} -body {
    figures_extremes {{0 0} {1 1} {2 2} {3 3}} 1 0.5 2.5
} -result {0.5 2.5}

test figures-measure-7 {trapezoid over a window with ends between rows} -body {
    format %.6g [figures_integral {{0 0} {1 2} {2 2} {3 0}} 1 0.5 2.5]
} -result 3.5

test figures-measure-8 {Q at the wake time and its extremes in sleep} -body {
    set rows {{0 0 1.0} {1e-9 1.8 1.2} {2e-9 1.8 0.4} {3e-9 0.9 1.6} {4e-9 0 1.0} {13e-9 0 1.3} {20e-9 0 1.7}}
    set measured [figures_sleep $rows 2 1.8]
    list [format %.6g [dict get $measured wake]] [dict get $measured least] [dict get $measured greatest]
} -result {1.3 0.4 1.6}

# SLEEP falls through mid-supply at 1.5 ns
test figures-measure-9 {wake delay: inside the band throughout, the last entry, never there or not for good} -body {
    set results {}
    foreach {stored q} {
        1 {1.7 1.7 1.7 1.8}
        1 {1.7 1.8 1.5 1.7 1.5 1.8}
        0 {0.1 0.0 0.3 0.1 0.3 0.0}
        1 {1.7 1.7 1.5 1.6}
        1 {1.7 1.8 1.5 1.7 1.5}
    } {
        set rows {}
        foreach time {0 1e-9 2e-9 3e-9 4e-9 5e-9} sleep {0 1.8 0 0 0 0} value $q {
            if {$value ne ""} {
                lappend rows [list $time $sleep $value]
            }
        }
        set delay [figures_wake_delay $rows 2 1.8 $stored]
        lappend results [expr {$delay eq "" ? "" : [format %.6g [expr {$delay * 1e9}]]}]
    }
    set results
} -result {0 2.9 2.9 {} {}}

# reductions of the second decks

test figures-reduce-1 {energy ratio, D at 0 worse} -body {
    format %.6g [figures_energy_ratio 1.0 1.0 1.25 1.05]
} -result 1.25

test figures-reduce-2 {energy ratio, D at 1 worse} -body {
    format %.6g [figures_energy_ratio 1.0 1.0 1.05 1.25]
} -result 1.25

test figures-reduce-3 {disturbance, held 0 worse} -body {
    format %.6g [figures_disturbance 0.36 1.62 1.8]
} -result 0.2

test figures-reduce-4 {disturbance, held 1 worse} -body {
    format %.6g [figures_disturbance 0.18 1.44 1.8]
} -result 0.2

test figures-reduce-5 {margin, stored 1 nearer mid-supply} -body {
    format %.6g [figures_margin 1.05 0.6 1.8]
} -result 0.15

test figures-reduce-6 {margin, stored 0 nearer mid-supply} -body {
    format %.6g [figures_margin 1.2 0.75 1.8]
} -result 0.15

# tolerances, just inside and just past on either side

test figures-tolerance-1 {relative agreement at 2%} -body {
    list [figures_relative x 1.0199 1 0.02] [figures_relative x 0.9801 1 0.02] \
        [expr {[figures_relative x 1.0201 1 0.02] ne ""}] [expr {[figures_relative x 0.9799 1 0.02] ne ""}]
} -result {{} {} 1 1}

test figures-tolerance-2 {absolute agreement at 2 mV} -body {
    list [figures_absolute x 0.9019 0.9 2e-3] [figures_absolute x 0.8981 0.9 2e-3] \
        [expr {[figures_absolute x 0.9021 0.9 2e-3] ne ""}] [expr {[figures_absolute x 0.8979 0.9 2e-3] ne ""}]
} -result {{} {} 1 1}

# clock energy at tt: the bench over two cycles, the second deck over one

test figures-energy-1 {the bench's energies and energy_ratio agree with the second deck} -body {
    set run [figures_penalty]
    figures_energy_check [dict get $run raw] [dict get $run printed] [dict get $run second]
} -result {}

test figures-energy-2 {a doubled energy_ratio fails} -body {
    set run [figures_penalty]
    set printed [dict get $run printed]
    dict set printed energy_ratio [expr {2 * [dict get $printed energy_ratio]}]
    figures_failing [figures_energy_check [dict get $run raw] $printed [dict get $run second]]
} -result energy_ratio

test figures-energy-3 {energy over two cycles read as one fails} -body {
    lassign [figures_penalty_with {cycles 1}] raw printed
    figures_failing [figures_energy_check $raw $printed [dict get [figures_penalty] second]]
} -result {{energy of ref0} {energy of ref1} {energy of ds0} {energy of ds1}}

test figures-energy-4 {the two cells exchanged fail} -body {
    set raw [dict get [figures_penalty] raw]
    lassign [figures_penalty_with [list e0_ref [dict get $raw e0_ds] e1_ref [dict get $raw e1_ds] \
        e0_ds [dict get $raw e0_ref] e1_ds [dict get $raw e1_ref]]] raw printed
    figures_failing [figures_energy_check $raw $printed [dict get [figures_penalty] second]]
} -result {{energy of ref0} {energy of ref1} {energy of ds0} {energy of ds1} energy_ratio}

# held Q disturbance at tt

test figures-disturb-1 {the bench's excursions and disturb_frac agree with the second deck} -body {
    set run [figures_penalty]
    figures_disturb_check [dict get $run raw] [dict get $run printed] [dict get $run second] $figures_vdd
} -result {}

test figures-disturb-2 {a doubled disturb_frac fails} -body {
    set run [figures_penalty]
    set printed [dict get $run printed]
    dict set printed disturb_frac [expr {2 * [dict get $printed disturb_frac]}]
    figures_failing [figures_disturb_check [dict get $run raw] $printed [dict get $run second] $figures_vdd]
} -result disturb_frac

test figures-disturb-3 {the held-1 term with its sign turned fails} -body {
    set run [figures_penalty]
    set raw [dict get $run raw]
    set printed [dict get $run printed]
    dict set printed disturb_frac [expr {max([dict get $raw q0_max_ds],
        [dict get $raw q1_min_ds] - $figures_vdd) / $figures_vdd}]
    figures_failing [figures_disturb_check $raw $printed [dict get $run second] $figures_vdd]
} -result disturb_frac

test figures-disturb-4 {held 0 and held 1 exchanged fail} -body {
    set raw [dict get [figures_penalty] raw]
    lassign [figures_penalty_with [list q0_max_ds [dict get $raw q1_min_ds] \
        q1_min_ds [dict get $raw q0_max_ds]]] raw printed
    figures_failing [figures_disturb_check $raw $printed [dict get [figures_penalty] second] $figures_vdd]
} -result {{held 0 excursion} {held 1 excursion} disturb_frac}

# Q at the wake time at tt

test figures-wake-1 {q1_frac_min and q0_frac_max agree with the bench's waveform} -body {
    set run [figures_retention]
    figures_wake_check [dict get $run printed] [dict get $run waves 0] [dict get $run waves 1] \
        $figures_vdd $figures_wave_wake
} -result {}

# The look time reaches meas as a vector, yet meas keeps six digits of it, so at 3 ms Q is read
# on a 10 ns grid. A record's own six digits round Q by at most 5 uV.
test figures-wake-2 {the bench reads Q at exactly 10 ns after SLEEP falls} -body {
    set run [figures_retention]
    set problems {}
    foreach stored {0 1} {
        lappend problems [figures_absolute "stored $stored" \
            [dict get $run raw q_wake_s${stored}_aligned_[figures_first_grain]] \
            [dict get $run waves $stored wake] 10e-6]
    }
    lsearch -all -inline -not -exact $problems ""
} -result {}

test figures-wake-3 {q1_frac_min and q0_frac_max agree with the second deck} -body {
    set run [figures_retention]
    figures_wake_check [dict get $run printed] [dict get $run second 0] [dict get $run second 1] \
        $figures_vdd $figures_second_wake
} -result {}

# The second deck cannot tell a doubled stored-0 value from ringing about VGND, and at 0.3 uV
# (the redrawn cell in the run of 2026-12-21; 7.6 uV in release 1) the bench's waveform cannot
# either.
test figures-wake-4 {doubled wake figures fail} -body {
    set run [figures_retention]
    set printed [dict get $run printed]
    foreach name {q1_frac_min q0_frac_max} {
        dict set printed $name [expr {2 * [dict get $printed $name]}]
    }
    set found {}
    foreach reference {waves second} tolerance [list $figures_wave_wake $figures_second_wake] {
        lappend found [figures_failing [figures_wake_check $printed [dict get $run $reference 0] \
            [dict get $run $reference 1] $figures_vdd $tolerance]]
    }
    set found
} -result {{{q1_frac_min, in V} {q0_frac_max, in V}} {{q1_frac_min, in V}}}

test figures-wake-5 {stored 0 and stored 1 exchanged fail both comparisons} -body {
    set run [figures_retention]
    set printed [figures_retention_post [figures_swap_stored [dict get $run raw]]]
    set found {}
    foreach reference {waves second} tolerance [list $figures_wave_wake $figures_second_wake] {
        lappend found [figures_failing [figures_wake_check $printed [dict get $run $reference 0] \
            [dict get $run $reference 1] $figures_vdd $tolerance]]
    }
    set found
} -result {{{q1_frac_min, in V} {q0_frac_max, in V}} {{q1_frac_min, in V} {q0_frac_max, in V}}}

test figures-wake-6 {Q read 10 ns after SLEEP rises fails both comparisons} -body {
    set run [figures_retention]
    set printed [dict get $run printed]
    foreach stored {0 1} name {q0_frac_max q1_frac_min} {
        set rows [dict get $run rows $stored]
        set look [expr {[figures_crossing $rows 1 [expr {$figures_vdd / 2}] rise 0] + 10e-9}]
        dict set printed $name [expr {[figures_at $rows 2 $look] / $figures_vdd}]
    }
    set found {}
    foreach reference {waves second} tolerance [list $figures_wave_wake $figures_second_wake] {
        lappend found [figures_failing [figures_wake_check $printed [dict get $run $reference 0] \
            [dict get $run $reference 1] $figures_vdd $tolerance]]
    }
    set found
} -result {{{q1_frac_min, in V} {q0_frac_max, in V}} {{q1_frac_min, in V} {q0_frac_max, in V}}}

# wake delay, at tt and on stand-in flops

test figures-wake-7 {wake_ns agrees with the bench's waveform} -body {
    set run [figures_retention]
    figures_absolute wake_ns [figures_figure [dict get $run printed] wake_ns] [figures_wave_delay_ns $run] \
        $figures_wave_delay
} -result {}

test figures-wake-8 {a doubled wake_ns fails} -body {
    set run [figures_retention]
    set printed [dict get $run printed]
    figures_failing [list [figures_absolute wake_ns [expr {2 * [figures_figure $printed wake_ns]}] \
        [figures_wave_delay_ns $run] $figures_wave_delay]]
} -result wake_ns

test figures-wake-9 {a Q inside the band when SLEEP falls wakes at 0} -body {
    figures_wake_results [figures_standin wake_inside]
} -result {0 0 0 0 0}

# Q is inside the band when SLEEP falls, 50 ps after twake. It leaves, enters again 1.733 ns after
# twake, leaves once more and enters for good at 3.8 ns.
test figures-wake-10 {the last entry into the band counts, not the first} -body {
    set run [figures_standin wake_return]
    set rows [dict get $run rows 1]
    set fall [figures_crossing $rows 1 [expr {$figures_vdd / 2}] fall [figures_crossing $rows 1 [expr {$figures_vdd / 2}] rise 0]]
    set first [figures_crossing $rows 2 [expr {0.9 * $figures_vdd}] rise $fall]
    list {*}[figures_wake_results $run] [format %.6g [expr {($first - $fall) * 1e9}]] [figures_wake_lines $run]
} -result {3.75 3.75 3.75 3.75 3.75 1.68333 {}}

test figures-wake-11 {a Q that never reaches the band has no wake_ns, and each case is named} -body {
    set run [figures_standin wake_short]
    list {*}[figures_wake_results $run] [figures_wake_lines $run]
} -result {none none none none nan {{retention: no wake delay for wake_s0_aligned_coarse: after wake Q came no nearer its rail than 0.4 V, against 0.18 V} {retention: no wake delay for wake_s1_aligned_coarse: after wake Q came no nearer its rail than 1.4 V, against 1.62 V}}}

test figures-wake-12 {a Q that leaves the band for good has no wake_ns, and each case is named} -body {
    set run [figures_standin wake_lost]
    list {*}[figures_wake_results $run] [figures_wake_lines $run]
} -result {none none none none nan {{retention: no wake delay for wake_s0_aligned_coarse: after wake Q reached 0.1 V, past 0.18 V, and left the band again by the end of the run} {retention: no wake delay for wake_s1_aligned_coarse: after wake Q reached 1.7 V, past 1.62 V, and left the band again by the end of the run}}}

test figures-wake-13 {a wake record before SLEEP's fall fails the post} -body {
    set raw [dict get [figures_standin wake_return] raw]
    dict set raw wake_s1_aligned_[figures_first_grain] -1e-12
    figures_retention_post $raw
} -returnCodes error -match glob -result {post retention.tcl failed: *raw record wake_s1_aligned_coarse is -1e-12, before SLEEP fell}

# retention margin at tt

test figures-margin-1 {margin_v agrees with the bench's waveform} -body {
    set run [figures_retention]
    figures_margin_check [dict get $run printed] [dict get $run waves 0] [dict get $run waves 1] \
        $figures_vdd $figures_wave_margin
} -result {}

test figures-margin-2 {margin_v agrees with the second deck} -body {
    set run [figures_retention]
    figures_margin_check [dict get $run printed] [dict get $run second 0] [dict get $run second 1] \
        $figures_vdd $figures_second_margin
} -result {}

test figures-margin-3 {a doubled or halved margin_v fails both comparisons} -body {
    set run [figures_retention]
    set found {}
    foreach factor {2 0.5} {
        set printed [dict get $run printed]
        dict set printed margin_v [expr {$factor * [dict get $printed margin_v]}]
        foreach reference {waves second} tolerance [list $figures_wave_margin $figures_second_margin] {
            lappend found [figures_failing [figures_margin_check $printed [dict get $run $reference 0] \
                [dict get $run $reference 1] $figures_vdd $tolerance]]
        }
    }
    set found
} -result {margin_v margin_v margin_v margin_v}

test figures-margin-4 {stored 0 and stored 1 exchanged fail both comparisons} -body {
    set run [figures_retention]
    set printed [figures_retention_post [figures_swap_stored [dict get $run raw]]]
    set found {}
    foreach reference {waves second} tolerance [list $figures_wave_margin $figures_second_margin] {
        lappend found [figures_failing [figures_margin_check $printed [dict get $run $reference 0] \
            [dict get $run $reference 1] $figures_vdd $tolerance]]
    }
    set found
} -result {margin_v margin_v}

file delete -force [file join [temporaryDirectory] bench_figures]
cleanupTests
