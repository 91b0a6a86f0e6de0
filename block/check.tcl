namespace eval check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable name {[A-Za-z_][A-Za-z0-9_]*}
    variable range {(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?}
    variable views {}

    # the only pins that may read a sleeping Q
    variable allowed {{mistack_dff_ds_1 D} {mistack_isonand_1 A}}
}

proc check::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a single pass, so that "//" inside a block comment and "/*" after "//" both hold
proc check::strip_comments {text} {
    set out ""
    while {[regexp -indices {//|/\*} $text at]} {
        set start [lindex $at 0]
        append out [string range $text 0 $start-1]
        if {[string index $text $start+1] eq "/"} {
            set end [string first \n $text $start]
            if {$end < 0} {
                set end [string length $text]
            }
            set text [string range $text $end end]
        } else {
            set end [string first */ $text $start+2]
            if {$end < 0} {
                error "unterminated /* comment"
            }
            append out " "
            set text [string range $text $end+2 end]
        }
    }
    return $out$text
}

proc check::read_verilog {path} {
    set text [read_file $path]
    if {[catch {strip_comments $text} text]} {
        error "$path: $text"
    }
    return $text
}

proc check::row_cells {config} {
    variable name
    set text [read_file $config]
    if {![regexp -line -indices {^[ \t]*\[library\][ \t]*(?:#.*)?$} $text at]} {
        error "$config: no \[library\] table"
    }
    set table [string range $text [lindex $at 1]+1 end]
    if {[regexp -line -indices {^[ \t]*\[} $table at]} {
        set table [string range $table 0 [lindex $at 0]-1]
    }
    regsub -all -line {#.*$} $table {} table
    if {![regexp {(?w)^[ \t]*cells[ \t]*=[ \t]*\[([^\]]*)\]} $table -> list]} {
        error "$config: no cells list in \[library\]"
    }
    if {![regexp {^\s*(?:"[^"]*"\s*,\s*)*(?:"[^"]*"\s*,?\s*)?$} $list]} {
        error "$config: cannot read the cells list"
    }
    set cells {}
    foreach {- cell} [regexp -all -inline {"([^"]*)"} $list] {
        if {![regexp "^$name\$" $cell]} {
            error "$config: bad cell name \"$cell\""
        }
        lappend cells $cell
    }
    if {$cells eq ""} {
        error "$config: the cells list is empty"
    }
    return [lsort -unique $cells]
}

# pin to direction of one cell's Verilog view, power pins included
proc check::cell_pins {cell folders} {
    variable views
    variable name
    variable range
    if {[dict exists $views $cell]} {
        return [dict get $views $cell]
    }
    set path ""
    foreach folder $folders {
        if {[file isfile [file join $folder $cell.v]]} {
            set path [file join $folder $cell.v]
            break
        }
    }
    if {$path eq ""} {
        return -code error "no Verilog view $cell.v"
    }

    set text [read_verilog $path]
    regsub -all -line {^[ \t]*`.*$} $text {} text
    if {![regexp "\\mmodule\\s+$cell\\s*\\((\[^)\]*)\\)\\s*;" $text -> header]} {
        error "$path: no module $cell"
    }
    set pins {}
    foreach item [split $header ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp "^(input|output|inout)\\s+(?:(?:wire|reg)\\s+)?$range\($name\)\$" $item -> direction pin]} {
            error "$path: cannot read port \"$item\""
        }
        dict set pins $pin $direction
    }
    dict set views $cell $pins
    return $pins
}

# module name, port names and instances, each instance a dict of its cell and its pin-to-net map
proc check::read_netlist {path} {
    variable name
    variable range
    set text [read_verilog $path]
    set count [regexp -all {\mmodule\M} $text]
    if {$count != 1} {
        error "$path: $count modules, exactly one expected"
    }
    if {![regexp "^\\s*module\\s+($name)\\s*(?:\\((\[^)\]*)\\))?\\s*;(.*)\\mendmodule\\s*\$" $text -> module header body]} {
        error "$path: cannot read the module header or its endmodule"
    }

    set problems {}
    set ports {}
    set instances {}
    foreach item [split $header ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {[regexp "^(?:(?:input|output|inout)\\s+(?:wire\\s+)?$range)?($name)\$" $item -> port]} {
            lappend ports $port
        } else {
            lappend problems "$path: cannot read port \"$item\""
        }
    }

    set statements [split $body ";"]
    if {[string trim [lindex $statements end]] ne ""} {
        lappend problems "$path: no semicolon after \"[string trim [lindex $statements end]]\""
    }
    set net "${name}(?:\\\[\\d+\\\])?"
    set constant {\d*'[bBdDhHoO][0-9a-fA-FxXzZ_]+}
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }

        # declarations
        if {[regexp "^(input|output|inout|wire) (?:wire )?$range\(${name}(?: ?, ?$name)*)\$" $statement -> kind names]} {
            if {$kind ne "wire"} {
                lappend ports {*}[regexp -all -inline $name $names]
            }
            continue
        }

        # instances
        if {![regexp "^($name) ($name) ?\\((.*)\\)\$" $statement -> cell instance list]} {
            lappend problems "$path: cannot read \"$statement\""
            continue
        }
        if {[dict exists $instances $instance]} {
            lappend problems "instance $instance: declared twice"
            continue
        }
        set pins {}
        set good 1
        if {[string trim $list] ne ""} {
            foreach connection [split $list ,] {
                set connection [string map {" " ""} $connection]
                if {![regexp "^\\.($name)\\((.*)\\)\$" $connection -> pin target]} {
                    set good 0
                } elseif {[dict exists $pins $pin]} {
                    lappend problems "instance $instance: pin $pin connected twice"
                } elseif {[regexp "^$net\$" $target]} {
                    dict set pins $pin $target
                } elseif {$target ne "" && ![regexp "^$constant\$" $target]} {
                    set good 0
                }
            }
        }
        if {!$good} {
            lappend problems "instance $instance: cannot read \"$statement\""
            continue
        }
        dict set instances $instance [dict create cell $cell pins $pins]
    }

    if {$problems ne ""} {
        error [join $problems \n]
    }
    return [dict create module $module ports $ports instances $instances]
}

proc check::run {config netlist folders} {
    variable allowed
    set rows [row_cells $config]
    set design [read_netlist $netlist]
    set instances [dict get $design instances]
    set problems {}

    # cells and pins
    set used {}
    set loads {}
    set drivers {}
    dict for {instance entry} $instances {
        set cell [dict get $entry cell]
        dict set used $cell 1
        if {[catch {cell_pins $cell $folders} directions]} {
            if {$cell in $rows} {
                lappend problems "instance $instance: row cell $cell, $directions"
            } else {
                lappend problems "instance $instance: unknown cell $cell, $directions"
            }
            set directions {}
        }
        dict for {pin net} [dict get $entry pins] {
            if {$directions ne "" && ![dict exists $directions $pin]} {
                lappend problems "instance $instance: $cell has no pin $pin"
            }
            if {$cell eq "mistack_dff_ds_1" && [dict exists $directions $pin]
                    && [dict get $directions $pin] eq "output"} {
                dict lappend drivers $net $instance
            } else {
                dict lappend loads $net [list $instance $cell $pin]
            }
        }
    }
    foreach cell $rows {
        if {![dict exists $used $cell]} {
            lappend problems "row cell $cell has no instance"
        }
    }

    # loads of the dff_ds_1 Q nets
    set ports [dict get $design ports]
    dict for {net sources} $drivers {
        if {[llength $sources] > 1} {
            lappend problems "net $net is driven by the Q of [join $sources {, }]"
        }
        if {[regsub {\[.*} $net {}] in $ports} {
            lappend problems "net $net from [lindex $sources 0].Q is a port of [dict get $design module]"
        }
        if {![dict exists $loads $net]} {
            continue
        }
        foreach load [dict get $loads $net] {
            lassign $load instance cell pin
            if {[list $cell $pin] ni $allowed} {
                lappend problems "instance $instance: $cell pin $pin reads net $net from [lindex $sources 0].Q; only a mistack_dff_ds_1 D or mistack_isonand_1 A may"
            }
        }
    }

    if {$problems ne ""} {
        error [join $problems \n]
    }
    return "check: [dict get $design module] uses [llength $rows] row cells; [dict size $drivers] dff_ds_1 Q nets, every load allowed"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh block/check.tcl CONFIG NETLIST ?VIEWS ...?"
        exit 2
    }

    # extra folders of Verilog views are searched after views/verilog
    set folders [list [file join $check::root views verilog] {*}[lrange $argv 2 end]]
    if {[catch {check::run [lindex $argv 0] [lindex $argv 1] $folders} result]} {
        foreach line [split $result \n] {
            puts stderr "check: $line"
        }
        exit 1
    }
    puts $result
}
