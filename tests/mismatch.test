package require tcltest 2
namespace import tcltest::*

set mismatch_root [file normalize [file join [file dirname [info script]] ..]]
set mismatch_cases [file join $mismatch_root tests cases mismatch]
set mismatch_post [file join $mismatch_root bench mismatch.tcl]
set mismatch_count 0

source $mismatch_post

proc mismatch_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc mismatch_scratch {} {
    global mismatch_count
    set folder [file join [temporaryDirectory] mismatch [incr mismatch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the records of a sample at tt with some replaced or left out
proc mismatch_with {overrides {without {}}} {
    global mismatch_cases
    set raw [bench::read_raw [file join $mismatch_cases tt.txt]]
    foreach {name value} $overrides {
        if {![dict exists $raw $name]} {
            error "no record $name in tt.txt"
        }
        dict set raw $name $value
    }
    foreach name $without {
        if {![dict exists $raw $name]} {
            error "no record $name to leave out"
        }
        dict unset raw $name
    }
    return $raw
}

proc mismatch_write {raw} {
    set folder [mismatch_scratch]
    set channel [open [file join $folder mismatch.raw] w]
    dict for {name value} $raw {
        puts $channel "raw $name $value"
    }
    close $channel
    return $folder
}

proc mismatch_case {name} {
    global mismatch_cases
    set folder [mismatch_scratch]
    file copy [file join $mismatch_cases $name] [file join $folder mismatch.raw]
    return $folder
}

# the post on a folder, as signoff runs it; returns {exit-status figures stderr}
proc mismatch_run {folder} {
    global mismatch_post
    set errors [file join [mismatch_scratch] stderr.txt]
    set status 0
    if {[catch {exec tclsh $mismatch_post $folder 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {$line eq ""} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    list $status $figures [string trim [mismatch_read $errors]]
}

# The bench's deck with a stand-in flop from a case file in place of the cell. It needs no models,
# so it runs at once; returns the records.
proc mismatch_standin {name} {
    global mismatch_root mismatch_cases
    set folder [mismatch_scratch]
    set deck [split [mismatch_read [file join $mismatch_root bench mismatch.sp]] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* mismatch on the stand-in $name" ".param vdd=1.8" \
        ".include [file join $mismatch_cases $name.sp]" {*}[lrange $deck 1 end]] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel
    bench::ngspice $folder run.sp run.log
    return $folder
}

# figures

test mismatch-1.1 "a sample's records give Q at the wake time over vdd for each stored value" -body {
    mismatch_run [mismatch_case tt.txt]
} -result {0 {q1_wake_frac 0.9996388889 q0_wake_frac -0.0001124172222} {}}

test mismatch-1.2 "each fraction takes its own supply" -body {
    lindex [mismatch_run [mismatch_write [mismatch_with {vdd_s1 1.6 q_wake_s1 1.52 vdd_s0 2.0 q_wake_s0 0.1}]]] 1
} -result {q1_wake_frac 0.95 q0_wake_frac 0.05}

# just past the limits of the rows, printed as it is

test mismatch-2.1 "q1_wake_frac just under 0.9" -body {
    mismatch_run [mismatch_write [mismatch_with {q_wake_s1 1.61982}]]
} -result {0 {q1_wake_frac 0.8999 q0_wake_frac -0.0001124172222} {}}

test mismatch-2.2 "q0_wake_frac just over 0.1" -body {
    mismatch_run [mismatch_write [mismatch_with {q_wake_s0 0.18018}]]
} -result {0 {q1_wake_frac 0.9996388889 q0_wake_frac 0.1001} {}}

# a sample that lost its value still prints figures that fail the rows

test mismatch-3.1 "Q between the rails after wake prints mid-supply fractions" -body {
    mismatch_run [mismatch_write [mismatch_with {q_wake_s1 0.9 q_wake_s0 0.9}]]
} -result {0 {q1_wake_frac 0.5 q0_wake_frac 0.5} {}}

test mismatch-3.2 "both stored values woken inverted" -body {
    mismatch_run [mismatch_write [mismatch_with {q_wake_s1 0.00036 q_wake_s0 1.79964}]]
} -result {0 {q1_wake_frac 0.0002 q0_wake_frac 0.9998} {}}

# records that fail the post

test mismatch-4.1 "a missing record fails" -body {
    set results {}
    foreach name {vdd_s1 q_wake_s1 vdd_s0 q_wake_s0} {
        lassign [mismatch_run [mismatch_write [mismatch_with {} [list $name]]]] status figures errors
        lappend results $status $figures [string match "mismatch: raw record $name is missing" $errors]
    }
    set results
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}

test mismatch-4.2 "a garbled line fails" -body {
    lassign [mismatch_run [mismatch_case garbled.txt]] status figures errors
    list $status $figures [string match "*line 4: cannot read 'raw q_wake_s0 -0.000202351 V'" $errors]
} -result {1 {} 1}

test mismatch-4.3 "a value that is not a number fails" -body {
    lassign [mismatch_run [mismatch_write [mismatch_with {q_wake_s1 1.7O}]]] status figures errors
    list $status $figures [string match "*cannot read 'raw q_wake_s1 1.7O'" $errors]
} -result {1 {} 1}

test mismatch-4.4 "a supply that is not positive fails" -body {
    lassign [mismatch_run [mismatch_write [mismatch_with {vdd_s0 0}]]] status figures errors
    list $status $figures $errors
} -result {1 {} {mismatch: raw record vdd_s0 is 0, expected a positive supply}}

test mismatch-4.5 "a run folder without records fails" -body {
    lassign [mismatch_run [mismatch_scratch]] status figures errors
    list $status $figures [string match "mismatch: no raw file *mismatch.raw" $errors]
} -result {1 {} 1}

# the deck

# Q ramps at 0.1 V/ns from twake, and SLEEP crosses 50% 50 ps after twake, so Q at the wake time
# is 1.005 V for a stored 1 and 0.795 V for a stored 0.
test mismatch-5.1 "the deck reads Q 10 ns after SLEEP's 50% point, and a Q between the rails fails" -body {
    set folder [mismatch_standin ramp]
    set raw [bench::read_raw [file join $folder mismatch.raw]]
    list [format %.6g [dict get $raw q_wake_s1]] [format %.6g [dict get $raw q_wake_s0]] [mismatch_run $folder]
} -result {1.005 0.795 {0 {q1_wake_frac 0.5583333333 q0_wake_frac 0.4416666667} {}}}

file delete -force [file join [temporaryDirectory] mismatch]
cleanupTests
