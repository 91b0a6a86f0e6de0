package require tcltest 2
namespace import tcltest::*

# leakage against references that char/ did not make: the sleepleak bench's per-state figures for
# the sleep rows of mistack_dff_ds_1, and the kit's Liberty for the leakage deck on the kit's own flop.
# Both run ngspice, on the netlists that signoff extract wrote under build/extracted.

set leak_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $leak_root char lib.tcl]
source [file join $leak_root bench sleepleak.tcl]
source [file join $leak_root tests liberty.tcl]
set leak_count 0

proc leak_scratch {} {
    global leak_count
    set folder [file join [temporaryDirectory] char_leakage [incr leak_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the greatest ratio, either way up, between two powers
proc leak_factor {a b} {
    expr {max($a / $b, $b / $a)}
}

test char-leak-1 {the sleep rows of dff_ds_1 at tt are within 1.35 of the sleepleak bench} -body {
    global leak_root
    set folder [leak_scratch]
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [join [list "* tt_025C_1v80 for tests/char_leakage.test" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".option gmin=[template::get gmin]" ".temp 25" ".param vdd=1.8"] \n]
    close $channel

    # the bench's deck at gmin 1e-15 alone, which is all that its per-state figures take
    sleepleak::write_deck $folder "sleepleak bench for tests/char_leakage.test" $header \
        [file join $leak_root build extracted mistack_dff_ds_1.spice] 15
    bench::ngspice $folder run.sp run.log
    set raw [bench::read_raw [file join $folder raw.txt]]

    set rows [libread::leakage [file join $leak_root build char lib mistack_tt_025C_1v80.lib] mistack_dff_ds_1]
    set report {}
    foreach q {0 1} {
        foreach d {0 1} {
            set point [sleepleak::point ds q${q}d$d 15]
            if {![sleepleak::held $raw $point q${q}d$d]} {
                error "the bench's point $point lost its state"
            }
            set when [expr {$d ? "D" : "!D"}]
            set when "!CLK&$when&SLEEP&!SLEEPB&[expr {$q ? "Q" : "!Q"}]"
            set bench_pw [expr {[sleepleak::power $raw $point [sleepleak::sources ds]] * 1e12}]
            set liberty_pw [expr {[dict get $rows $when] * 1e3}]
            lappend report q${q}d$d [expr {[leak_factor $bench_pw $liberty_pw] <= 1.35}]
        }
    }
    set report
} -result {q0d0 1 q0d1 1 q1d0 1 q1d1 1}

# the leakage deck of char/ on the kit's flop; its 8 states match the kit's when strings. Runs once
# for each gmin, because two tests read the same run
proc leak_kit {gmin} {
    global leak_kit_runs
    if {![info exists leak_kit_runs($gmin)]} {
        set leak_kit_runs($gmin) [leak_kit_run $gmin]
    }
    return $leak_kit_runs($gmin)
}

proc leak_kit_run {gmin} {
    set cell sky130_fd_sc_hd__dfxtp_1
    # its latches' nets, read from the extracted netlist: the slave's node follows Q through two
    # inverters, the master's follows D through two while CLK is low
    dict set char::cells $cell {kind flop inputs {CLK D} outputs {Q} held {} storage {q s sb m mb}
        names {s a_891_413 sb a_1059_315 m a_634_159 mb a_466_413}}
    set saved [template::get gmin]
    dict set template::table gmin $gmin
    try {
        set netlist [file join $::leak_root build extracted $cell.spice]
        set states [char::leakage $cell tt_025C_1v80 $netlist [leak_scratch]]
    } finally {
        dict set template::table gmin $saved
    }
    set kit [libread::leakage [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib] $cell]
    set factors {}
    set ours 0.0
    set theirs 0.0
    foreach {name when power} $states {
        set key [string map {" " ""} $when]
        if {![dict exists $kit $key]} {
            error "the kit's Liberty has no state $key"
        }
        lappend factors [leak_factor [expr {$power * 1e9}] [dict get $kit $key]]
        set ours [expr {$ours + $power * 1e9}]
        set theirs [expr {$theirs + [dict get $kit $key]}]
    }
    if {[llength $factors] != 8} {
        error "[llength $factors] states of the kit's flop, not 8"
    }
    return [list [leak_factor $ours $theirs] [tcl::mathfunc::max {*}$factors]]
}

test char-leak-2 {the leakage deck on the kit's dfxtp_1 at gmin 1e-15: the mean of its 8 states is within 2 of the kit's} -body {
    lassign [leak_kit [template::get gmin]] mean worst
    expr {$mean <= 2.0 ? "within" : "outside: $mean"}
} -result within

test char-leak-3 {the same deck at ngspice's default gmin of 1e-12 falls outside a factor of 2} -body {
    lassign [leak_kit 1e-12] mean worst
    expr {$mean > 2.0 ? "outside" : "within: $mean"}
} -result outside

test char-leak-5 {the leakage deck on the kit's dfxtp_1 at gmin 1e-15: each state is within 2 of the kit's} -body {
    lassign [leak_kit [template::get gmin]] mean worst
    expr {$worst <= 2.0 ? "within" : "outside: $worst"}
} -result within

test char-leak-4 {a file without the cell fails} -body {
    libread::leakage [file join $::leak_root tests cases char ok.txt] mistack_dff_1
} -returnCodes error -match glob -result {*no cell mistack_dff_1}

test char-leak-6 {a Liberty cell with no leakage rows fails} -body {
    libread::leakage [file join $::leak_root views lib mistack_tt_025C_1v80.lib] mistack_tap_1
} -returnCodes error -match glob -result {*no leakage_power rows in mistack_tap_1}

cleanupTests
