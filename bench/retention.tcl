source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval retention {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell mistack_dff_ds_1
    variable tight_ratio 0.7

    # cases whose sleep the figures judge, those on the retention flop, which run at both steps
    # and whose Q at the wake time the figures judge, and the one whose wake delay they take
    variable held {aligned lag lead toggle}
    variable woken {aligned lag lead}
    variable aligned {aligned}
}

# an entry of the rule table, which the characteriser's recovery search shares
proc retention::rule {name} {
    variable root
    if {![namespace exists ::template]} {
        uplevel #0 [list source [file join $root tech template.tcl]]
    }
    ::template::get $name
}

# record names by stored value and case, at one step
proc retention::names {quantity {values {0 1}} {orders ""} {fineness coarse}} {
    variable held
    if {$orders eq ""} {
        set orders $held
    }
    set names {}
    foreach value $values {
        foreach order $orders {
            lappend names ${quantity}_s${value}_${order}_$fineness
        }
    }
    return $names
}

proc retention::fractions {raw value} {
    variable woken
    set fractions {}
    foreach q [bench::values $raw [names q_wake $value $woken]] supply [bench::values $raw [names vdd $value $woken]] {
        lappend fractions [expr {$q / $supply}]
    }
    return $fractions
}

proc retention::q1_frac_min {raw} {
    bench::least [fractions $raw 1]
}

proc retention::q0_frac_max {raw} {
    bench::greatest [fractions $raw 0]
}

# stored 1 sits above mid-supply and stored 0 below it
proc retention::margin_v {raw} {
    set margins {}
    foreach low [bench::values $raw [names q_min 1]] supply [bench::values $raw [names vdd 1]] {
        lappend margins [expr {$low - $supply / 2.0}]
    }
    foreach high [bench::values $raw [names q_max 0]] supply [bench::values $raw [names vdd 0]] {
        lappend margins [expr {$supply / 2.0 - $high}]
    }
    bench::least $margins
}

proc retention::flag {raw name} {
    set flag [lindex [bench::values $raw [list $name]] 0]
    if {$flag != 0 && $flag != 1} {
        error "raw record $name is $flag, expected 0 or 1"
    }
    expr {$flag == 1}
}

# 1 where Q ends the run within a tenth of vdd of its rail, by the deck's own comparison
proc retention::reached {raw} {
    variable aligned
    lmap name [names reached {0 1} $aligned] {flag $raw $name}
}

# an aligned case whose Q did not stay at its rail has no delay, so the figure is then empty
proc retention::wake_ns {raw} {
    variable aligned
    set delays {}
    set known 1
    foreach name [names wake {0 1} $aligned] flag [reached $raw] {
        if {$flag} {
            set delay [lindex [bench::values $raw [list $name]] 0]
            if {$delay < 0} {
                error "raw record $name is $delay, before SLEEP fell"
            }
            lappend delays [expr {$delay * 1e9}]
        } elseif {[dict exists $raw $name]} {
            error "raw record $name is written, yet its case did not reach the rail"
        } else {
            set known 0
        }
    }
    if {!$known} {
        return ""
    }
    bench::greatest $delays
}

# one line for each case that the deck gave no wake delay
proc retention::wake_misses {raw} {
    variable aligned
    set lines {}
    foreach name [names wake {0 1} $aligned] flag [reached $raw] \
            near [bench::values $raw [names q_near {0 1} $aligned]] \
            supply [bench::values $raw [names vdd {0 1} $aligned]] {
        regexp {_s([01])_} $name -> value
        set target [expr {$supply * (0.1 + 0.8 * $value)}]
        if {$flag} continue
        if {$value ? $near < $target : $near > $target} {
            lappend lines [format "no wake delay for %s: after wake Q came no nearer its rail than %.4g V, against %.4g V" \
                $name $near $target]
        } else {
            lappend lines [format "no wake delay for %s: after wake Q reached %.4g V, past %.4g V, and left the band again by the end of the run" \
                $name $near $target]
        }
    }
    return $lines
}

# peak-to-peak over the last tenth of sleep, in mV over us
proc retention::drift_mv_per_us {raw} {
    set drifts {}
    foreach tenth [bench::values $raw [names tenth]] \
            vvdd [bench::values $raw [names vvdd_pp]] \
            vgndv [bench::values $raw [names vgndv_pp]] {
        lappend drifts [expr {$vvdd * 1e3 / ($tenth * 1e6)}] [expr {$vgndv * 1e3 / ($tenth * 1e6)}]
    }
    bench::greatest $drifts
}

proc retention::step_agree_mv {raw} {
    variable woken
    set differences {}
    foreach coarse [bench::values $raw [names q_wake {0 1} $woken]] \
            fine [bench::values $raw [names q_wake {0 1} $woken fine]] {
        lappend differences [expr {abs($coarse - $fine) * 1e3}]
    }
    bench::greatest $differences
}

proc retention::vvdd_sleep_v {raw} {
    bench::least [bench::values $raw [names vvdd_end]]
}

proc retention::vgndv_sleep_v {raw} {
    bench::greatest [bench::values $raw [names vgndv_end]]
}

# captures

# equal to six digits, as the deck writes them
proc retention::same {first second} {
    expr {abs($first - $second) <= 1e-5 * max(abs($first), abs($second))}
}

proc retention::recovery {raw} {
    variable tight_ratio
    lassign [bench::values $raw {recovery recovery_tight recovery_floor}] recovery tight floor
    if {$recovery < $floor && ![same $recovery $floor]} {
        error "recovery time $recovery s is below the search's floor $floor s"
    }
    if {![same $tight [expr {$tight_ratio * $recovery}]]} {
        error "tight recovery time $tight s is not $tight_ratio of $recovery s"
    }
    dict create recovery $recovery tight $tight floor $floor
}

# every case that must capture at the recovery time, and the tight ones, as s0_aligned_coarse
proc retention::capture_cases {} {
    lmap name [names cap] {string range $name 4 end}
}

proc retention::tight_cases {} {
    lmap name [names cap {0 1} {aligned lag} tight] {string range $name 4 end}
}

# "" when both flops hold what the capture loads, else what went wrong; the first flop must
# take D, the other value, and the second the first one's stored value
proc retention::capture_miss {raw case} {
    regexp {^s([01])_} $case -> value
    lassign [bench::values $raw [list cap_q1_$case cap_q2_$case vdd_$case]] first second supply
    set band [expr {[rule recovery_tolerance] * $supply}]
    set problems {}
    foreach flop {first second} q [list $first $second] target [list [expr {1 - $value}] $value] {
        set rail [expr {$target * $supply}]
        if {abs($q - $rail) > $band} {
            lappend problems [format "%s flop at %.4g V, not within %.4g V of %.4g V" $flop $q $band $rail]
        }
    }
    join $problems ", "
}

proc retention::check_capture_times {raw cases expected} {
    foreach case $cases {
        set time [lindex [bench::values $raw [list capture_$case]] 0]
        if {![same $time $expected]} {
            error "raw record capture_$case is $time, expected $expected"
        }
    }
}

proc retention::capture_misses {raw cases} {
    set lines {}
    foreach case $cases {
        set miss [capture_miss $raw $case]
        if {$miss ne ""} {
            lappend lines "$case: $miss"
        }
    }
    return $lines
}

proc retention::captured {raw} {
    set times [recovery $raw]
    check_capture_times $raw [capture_cases] [dict get $times recovery]
    expr {![llength [capture_misses $raw [capture_cases]]]}
}

proc retention::recovery_floor {raw} {
    set times [recovery $raw]
    same [dict get $times recovery] [dict get $times floor]
}

# the recovery time is tight when a capture 0.7 of it after wake fails, unless it is the floor
proc retention::recovery_tight {raw} {
    set times [recovery $raw]
    check_capture_times $raw [tight_cases] [dict get $times tight]
    set misses [capture_misses $raw [tight_cases]]
    expr {[recovery_floor $raw] || [llength $misses] > 0}
}

proc retention::recovery_ns {raw} {
    expr {[dict get [recovery $raw] recovery] * 1e9}
}

# toggling

proc retention::toggle_periods {raw} {
    bench::least [bench::values $raw [names toggle_periods {0 1} toggle]]
}

# drift of each rail averaged over whole toggle periods, peak-to-peak over the window, in mV
# over us, by case and rail
proc retention::toggle_drifts {raw} {
    set drifts {}
    foreach value {0 1} {
        set case s${value}_toggle_coarse
        set span [lindex [bench::values $raw [list toggle_span_$case]] 0]
        if {$span <= 0} {
            error "raw record toggle_span_$case is $span, expected a positive time"
        }
        foreach rail {vvdd vgndv} {
            lassign [bench::values $raw [list toggle_${rail}_low_$case toggle_${rail}_high_$case]] low high
            if {$high < $low} {
                error "raw records of $rail in $case: high $high is below low $low"
            }
            dict set drifts $case $rail [expr {($high - $low) * 1e3 / ($span * 1e6)}]
        }
    }
    return $drifts
}

proc retention::toggle_drift_mv_per_us {raw} {
    set drifts {}
    dict for {case rails} [toggle_drifts $raw] {
        lappend drifts {*}[dict values $rails]
    }
    bench::greatest $drifts
}

# one line for each rail whose toggling did not settle, against the bound in mV/us
proc retention::unsettled {raw bound} {
    set lines {}
    dict for {case rails} [toggle_drifts $raw] {
        dict for {rail drift} $rails {
            if {$drift > $bound} {
                lappend lines [format "toggling in %s did not settle: %s averaged over blocks of whole toggle periods drifts %.4g mV/us, more than %.4g" \
                    $case [string toupper $rail] $drift $bound]
            }
        }
    }
    return $lines
}

proc retention::figures {raw} {
    dict create \
        q1_frac_min [q1_frac_min $raw] \
        q0_frac_max [q0_frac_max $raw] \
        margin_v [margin_v $raw] \
        wake_ns [wake_ns $raw] \
        drift_mv_per_us [drift_mv_per_us $raw] \
        step_agree_mv [step_agree_mv $raw] \
        vvdd_sleep_v [vvdd_sleep_v $raw] \
        vgndv_sleep_v [vgndv_sleep_v $raw] \
        captured [captured $raw] \
        recovery_ns [recovery_ns $raw] \
        recovery_tight [recovery_tight $raw] \
        recovery_floor [recovery_floor $raw] \
        toggle_periods [toggle_periods $raw] \
        toggle_drift_mv_per_us [toggle_drift_mv_per_us $raw]
}

# the settled row bounds the drift of the toggling case too
proc retention::settled_bound {} {
    variable root
    bench::spec_limit [file join $root signoff mistack.limits.toml] settled max
}

# the run's figures, and its problems: a lost capture, a missing wake delay or a toggling that
# did not settle; only the last fails the run
proc retention::reduce {folder} {
    set raw [bench::read_raw [file join $folder retention.raw]]
    set figures [figures $raw]
    set notes [concat [wake_misses $raw] [lmap line [capture_misses $raw [capture_cases]] {string cat "no capture in " $line}]]
    list $figures $notes [unsettled $raw [settled_bound]]
}

proc retention::report {figures notes failures} {
    # a figure without a value goes out as nan, which signoff takes as not measured
    foreach {name value} $figures {
        if {$value eq ""} {
            puts "$name = nan"
        } else {
            bench::emit $name $value
        }
    }
    foreach line [concat $notes $failures] {
        puts stderr "retention: $line"
    }
    if {[llength $failures]} {
        exit 1
    }
}

# the command

# the recovery time of the cell's SLEEP on CLK in a Liberty file, in ns
proc retention::liberty_recovery {path} {
    variable cell
    set values [bench::recovery $path $cell SLEEP fall_constraint]
    if {![llength $values]} {
        error "$path: $cell has 0 recovery_rising groups of SLEEP on CLK, expected 1"
    }
    lindex $values 0
}

# .param line of the capture times for a recovery time in ns
proc retention::capture_params {recovery} {
    variable tight_ratio
    set floor [rule recovery_floor]
    if {$recovery < $floor && ![same $recovery $floor]} {
        error "recovery time $recovery ns is below the search's floor $floor ns"
    }
    format ".param recovery=%.10gn recovery_tight=%.10gn recovery_floor=%.10gn recovery_high=%.10gn" \
        $recovery [expr {$tight_ratio * $recovery}] $floor [rule recovery_high]
}

# the bench without its title, for one of its three runs: the cases at the bench's own step
# with D still, the same at a tenth of the step without the capture chain, and the toggling
# cases without the retention flop
proc retention::body {run} {
    variable root
    set deck [join [lrange [split [bench::read_text [file join $root bench retention.sp]] \n] 1 end] \n]
    set lists {}
    foreach name {orders skews toggles tights finer grains steps own} {
        if {![regexp -line "^set $name = \\((.*)\\)\$" $deck -> list]} {
            error "bench/retention.sp has no 'set $name' line"
        }
        dict set lists $name $list
    }
    foreach {first names} {orders {skews toggles tights finer} grains {steps own}} {
        foreach name $names {
            if {[llength [dict get $lists $name]] != [llength [dict get $lists $first]]} {
                error "bench/retention.sp: the lists of $first and $name differ in length"
            }
        }
    }
    switch -- $run {
        coarse {
            set cases [lsearch -all -exact [dict get $lists toggles] 0]
            set grains 0
            set flops {}
        }
        fine {
            set cases [lsearch -all -exact [dict get $lists finer] 1]
            set grains [lrange [lsearch -all [dict get $lists grains] *] 1 end]
            set flops {xfirst xsecond}
        }
        toggling {
            set cases [lsearch -all -exact [dict get $lists toggles] 1]
            set grains 0
            set flops xdut
        }
        default {
            error "no run $run of the bench"
        }
    }
    if {![llength $cases] || ![llength $grains]} {
        error "bench/retention.sp has no case for its $run run"
    }
    dict for {name list} $lists {
        set kept [expr {$name in {grains steps own} ? $grains : $cases}]
        regsub -line "^set $name = .*\$" $deck "set $name = ( [lmap index $kept {lindex $list $index}] )" deck
    }
    foreach flop $flops {
        if {[regsub -all -line "^$flop .*\$" $deck "" deck] != 1} {
            error "bench/retention.sp has no single line of the flop $flop"
        }
    }
    return $deck
}

# a deck in a run folder
proc retention::write_deck {folder title lines body} {
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [list "* $title"] $lines [list $body]] \n]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# the three runs one after the other, each in a folder of its own, into one raw file
proc retention::simulate {folder title lines} {
    set raw ""
    foreach run {coarse fine toggling} {
        set part [file join $folder $run]
        file delete -force $part
        file mkdir $part
        write_deck $part "$title, $run run" $lines [body $run]
        bench::ngspice $part run.sp run.log
        append raw [bench::read_text [file join $part retention.raw]]
    }
    set channel [open [file join $folder retention.raw] w]
    puts -nonewline $channel $raw
    close $channel
}

proc retention::run {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set recovery [liberty_recovery [file join $root build char lib mistack_$corner.lib]]
    set lines [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" [capture_params $recovery]]
    file delete [file join $folder retention.raw]
    simulate $folder "retention at $corner" $lines
    reduce $folder
}

proc retention::main {argv} {
    bench::command retention $argv
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    retention::main $argv
}
