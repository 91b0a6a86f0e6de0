# prints the sleep study's table from the figures that study/run.tcl wrote under build/study
#
#   tclsh study/table.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root bench lib.tcl]

set corners {tt_025C_1v80 ss_100C_1v60}
set limits [file join signoff mistack.limits.toml]
set toml [file join signoff mistack.toml]

proc figure {figures candidate corner name} {
    if {[dict exists $figures $candidate $corner $name]} {
        return [dict get $figures $candidate $corner $name]
    }
    return ""
}

# samples of a mismatch run that hold, by the limits of its rows, from each sample's log
proc held {candidate corner} {
    global toml
    set folders [glob -nocomplain -type d -directory [file join build signoff study.$candidate.mismatch.$corner spec mismatch] *]
    if {![llength $folders]} {
        return ""
    }
    set low [bench::spec_limit $toml mismatch_q1 min]
    set high [bench::spec_limit $toml mismatch_q0 max]
    set count 0
    foreach folder $folders {
        set log [bench::read_text [file join $folder post.log]]
        if {![regexp -line {^q1_wake_frac = (\S+)$} $log -> q1] || ![regexp -line {^q0_wake_frac = (\S+)$} $log -> q0]} {
            error "no mismatch figures in $folder"
        }
        if {$q1 >= $low && $q0 <= $high} {
            incr count
        }
    }
    return "$count/[llength $folders]"
}

set figures [dict create]
foreach path [glob -nocomplain -directory [file join build study figures] *.txt] {
    foreach line [split [bench::read_text $path] \n] {
        if {[llength $line] < 4} continue
        lassign $line candidate corner name value
        dict set figures $candidate $corner $name $value
    }
}

set columns {
    sleep   sleepleak.kit_ratio_worst %.3g
    margin  retention.margin_v %.3f
    wake    retention.wake_ns %.2f
    tcq     penalty.tcq_ratio %.2f
}
puts "candidate corner sleep_vs_kit margin_v mismatch_held wake_ns tcq_ratio"
foreach candidate [lsort [dict keys $figures]] {
    foreach corner $corners {
        set row [list $candidate $corner]
        foreach {label name format} $columns {
            set value [figure $figures $candidate $corner $name]
            if {$value eq ""} {
                set failed [figure $figures $candidate $corner [lindex [split $name .] 0]]
                lappend row [expr {$failed eq "failed" ? "failed" : "-"}]
            } elseif {[string is double -strict $value] && [string tolower $value] ne "nan"} {
                lappend row [format $format $value]
            } else {
                lappend row $value
            }
            if {$label eq "margin"} {
                set count [held $candidate $corner]
                lappend row [expr {$count eq "" ? "-" : $count}]
            }
        }
        puts [join $row " "]
    }
}
