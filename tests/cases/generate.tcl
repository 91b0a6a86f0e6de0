set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root bench retention.tcl]

set generator tests/cases/generate.tcl
set corner {name tt_025C_1v80 process tt temp 25 vdd 1.8}

# deck, the raw file it writes and the case file
set benches {
    retention {bench/retention.sp retention.raw tests/cases/retention/tt.txt}
    penalty {bench/penalty.sp penalty.raw tests/cases/penalty/tt.txt}
}

# broken copies of a tt file for the posts' error tests, by record and damage
set broken {
    retention {
        tests/cases/retention/missing.txt q_wake_s1_lag_fine drop
        tests/cases/retention/garbled.txt wake_s1_aligned_coarse cut
    }
    penalty {
        tests/cases/penalty/missing.txt e1_ds drop
        tests/cases/penalty/garbled.txt tcq_ds_fall letter
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# extracted cells that the deck instantiates, outside its title and comments
proc deck_cells {deck} {
    global root
    set body {}
    foreach line [lrange [split $deck \n] 1 end] {
        if {![string match {\**} [string trim $line]]} {
            append body $line \n
        }
    }
    set cells {}
    foreach netlist [lsort [glob -directory [file join $root build extracted] *.spice]] {
        set cell [file rootname [file tail $netlist]]
        if {[regexp "\\m$cell\\M" $body]} {
            lappend cells $cell
        }
    }
    if {![llength $cells]} {
        error "no extracted cell is instantiated by the deck"
    }
    return $cells
}

# the retention bench takes the recovery time of the corner's Liberty, as signoff's run does
proc capture_params {} {
    global liberty
    retention::capture_params [retention::liberty_recovery [file join $::root $liberty]]
}

proc simulate {name deck_path raw_name folder} {
    global root corner
    set deck [read_text [file join $root $deck_path]]
    set cells [deck_cells $deck]

    set lines [list "* $name at [dict get $corner name]" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".option gmin=[template::get gmin]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    foreach cell $cells {
        lappend lines ".include [file join $root build extracted $cell.spice]"
    }
    file delete -force $folder
    file mkdir $folder

    # the retention bench in the three runs of its command, the others in one
    if {$name eq "retention"} {
        lappend lines [capture_params]
        retention::simulate $folder "$name at [dict get $corner name]" [lrange $lines 1 end]
    } else {
        write_text [file join $folder run.sp] [join $lines \n]\n[join [lrange [split $deck \n] 1 end] \n]

        # the settings of the tests' own ngspice runs
        write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
        cd $here
        if {$failed} {
            error "$name: ngspice: $message"
        }
        set log [read_text [file join $folder run.log]]
        if {[regexp -line {^.*(Error|failed!).*$} $log line]} {
            error "$name: ngspice reported '[string trim $line]', see [file join $folder run.log]"
        }
    }

    # the raw file must read cleanly before it becomes a case
    bench::read_raw [file join $folder $raw_name]
    set records {}
    foreach line [split [read_text [file join $folder $raw_name]] \n] {
        if {[string trim $line] ne ""} {
            lappend records [string trim $line]
        }
    }
    return [list $cells $records]
}

proc derive {source target record damage} {
    global root generator
    set lines {}
    set found 0
    foreach line [lrange [split [string trim [read_text [file join $root $source]]] \n] 1 end] {
        if {[lindex $line 1] ne $record} {
            lappend lines $line
            continue
        }
        incr found
        switch -- $damage {
            drop {
                set how "without the record $record"
            }
            cut {
                lappend lines "raw $record"
                set how "with the value of $record cut off"
            }
            letter {
                set value [lindex $line 2]
                set garbled [string map {0 O} $value]
                if {$garbled eq $value} {
                    error "$record has no digit 0 to garble: $value"
                }
                lappend lines "raw $record $garbled"
                set how "with each 0 of the value of $record written as the letter O"
            }
        }
    }
    if {$found != 1} {
        error "$source holds $found records $record"
    }
    write_text [file join $root $target] "* written by $generator from $source, $how\n[join $lines \n]\n"
}

set liberty build/char/lib/mistack_[dict get $corner name].lib
set chosen $argv
if {![llength $chosen]} {
    set chosen [dict keys $benches]
}
foreach name $chosen {
    if {![dict exists $benches $name]} {
        puts stderr "generate: no bench $name"
        exit 1
    }
}

foreach name $chosen {
    lassign [dict get $benches $name] deck raw_name target
    if {[catch {
        lassign [simulate $name $deck $raw_name [file join $root build cases $name]] cells records
    } message]} {
        puts stderr "generate: $message"
        exit 1
    }
    set netlists [join [lmap cell $cells {string cat build/extracted/$cell.spice}] " and "]
    set first "* written by $generator from $deck at [dict get $corner name] on $netlists"
    if {$name eq "retention"} {
        append first " with the recovery time of $liberty"
    }
    write_text [file join $root $target] $first\n[join $records \n]\n
    puts "$target: [llength $records] records"

    if {[dict exists $broken $name]} {
        foreach {copy record damage} [dict get $broken $name] {
            derive $target $copy $record $damage
            puts "$copy: from $target"
        }
    }
}
