package require tcltest 2
namespace import tcltest::*

set always_root [file normalize [file join [file dirname [info script]] ..]]
set always_cases [file join $always_root tests cases always_on]
set always_lib [file join $always_root build char lib mistack_tt_025C_1v80.lib]
source [file join $always_root study always_on.tcl]
source [file join $always_root tests liberty.tcl]

proc always_raw {corner} {
    global always_cases
    bench::read_raw [file join $always_cases $corner.txt]
}

proc always_scratch {name text} {
    set path [file join [temporaryDirectory] always_on $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# tests/cases/always_on holds the raw records of study/always_on.tcl run on the extracted cells of
# 2026-12-21, the figures of doc/always_on.rst; the Liberty is built from the same netlists, by the
# characteriser's own decks

test always-on-1 "buf_4's leakage with A low against the Liberty's, within 5%" -body {
    global always_lib
    set study [dict get [always_on::figures [always_raw tt_025C_1v80]] mistack_buf_4.leak.a0]
    set liberty [expr {[dict get [libread::leakage $always_lib mistack_buf_4] !A] * 1e-9}]
    expr {abs($study / $liberty - 1.0) < 0.05 ? "agree" : "study $study W, Liberty $liberty W"}
} -result agree

test always-on-2 "buf_4's rise and fall delays at the fourth slew and load against the Liberty's, within 5%" -body {
    global always_lib
    set figures [always_on::figures [always_raw tt_025C_1v80]]
    set timing [libread::timing $always_lib mistack_buf_4 X A]
    set results {}
    foreach {edge group} {rise cell_rise fall cell_fall} {
        set study [dict get $figures mistack_buf_4.delay.$edge]
        set liberty [expr {[libread::entry $timing $group 3 3] * 1e-9}]
        lappend results [expr {abs($study / $liberty - 1.0) < 0.05 ? "agree" : "$edge: study $study s, Liberty $liberty s"}]
    }
    set results
} -result {agree agree}

test always-on-3 "a run without one state's record fails" -body {
    set text [string map {"raw mistack_inv_1.leak.a1 " "raw mistack_inv_1.leak.b1 "} \
        [read [set channel [open [file join $always_cases tt_025C_1v80.txt]]]][close $channel]]
    always_on::figures [bench::read_raw [always_scratch missing.txt $text]]
} -returnCodes error -result {the run has no mistack_inv_1.leak.a1}

test always-on-4 "a garbled record fails" -body {
    bench::read_raw [always_scratch garbled.txt "raw mistack_inv_1.leak.a0 2.1e-14\nraw mistack_inv_1.leak.a1 two\n"]
} -returnCodes error -match glob -result {*line 2: cannot read 'raw mistack_inv_1.leak.a1 two'}

test always-on-5 "areas come from the LEF sizes: buf_4 is 12 sites of 0.46 by 4.08 um, clkbuf_4 6 by 2.72" -body {
    list [format %.4f [always_on::area mistack_buf_4]] [format %.4f [always_on::area sky130_fd_sc_hd__clkbuf_4]]
} -result {22.5216 7.5072}

test always-on-6 "the states of the isolation cell are all four input pairs" -body {
    lmap state [always_on::states mistack_isonand_1] {always_on::state_name $state}
} -result {a0_sleepb0 a0_sleepb1 a1_sleepb0 a1_sleepb1}

cleanupTests
