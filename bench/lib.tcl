# shared by the benches' post scripts: raw records from a deck in, figures out
#
# a deck writes its raw measurements one to a line as "raw NAME VALUE" (a form signoff does not
# take for a figure); a post script reads them, reduces them and prints "name = value"

namespace eval bench {}

proc bench::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set raw [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || ![string match "raw *" $line]} continue
        if {[llength $line] != 3 || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [lindex $line 2]]} {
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
