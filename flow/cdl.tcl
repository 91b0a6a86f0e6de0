#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    puts stderr "usage: tclsh flow/cdl.tcl ?-rcfile FILE? ?-out DIR? CELL | -sch PATH | -all"
    exit 2
}

proc fail {cell message} {
    return -code error "cdl: $cell: $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# record layout of the xschem file format, as the number of fields after the tag
array set record_fields {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 N 5 C 6 T 8}

# xschem skips a record it cannot parse and still exits 0, so one damaged line
# can drop a device from the netlist unnoticed. The records are checked first.
proc check_records {cell path} {
    global record_fields
    if {[catch {llength [set words [read_text $path]]}]} {
        fail $cell "unbalanced braces in $path"
    }
    if {![string match {xschem version=*} [lindex $words 1]] || [lindex $words 0] ne "v"} {
        fail $cell "$path has no xschem version record"
    }
    set records {}
    set depth 0
    set i 0
    while {$i < [llength $words]} {
        set tag [lindex $words $i]
        switch -- $tag {
            \[ { incr depth; incr i; continue }
            \] { incr depth -1; incr i; continue }
            P {
                set points [lindex $words $i+2]
                if {![string is integer -strict $points]} {
                    fail $cell "bad polygon record in $path"
                }
                set count [expr {2 * $points + 3}]
            }
            default {
                if {![info exists record_fields($tag)]} {
                    fail $cell "unknown record '[string range $tag 0 20]' in $path"
                }
                set count $record_fields($tag)
            }
        }
        set fields [lrange $words $i+1 $i+$count]
        if {[llength $fields] != $count} {
            fail $cell "truncated $tag record in $path"
        }
        set numbers [switch -- $tag {
            L - B - A - P { lrange $fields 0 end-1 }
            N { lrange $fields 0 3 }
            C { lrange $fields 1 4 }
            T { lrange $fields 1 6 }
            default { list }
        }]
        foreach number $numbers {
            if {![string is double -strict $number]} {
                fail $cell "bad number '$number' in $tag record of $path"
            }
        }
        if {$depth == 0} {
            lappend records [list $tag {*}$fields]
        }
        incr i [expr {$count + 1}]
    }
    if {$depth != 0} {
        fail $cell "unterminated embedded symbol in $path"
    }
    return $records
}

# pins are the boxes on layer 5, in file order
proc symbol_pins {cell path} {
    set pins {}
    foreach record [check_records $cell $path] {
        if {[lindex $record 0] eq "B" && [lindex $record 1] == 5} {
            if {[regexp {(?:^|\s)name=(\S+)} [lindex $record end] -> name]} {
                lappend pins [string trim $name \"]
            }
        }
    }
    if {[llength $pins] == 0} {
        fail $cell "symbol $path has no pins"
    }
    return $pins
}

proc find_schematic {cell} {
    global root
    set found [glob -nocomplain -directory [file join $root cells] -- */$cell.sch]
    if {[llength $found] == 0} {
        fail $cell "no schematic cells/*/$cell.sch"
    }
    if {[llength $found] > 1} {
        fail $cell "more than one schematic: [join $found {, }]"
    }
    return [lindex $found 0]
}

proc relative_path {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc temporary_directory {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set path [file join $base cdl-[pid]-[expr {int(rand() * 1e9)}]]
        if {![file exists $path]} {
            file mkdir $path
            return $path
        }
    }
}

# path-like words and timestamps that differ between clones and runs
proc volatile {line} {
    expr {[regexp {(^|[\s=:'"(])/[^\s/]} $line]
          || [regexp {\m\d{4}-\d\d-\d\d\M} $line]
          || [regexp {\m\d\d?:\d\d:\d\d\M} $line]
          || [regexp {\m(Mon|Tue|Wed|Thu|Fri|Sat|Sun) (Jan|Feb|Mar|Apr|May|Jun|Jul|Aug|Sep|Oct|Nov|Dec)\M} $line]}
}

proc netlist {cell schematic rcfile outdir} {
    set symbol [file rootname $schematic].sym
    if {![file isfile $schematic]} {
        fail $cell "no schematic $schematic"
    }
    if {![file isfile $symbol]} {
        fail $cell "no symbol next to the schematic ($symbol)"
    }
    if {![file isfile $rcfile]} {
        fail $cell "no xschemrc $rcfile"
    }
    set pins [symbol_pins $cell $symbol]
    check_records $cell $schematic

    file mkdir $outdir
    set output [file join $outdir $cell.cdl]
    file delete $output

    # xschem exits 1 when HOME is unset or missing, and it writes its list of
    # recent files to ~/.xschem, so every run gets a private HOME
    set home [temporary_directory]
    file mkdir [file join $home .xschem]
    set saved_home [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) $home
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set lvs_netlist 1; set undo_type memory} \
            -o $outdir -N $cell.cdl $schematic 2>@1
    } log options]
    if {$saved_home eq ""} {
        unset ::env(HOME)
    } else {
        set ::env(HOME) $saved_home
    }
    file delete -force $home

    if {[catch {check_netlist $cell $pins $status $log $options $output $schematic} message]} {
        file delete $output
        return -code error $message
    }
}

proc check_netlist {cell pins status log options output schematic} {
    set lines {}
    if {[file isfile $output]} {
        set lines [split [string trimright [read_text $output] \n] \n]
    }
    foreach line [concat [split $log \n] $lines] {
        if {[string match {*IS MISSING*} $line]} {
            fail $cell "xschem: [string trim $line]"
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail $cell "xschem exited with status [lindex $code 2]"
        }
        if {[lindex $code 0] ne "NONE"} {
            fail $cell "xschem failed: [lindex [split $log \n] 0]"
        }
    }
    if {![file isfile $output]} {
        fail $cell "xschem wrote no netlist"
    }

    set subckts {}
    set ends 0
    set ports {}
    set in_header 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            lappend subckts [lindex $fields 1]
            set ports [lrange $fields 2 end]
            set in_header 1
            continue
        }
        if {$in_header && [string match +* $line]} {
            lappend ports {*}[regexp -all -inline {\S+} [string range [string trimleft $line] 1 end]]
            continue
        }
        set in_header 0
        if {$word eq ".ends"} {
            incr ends
        }
    }
    if {$subckts ne [list $cell] || $ends != 1} {
        fail $cell "expected one .subckt $cell and one .ends, found .subckt [list $subckts] and $ends .ends"
    }
    if {$ports ne $pins} {
        fail $cell "ports ($ports) differ from the symbol pins ($pins)"
    }

    # only comment lines may be dropped, because losing a card would change the circuit
    set clean [list "* generated by flow/cdl.tcl from [relative_path $schematic]; do not edit"]
    foreach line $lines {
        if {![volatile $line]} {
            lappend clean $line
        } elseif {![string match {\**} [string trimleft $line]]} {
            fail $cell "netlist line with a path or date: $line"
        }
    }
    set channel [open $output w]
    fconfigure $channel -translation lf
    puts $channel [join $clean \n]
    close $channel
}

# arguments
set rcfile ""
set outdir [file join $root build cdl]
set jobs {}
set all 0
while {[llength $argv]} {
    set argv [lassign $argv argument]
    switch -- $argument {
        -rcfile { set argv [lassign $argv rcfile] }
        -out { set argv [lassign $argv outdir] }
        -sch {
            set argv [lassign $argv path]
            lappend jobs [list [file rootname [file tail $path]] [file normalize $path]]
        }
        -all { set all 1 }
        default {
            if {[string match -* $argument] || $argument eq ""} usage
            lappend jobs [list $argument {}]
        }
    }
}
if {$all} {
    foreach path [lsort [glob -nocomplain -directory [file join $root cells] -- */*.sch]] {
        lappend jobs [list [file rootname [file tail $path]] $path]
    }
}
if {[llength $jobs] == 0} usage

if {$rcfile eq ""} {
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        puts stderr "cdl: PDK_ROOT is not set and no -rcfile given"
        exit 1
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
}
set rcfile [file normalize $rcfile]
set outdir [file normalize $outdir]

set failed 0
foreach job $jobs {
    lassign $job cell schematic
    if {[catch {
        if {$schematic eq ""} {
            set schematic [find_schematic $cell]
        }
        netlist $cell $schematic $rcfile $outdir
    } message]} {
        if {![string match "cdl: *" $message]} {
            set message "cdl: $cell: [lindex [split $message \n] 0]"
        }
        puts stderr $message
        incr failed
    }
}
exit [expr {$failed > 0}]
