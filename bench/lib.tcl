# shared by the benches' scripts: raw records from a deck in, figures out
#
# a deck writes its raw measurements one to a line as "raw NAME VALUE" (a form signoff does not
# take for a figure); a post script reads them, reduces them and prints "name = value"

namespace eval bench {}

proc bench::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

proc bench::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set raw [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || ![string match "raw *" $line]} continue
        if {[llength $line] != 3 || ![number [lindex $line 2]]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set raw [lindex $line 1] [lindex $line 2]
    }
    return $raw
}

# the value of each name, failing on any that the deck did not write
proc bench::values {raw names} {
    set values {}
    foreach name $names {
        if {![dict exists $raw $name]} {
            error "raw record $name is missing"
        }
        lappend values [dict get $raw $name]
    }
    return $values
}

proc bench::greatest {values} {
    if {![llength $values]} {error "no values to compare"}
    return [tcl::mathfunc::max {*}$values]
}

proc bench::least {values} {
    if {![llength $values]} {error "no values to compare"}
    return [tcl::mathfunc::min {*}$values]
}

proc bench::emit {name value} {
    puts [format "%s = %.10g" $name $value]
}

# the run folder of the deck, from signoff, or the folder given on the command line
proc bench::folder {argv} {
    if {[llength $argv]} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder: neither SIGNOFF_DIR nor an argument"
}

# the command line of a testbench that runs its own simulation, "run" or "reduce FOLDER": NAME::run
# or NAME::reduce gives the result, which NAME::report prints; a usage or run error goes to stderr
# and exits 1
proc bench::command {name argv} {
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                if {[llength $argv] != 1} {
                    error "usage: $name.tcl run"
                }
                set result [${name}::run]
            }
            reduce {
                if {[llength $argv] != 2} {
                    error "usage: $name.tcl reduce FOLDER"
                }
                set result [${name}::reduce [lindex $argv 1]]
            }
            default {
                error "usage: $name.tcl run | reduce FOLDER"
            }
        }
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    ${name}::report {*}$result
}

# stimulus: a pin's level, a time as a deck writes it, and a piecewise-linear source from a start
# level and the times at which it toggles, each toggle taking edge seconds

proc bench::level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

proc bench::seconds {value} {
    format %.10g $value
}

proc bench::wave {start toggles edge} {
    set points [list 0 [level $start]]
    set bit $start
    foreach time $toggles {
        lappend points [seconds $time] [level $bit]
        set bit [expr {!$bit}]
        lappend points [seconds [expr {$time + $edge}]] [level $bit]
    }
    return "pwl([join $points])"
}

# Liberty and TOML

# index of the brace that closes the one at open
proc bench::closing {text open} {
    set depth 0
    foreach pair [regexp -all -inline -indices -start $open {[{}]} $text] {
        set index [lindex $pair 0]
        if {[string index $text $index] eq "\{"} {
            incr depth
        } else {
            incr depth -1
        }
        if {$depth == 0} {
            return $index
        }
    }
    error "a group opened at character $open is never closed"
}

# bodies of the Liberty groups "KIND (NAME) {...}" in text, NAME a pattern and possibly quoted
proc bench::groups {text kind name} {
    set bodies {}
    set pattern "(?:^|\[^\\w\])$kind\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\[\u007b\]"
    set start 0
    while {[regexp -indices -start $start $pattern $text match]} {
        set open [lindex $match 1]
        set close [closing $text $open]
        lappend bodies [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set start [expr {$close + 1}]
    }
    return $bodies
}

proc bench::liberty {path} {
    regsub -all {/\*.*?\*/} [read_text $path] "" text
    return $text
}

# Liberty groups of a file, its errors named by the file
proc bench::file_groups {path text kind name} {
    if {[catch {groups $text $kind $name} bodies]} {
        error "$path: $bodies"
    }
    return $bodies
}

# the recovery time of a cell's pin on CLK in a Liberty file, in ns, from the scalar group
# (rise_constraint or fall_constraint) of its recovery_rising timing: a list of one value, or
# an empty list where the pin has no such timing
proc bench::recovery {path cell pin group} {
    if {[catch {liberty $path} text]} {
        error "no Liberty $path"
    }
    if {![regexp {\mtime_unit\s*:\s*"1ns"\s*;} $text]} {
        error "$path: the time unit is not 1ns"
    }
    set cells [file_groups $path $text cell $cell]
    if {[llength $cells] != 1} {
        error "$path: [llength $cells] cells $cell, expected 1"
    }
    set pins [file_groups $path [lindex $cells 0] pin $pin]
    if {[llength $pins] != 1} {
        error "$path: $cell has [llength $pins] pins $pin, expected 1"
    }
    set found {}
    foreach timing [file_groups $path [lindex $pins 0] timing ""] {
        if {[regexp {\mrelated_pin\s*:\s*"CLK"\s*;} $timing] && [regexp {\mtiming_type\s*:\s*recovery_rising\s*;} $timing]} {
            lappend found $timing
        }
    }
    if {![llength $found]} {
        return {}
    }
    if {[llength $found] != 1} {
        error "$path: $cell has [llength $found] recovery_rising groups of $pin on CLK, expected 1"
    }
    set constraints [file_groups $path [lindex $found 0] $group {[^)"]*}]
    if {[llength $constraints] != 1} {
        error "$path: the recovery group of $pin of $cell has [llength $constraints] $group groups, expected 1"
    }
    if {![regexp {\mvalues\s*\(([^)]*)\)\s*;} [lindex $constraints 0] -> list]} {
        error "$path: the recovery $group of $pin of $cell has no values"
    }
    set entries [regexp -all -inline {[^\s",\\]+} $list]
    if {[llength $entries] != 1 || ![number [lindex $entries 0]]} {
        error "$path: the recovery $group of $pin of $cell is not one number: [string trim $list]"
    }
    return $entries
}

# a number limit (min or max) of a [[spec]] row of a signoff TOML file
proc bench::spec_limit {path row key} {
    set rows {}
    set body ""
    set inside 0
    foreach line [concat [split [read_text $path] \n] {[end]}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend rows $body
            }
            set inside [regexp {^\s*\[\[spec\]\]\s*(#.*)?$} $line]
            set body ""
        } else {
            append body $line \n
        }
    }
    set found [lsearch -all -inline -regexp $rows "(?n)^\\s*name\\s*=\\s*\"$row\"\\s*(#.*)?\$"]
    if {[llength $found] != 1} {
        error "$path: [llength $found] \[\[spec\]\] rows named $row, expected 1"
    }
    if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*(#.*)?\$" [lindex $found 0] -> value] || ![number $value]} {
        error "$path: row $row has no number $key"
    }
    return $value
}

# runs ngspice on a deck in its folder; a non-zero exit, an error or a failed measure fails
proc bench::ngspice {folder deck log} {
    set failed [catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"} message]
    set text [read_text [file join $folder $log]]
    if {$failed} {
        error "ngspice on $deck failed: [string trim $message], see [file join $folder $log]"
    }
    if {[regexp -line -nocase {^.*(\merror\M|failed!|timestep too small).*$} $text line]} {
        error "ngspice on $deck: '[string trim $line]', see [file join $folder $log]"
    }
}
