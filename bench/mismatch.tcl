source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval mismatch {}

# Q at the wake time as a fraction of vdd. A Q stuck between the rails gives a fraction that
# fails both rows, so no sample can pass by having no value.
proc mismatch::fraction {raw value} {
    lassign [bench::values $raw [list q_wake_s$value vdd_s$value]] q supply
    if {$supply <= 0} {
        error "raw record vdd_s$value is $supply, expected a positive supply"
    }
    expr {$q / $supply}
}

proc mismatch::figures {raw} {
    dict create q1_wake_frac [fraction $raw 1] q0_wake_frac [fraction $raw 0]
}

proc mismatch::main {argv} {
    if {[catch {
        set raw [bench::read_raw [file join [bench::folder $argv] mismatch.raw]]
        set figures [figures $raw]
    } message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
    dict for {name value} $figures {
        bench::emit $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mismatch::main $argv
}
