# the cells that stay powered in sleep against their kit counterparts, in one deck a corner on the
# netlists of build/extracted: power from every source in each input state, and the delay from the
# data input at one point of the Liberty grid
#
#   tclsh study/always_on.tcl run FOLDER     simulates both corners and prints the table
#   tclsh study/always_on.tcl reduce FOLDER  prints the table of an earlier run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib.tcl]
source [file join $root tech template.tcl]

namespace eval always_on {
    variable root $::root

    # each cell: data input, output, the side input that lets the data through, and its level
    variable cells {
        mistack_inv_1                        {input A output Y side {}}
        mistack_buf_2                        {input A output X side {}}
        mistack_buf_4                        {input A output X side {}}
        mistack_isonand_1                    {input A output Y side {SLEEPB 1}}
        sky130_fd_sc_hd__inv_1               {input A output Y side {}}
        sky130_fd_sc_hd__buf_2               {input A output X side {}}
        sky130_fd_sc_hd__buf_4               {input A output X side {}}
        sky130_fd_sc_hd__clkbuf_4            {input A output X side {}}
        sky130_fd_sc_hd__lpflow_inputiso1p_1 {input A output X side {SLEEP 0}}
    }
    variable pairs {
        mistack_inv_1 sky130_fd_sc_hd__inv_1
        mistack_buf_2 sky130_fd_sc_hd__buf_2
        mistack_buf_4 sky130_fd_sc_hd__buf_4
        mistack_buf_4 sky130_fd_sc_hd__clkbuf_4
        mistack_isonand_1 sky130_fd_sc_hd__lpflow_inputiso1p_1
    }
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
    }
    variable supplies {vpwr vgnd vpb vnb}

    # the delay point: the fourth slew and load of the rule table's grid
    variable slew_index 4
    variable load_index 4
    variable period 20e-9
}

proc always_on::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc always_on::ports {path cell} {
    set text [bench::read_text $path]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path holds no subcircuit $cell"
    }
    return [string tolower $ports]
}

proc always_on::netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "no netlist $path of $cell, which signoff extract signoff/mistack.toml $cell writes"
    }
    return $path
}

# every input combination of a cell, as a list of pin and level pairs
proc always_on::states {cell} {
    variable cells
    set description [dict get $cells $cell]
    set pins [list [dict get $description input] {*}[dict keys [dict get $description side]]]
    set states {{}}
    foreach pin $pins {
        set grown {}
        foreach state $states {
            lappend grown [concat $state [list $pin 0]] [concat $state [list $pin 1]]
        }
        set states $grown
    }
    return $states
}

proc always_on::state_name {state} {
    set parts {}
    foreach {pin level} $state {
        lappend parts [string tolower $pin]$level
    }
    return [join $parts _]
}

proc always_on::write_deck {folder corner} {
    variable cells
    variable corners
    variable supplies
    variable slew_index
    variable load_index
    variable period
    set conditions [dict get $corners $corner]
    set vdd [dict get $conditions vdd]
    set slew [expr {[template::get slew_$slew_index] * 1e-9 / 0.6}]
    set load [template::get load_$load_index]

    set lines [list "* always-on cells against the kit's at $corner" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $conditions process]" \
        ".option gmin=[template::get gmin] reltol=1e-4" ".temp [dict get $conditions temp]"]
    foreach cell [dict keys $cells] {
        lappend lines ".include [netlist $cell]"
    }

    # each cell twice: one for the operating points, one with a load for the delays
    dict for {cell description} $cells {
        foreach use {dc tr} {
            set name ${use}_$cell
            set nets {}
            foreach port [ports [netlist $cell] $cell] {
                set pin [string toupper $port]
                if {$port in $supplies} {
                    lappend nets ${name}_$port
                } elseif {$pin eq [dict get $description output]} {
                    lappend nets ${name}_out
                } else {
                    lappend nets ${name}_[string tolower $pin]
                }
            }
            lappend lines "x$name [join $nets] $cell"
            foreach supply $supplies {
                set level [expr {$supply in {vpwr vpb} ? $vdd : 0}]
                lappend lines "v${name}_$supply ${name}_$supply 0 $level"
            }
            dict for {pin level} [dict get $description side] {
                lappend lines "v${name}_[string tolower $pin] ${name}_[string tolower $pin] 0 [expr {$level * $vdd}]"
            }
            set input ${name}_[string tolower [dict get $description input]]
            if {$use eq "dc"} {
                lappend lines "v$input $input 0 0"
            } else {
                set half [expr {$period / 2.0}]
                lappend lines "v$input $input 0 pulse(0 $vdd 1n $slew $slew [expr {$half - $slew}] $period)" \
                    "c${name}_out ${name}_out 0 ${load}f"
            }
        }
    }

    lappend lines ".control" "set num_threads=1" "echo > raw.txt"
    dict for {cell description} $cells {
        set name dc_$cell
        foreach state [states $cell] {
            foreach {pin level} $state {
                lappend lines "alter v${name}_[string tolower $pin] dc=[expr {$level * $vdd}]"
            }
            lappend lines "op"
            set terms {}
            foreach supply $supplies {
                lappend terms "v(${name}_$supply) * i(v${name}_$supply)"
            }
            foreach {pin level} $state {
                set net ${name}_[string tolower $pin]
                lappend terms "v($net) * i(v$net)"
            }
            lappend lines "let value = -([join $terms { + }])" \
                "echo raw $cell.leak.[state_name $state] \$&value >> raw.txt"
        }
    }
    lappend lines "tran 2p [expr {1e-9 + $period * 1.5}]"
    set mid [expr {$vdd / 2.0}]
    dict for {cell description} $cells {
        set name tr_$cell
        set input ${name}_[string tolower [dict get $description input]]
        foreach {edge sense} {rise rise fall fall} {
            set out [expr {[string match *inv* $cell] || [string match *isonand* $cell] ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
            lappend lines "meas tran delay trig v($input) val=$mid $edge=1 targ v(${name}_out) val=$mid $out=1" \
                "echo raw $cell.delay.$out \$&delay >> raw.txt"
        }
    }
    lappend lines ".endc" ".end"
    write_text [file join $folder run.sp] [join $lines \n]\n
}

proc always_on::area {cell} {
    variable root
    if {[string match mistack_* $cell]} {
        set path [file join $root build layout lef $cell.lef]
    } else {
        set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    }
    set text [bench::read_text $path]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $text -> width height]} {
        error "no SIZE of $cell in $path"
    }
    return [expr {$width * $height}]
}

# the figures of one corner's run: leakage of each state, worst delay, area
proc always_on::figures {raw} {
    variable cells
    set figures {}
    dict for {cell description} $cells {
        set leaks {}
        foreach state [states $cell] {
            set key $cell.leak.[state_name $state]
            if {![dict exists $raw $key]} {
                error "the run has no $key"
            }
            dict set figures $key [dict get $raw $key]
        }
        foreach edge {rise fall} {
            set key $cell.delay.$edge
            if {![dict exists $raw $key]} {
                error "the run has no $key"
            }
            dict set figures $key [dict get $raw $key]
        }
    }
    return $figures
}

proc always_on::simulate {folder} {
    variable corners
    set results {}
    foreach corner [dict keys $corners] {
        set run [file join $folder $corner]
        file mkdir $run
        file delete [file join $run raw.txt]
        write_deck $run $corner
        write_text [file join $run .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        bench::ngspice $run run.sp run.log
    }
}

# one row a cell and corner: leakage of each state, delays and area
proc always_on::table {folder} {
    variable cells
    variable corners
    set rows {}
    foreach corner [dict keys $corners] {
        set figures [figures [bench::read_raw [file join $folder $corner raw.txt]]]
        foreach cell [dict keys $cells] {
            set leaks {}
            foreach state [states $cell] {
                lappend leaks [state_name $state] [dict get $figures $cell.leak.[state_name $state]]
            }
            lappend rows [list $corner $cell $leaks [dict get $figures $cell.delay.rise] \
                [dict get $figures $cell.delay.fall] [area $cell]]
        }
    }
    return $rows
}

proc always_on::report {rows} {
    foreach row $rows {
        lassign $row corner cell leaks rise fall area
        set states {}
        foreach {state value} $leaks {
            lappend states [format "%s %.3g" $state [expr {$value * 1e12}]]
        }
        puts [format "%-13s %-37s area %5.2f um2, delay rise %4.0f fall %4.0f ps, leakage pW: %s" \
            $corner $cell $area [expr {$rise * 1e12}] [expr {$fall * 1e12}] [join $states {, }]]
    }
}

proc always_on::main {argv} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {run reduce}} {
        puts stderr "usage: tclsh study/always_on.tcl run|reduce FOLDER"
        exit 1
    }
    lassign $argv action folder
    if {[catch {
        if {$action eq "run"} {
            simulate $folder
        }
        set rows [table $folder]
    } message]} {
        puts stderr "always_on: $message"
        exit 1
    }
    report $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    always_on::main $::argv
}
