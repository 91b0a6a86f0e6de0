source [file join [file dirname [file normalize [info script]]] lib.tcl]

# the shift32 register asleep against the same register built from the kit's cells, awake, both
# at transistor level from the extracted cells: power from every source with the flops holding a
# pattern and the clock stopped, its breakdown by cell kind, and the ratio of the two banks
#
# How the state is reached. Measured at tt on one core on 2026-12-21, with the cells of that day:
# - the reference transient (write_deck in mode transient: the pattern shifted in through SIN on
#   33 rising edges of CLK, CLK low, SLEEP high, then 20 s asleep at sleepleak's settings) took
#   849 s for our block with one pattern and 316 s for the kit's, about 55 minutes for the six
#   points of a corner, against about 5 minutes for the bench;
# - an operating point of our block asleep did not converge from node sets, not even set at every
#   net from sleeping copies of the flop in the same states: direct Newton ran out at 2000
#   iterations, gmin and source stepping failed, and ngspice's transient fallback left every flop
#   of the all-0 pattern at 1.48 V. Each iteration with node sets took about 3 s, ngspice clearing
#   the row of each node-set net against every node of the circuit.
# So a run sleeps a probe first: for each pattern a chain of probe_length retention flops, each
# with D from the one before as in the block, asleep for sleep_time (a run of 25 s at tt and 30 s at
# ss). Then one transient of all six points (173 s at tt, 153 s at ss): every flop starts held at its state
# through the operating point (a sleeping retention flop at every net of the probe copy in its
# state, relax_time before the probe's end; an awake flop at its logic levels), is released within
# 20 ns and sleeps relax_time, so that the retention flops have sleep_time of sleep in all. The
# pattern is not shifted in: held shows that every flop keeps its bit through the relaxation and
# that the probe's copies kept theirs, and the reference transient that the shift writes every flop
# (tests/blocksleep.test reads both).
# Against the reference transient on the same cells at tt (the cases reference_*.txt of the
# tests): the totals agree within 0.08 % (our block, patterns all 0 and alternating) and 0.002 %
# (the kit's, alternating); our banks within 1.2 % and 0.9 %, and our retention flops 8.8 % above
# and 6 % below, whose sleep power still moves after 20 s at rates that depend on how sleep began
namespace eval blocksleep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable extracted [file join $root build extracted]

    # the retention flop, whose netlist signoff gives in SIGNOFF_NETLIST
    variable cell mistack_dff_ds_1

    # each block by the name of its points: its structural Verilog and module, and whether it sleeps
    variable blocks {
        ours {verilog block/shift32.v module shift32 asleep 1}
        kit {verilog block/shift32_kit.v module shift32_kit asleep 0}
    }
    variable patterns {zeros ones alternating}
    variable stages 32

    # cell kinds by instance name; every instance of a cell with transistors falls in exactly one
    variable kinds {
        flops {stage_*}
        clock {clock_root_buffer clock_buffer_*}
        sleep {sleep_root_buffer sleep_buffer_*}
        sleepb {sleep_inverter sleepb_root_buffer sleepb_buffer_*}
        isolation {output_isolation}
        output_inverter {output_inverter}
        output_buffer {output_buffer}
        input_register {input_register}
        ties {high_tie low_tie}
    }

    # kinds left out of the bank: the input register, and the ties, which serve the block's
    # constant outputs
    variable outside {input_register ties}

    # supply and body pins, bound to their kind's rails; the Verilog names none of them
    variable supplies {VPWR VGND VPB VNB}

    # the flops whose held value the bench checks, and the nets of their slave latch and, where
    # the cell has them, of the rails that the latch keeps asleep; the kit's flop as signoff
    # extract names its nets
    variable flops {
        mistack_dff_ds_1 {s s sb sb high vvdd low vgndv}
        mistack_dff_1 {s s sb sb}
        sky130_fd_sc_hd__dfxtp_1 {s a_891_413 sb a_1059_315}
    }

    # rails of the retention flop whose settling is checked besides Q and the slave latch; asleep
    # the master's pair collapses towards the middle at femtoampere currents
    variable settle_rails {vvdd vgndv vvddx vgndx}

    # limits of the run: the kinds against the sources, and how far a flop's node may move over
    # the last settle window of sleep
    variable breakdown_pct 1.0
    variable settle_uv 10.0
    variable settle_window 10e-3

    # stimulus, in seconds: the pattern goes in through SIN on 33 rising edges of CLK, SIN moving
    # a quarter period before each edge; SLEEP rises sleep_delay after CLK's last fall. The sleep
    # length and largest step are sleepleak's, whose comments say why
    variable edge 100e-12
    variable period 10e-9
    variable first_edge 10e-9
    variable sleep_delay 30e-9
    variable sleep_time 20.0
    variable largest_step 10e-3

    # the probe's copies sleep from this time on, in chains of this length; the block points are
    # held for release, then released over as long again, and sleep relax_time
    variable probe_sleep 10e-9
    variable probe_length 4
    variable release 10e-9
    variable relax_time 1.0
}

# patterns

# the bit that stage holds at the end under a pattern
proc blocksleep::bit {pattern stage} {
    switch -- $pattern {
        zeros {return 0}
        ones {return 1}
        alternating {return [expr {$stage % 2}]}
    }
    error "no pattern $pattern"
}

# SIN at each of the stages + 1 rising edges: the last stage's bit first; at the last edge the
# input register takes stage 0's bit again, so SIN ends at the pattern's last value
proc blocksleep::serial {pattern} {
    variable stages
    set bits {}
    for {set stage [expr {$stages - 1}]} {$stage >= 0} {incr stage -1} {
        lappend bits [bit $pattern $stage]
    }
    lappend bits [bit $pattern 0]
}

# the bit that a flop instance holds at the end
proc blocksleep::expected {pattern instance} {
    variable stages
    if {$instance eq "input_register"} {
        return [bit $pattern 0]
    }
    if {[regexp {^stage_(\d+)$} $instance -> stage] && $stage < $stages} {
        return [bit $pattern $stage]
    }
    error "the flop $instance is neither the input register nor a stage"
}

# the Verilog

# a block's structural Verilog in the generated format, one statement a line: a dict of module,
# inputs, outputs, nets and instances (name -> {cell CELL pins {PIN NET ...}}); any other line fails
proc blocksleep::read_verilog {path} {
    set module ""
    set ports {}
    set declared [dict create]
    set instances [dict create]
    set state before
    set number 0
    foreach line [split [bench::read_text $path] \n] {
        incr number
        set line [string trim $line]
        set where "$path line $number"
        if {$line eq "" || [string match //* $line]} continue
        if {$state eq "after"} {
            error "$where: '$line' after endmodule"
        }
        if {[regexp {^module\s+(\w+)\s*\(\s*([\w\s,]*)\)\s*;$} $line -> name list]} {
            if {$state ne "before"} {
                error "$where: a second module"
            }
            set module $name
            set ports [regexp -all -inline {\w+} $list]
            set state inside
        } elseif {$state ne "inside"} {
            error "$where: cannot read '$line' outside a module"
        } elseif {[regexp {^(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)\s*;$} $line -> kind list]} {
            foreach net [regexp -all -inline {\w+} $list] {
                if {[dict exists $declared [string tolower $net]]} {
                    error "$where: $net is declared twice"
                }
                dict set declared [string tolower $net] [list $net $kind]
            }
        } elseif {$line eq "endmodule"} {
            set state after
        } elseif {[regexp {^(\w+)\s+(\w+)\s*\((.*)\)\s*;$} $line -> cell name list]} {
            if {[dict exists $instances $name]} {
                error "$where: a second instance $name"
            }
            set pins [dict create]
            if {[string trim $list] ne ""} {
                foreach item [split $list ,] {
                    if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $item -> pin net]} {
                        error "$where: cannot read the connection '[string trim $item]' of $name"
                    }
                    if {[dict exists $pins $pin]} {
                        error "$where: $name connects $pin twice"
                    }
                    dict set pins $pin $net
                }
            }
            dict set instances $name [dict create cell $cell pins $pins line $number]
        } else {
            error "$where: cannot read '$line'"
        }
    }
    if {$state eq "before"} {
        error "$path has no module"
    }
    if {$state eq "inside"} {
        error "$path: the module $module has no endmodule"
    }
    set inputs {}
    set outputs {}
    set nets {}
    dict for {key entry} $declared {
        lassign $entry net kind
        lappend nets $net
        switch -- $kind {
            input {lappend inputs $net}
            output {lappend outputs $net}
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs} {
            error "$path: the port $port of $module is declared neither input nor output"
        }
    }
    foreach net [concat $inputs $outputs] {
        if {$net ni $ports} {
            error "$path: $net is declared a port but is not in the port list of $module"
        }
    }
    dict for {name instance} $instances {
        dict for {pin net} [dict get $instance pins] {
            if {![dict exists $declared [string tolower $net]] || [lindex [dict get $declared [string tolower $net]] 0] ne $net} {
                error "$path line [dict get $instance line]: $name connects $pin to the undeclared net $net"
            }
        }
    }
    if {![dict size $instances]} {
        error "$path: the module $module has no instance"
    }
    dict create module $module inputs $inputs outputs $outputs nets $nets instances $instances
}

# the cells

# the extracted netlist of a cell: the retention flop's from signoff, which under a layout fault
# is the faulty one, every other cell's from build/extracted
proc blocksleep::netlist_path {cell retention} {
    variable extracted
    if {$cell eq $::blocksleep::cell} {
        return $retention
    }
    return [file join $extracted $cell.spice]
}

# ports, transistor count and nets of a cell's subcircuit, continuation lines joined; every
# X or M line must be a transistor of the kit
proc blocksleep::read_cell {path cell} {
    if {![file readable $path]} {
        error "no extracted netlist $path of $cell, which signoff extract signoff/mistack.toml $cell writes"
    }
    set lines {}
    foreach line [split [bench::read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+${cell}(\\s|\$)"]
    if {$start < 0} {
        error "$path has no subcircuit $cell"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    set ports [lsearch -all -inline -not $ports *=*]
    set transistors 0
    set nets [dict create]
    foreach port $ports {
        dict set nets [string tolower $port] 1
    }
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {![llength $words] || [string match {\**} $first]} continue
        if {[string match .ends* $first]} {
            return [dict create ports $ports transistors $transistors nets [dict keys $nets] path $path]
        }
        if {[string match {[xm]*} $first]} {
            set terminals [lsearch -all -inline -not [lrange $words 1 end] *=*]
            set model [lindex $terminals end]
            if {[llength $terminals] != 5 || ![string match sky130_fd_pr__*fet_* $model]} {
                error "$path: $first of $cell is not a four-terminal transistor: '[string trim $line]'"
            }
            incr transistors
            set terminals [lrange $terminals 0 end-1]
        } elseif {[string match {[cr]*} $first]} {
            set terminals [lrange $words 1 2]
        } else {
            error "$path: $cell has a line that the bench cannot read: '[string trim $line]'"
        }
        foreach net $terminals {
            dict set nets $net 1
        }
    }
    error "$path: the subcircuit $cell has no .ends"
}

# the kind of an instance by its name
proc blocksleep::kind {instance} {
    variable kinds
    set claims {}
    dict for {name patterns} $kinds {
        foreach pattern $patterns {
            if {[string match $pattern $instance]} {
                lappend claims $name
                break
            }
        }
    }
    if {![llength $claims]} {
        error "the instance $instance falls in no cell kind"
    }
    if {[llength $claims] > 1} {
        error "the instance $instance falls in the kinds [join $claims {, }]"
    }
    return [lindex $claims 0]
}

# the netlist

# the X lines of a block's instances in a point named tag, each net prefixed with the tag. Each
# kind's supply and body pins reach the point's global rail through a 0 V meter of the kind, and
# so do its pins on a block input; cells without transistors (tap and fill) are left out. Returns
# a dict of lines, meters (kind -> global nets), flops (instance -> {cell CELL q NET}), left (the
# instances left out) and transistors (the count in the lines)
proc blocksleep::block_lines {tag design views} {
    variable supplies
    variable kinds
    set inputs [string tolower [dict get $design inputs]]
    set globals [concat [string tolower $supplies] $inputs]

    # a net of the block must not meet a net that the bench makes
    set reserved $globals
    foreach name [dict keys $kinds] {
        foreach global $globals {
            lappend reserved ${name}_$global
        }
    }
    foreach net [dict get $design nets] {
        if {[string tolower $net] ni $inputs && [string tolower $net] in $reserved} {
            error "the block's net $net meets a net of the bench"
        }
    }

    set lines {}
    set meters [dict create]
    set flops [dict create]
    set left {}
    set transistors 0
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        if {![dict exists $views $cell]} {
            error "no view of the cell $cell of $name"
        }
        set view [dict get $views $cell]
        set ports [dict get $view ports]
        foreach pin [dict keys $pins] {
            if {[string toupper $pin] in $supplies} {
                error "$name connects the supply pin $pin, which the bench binds"
            }
            if {[lsearch -exact -nocase $ports $pin] < 0} {
                error "$name: the subcircuit $cell has no pin $pin"
            }
        }
        set bound [dict create]
        dict for {pin net} $pins {
            dict set bound [string toupper $pin] $net
        }
        foreach port $ports {
            if {[string toupper $port] ni $supplies} {
                if {![dict exists $bound [string toupper $port]]} {
                    error "$name leaves the port $port of $cell unconnected"
                }
            }
        }
        if {[dict get $view transistors] == 0} {
            lappend left $name $cell
            continue
        }
        set kind [kind $name]
        set nets {}
        foreach port $ports {
            set upper [string toupper $port]
            if {$upper in $supplies} {
                set global [string tolower $upper]
            } else {
                set net [dict get $bound $upper]
                if {[string tolower $net] ni $inputs} {
                    lappend nets ${tag}_[string tolower $net]
                    continue
                }
                set global [string tolower $net]
            }
            lappend nets ${tag}_${kind}_$global
            if {![dict exists $meters $kind] || $global ni [dict get $meters $kind]} {
                dict lappend meters $kind $global
            }
        }
        lappend lines "x${tag}_$name [join $nets] $cell"
        incr transistors [dict get $view transistors]
        if {[dict exists $::blocksleep::flops $cell]} {
            if {![dict exists $bound Q]} {
                error "the flop $name has no Q"
            }
            dict set flops $name [dict create cell $cell q ${tag}_[string tolower [dict get $bound Q]]]
        }
    }
    dict create lines $lines meters $meters flops $flops left $left transistors $transistors
}

# the views of every cell of a design, by cell
proc blocksleep::views {design retention} {
    set views [dict create]
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        if {![dict exists $views $cell]} {
            dict set views $cell [read_cell [netlist_path $cell $retention] $cell]
        }
    }
    return $views
}

# stimulus

proc blocksleep::rise {index} {
    variable first_edge
    variable period
    expr {$first_edge + $index * $period}
}

proc blocksleep::sleep_start {} {
    variable stages
    variable period
    variable sleep_delay
    expr {[rise $stages] + $period / 2 + $sleep_delay}
}

# the waves of CLK, SIN and SLEEP for a pattern, SLEEP rising only in a block that sleeps
proc blocksleep::waves {pattern asleep} {
    variable stages
    variable period
    variable edge
    set clock {}
    for {set index 0} {$index <= $stages} {incr index} {
        lappend clock [rise $index] [expr {[rise $index] + $period / 2}]
    }
    set bits [serial $pattern]
    set toggles {}
    for {set index 1} {$index <= $stages} {incr index} {
        if {[lindex $bits $index] != [lindex $bits [expr {$index - 1}]]} {
            lappend toggles [expr {[rise $index] - $period / 4}]
        }
    }
    dict create clk [bench::wave 0 $clock $edge] sin [bench::wave [lindex $bits 0] $toggles $edge] \
        sleep [bench::wave 0 [expr {$asleep ? [list [sleep_start]] : {}}] $edge]
}

# the DC levels of CLK, SIN and SLEEP at the end of the stimulus, for the held points
proc blocksleep::levels {pattern asleep} {
    dict create clk 0 sin [bench::level [lindex [serial $pattern] end]] sleep [bench::level $asleep]
}

# the deck

# an ngspice line pair that writes a record of an expression at the last time point
proc blocksleep::record {name expression} {
    list "let value = $expression\[length(time) - 1\]" "echo raw $name \$&value >> raw.txt"
}

# the nets inside a cell, all but its ports
proc blocksleep::inner_nets {view} {
    set ports [string tolower [dict get $view ports]]
    lsearch -all -inline -not -regexp [dict get $view nets] "^([join $ports |])\$"
}

# the probe: for each pattern, a chain of probe_length sleeping copies of the retention flop
# holding the pattern's first bits, the first with D from an ideal source as stage 0 has it from
# the awake input register, each other with D from the copy before it

# the copy of the chain whose state a stage holds: its own position, or past the chain the last
# position of the same parity, which holds the same two bits under a pattern of period 1 or 2
proc blocksleep::probe_copy {pattern stage} {
    variable probe_length
    set position $stage
    if {$position >= $probe_length} {
        set position [expr {$probe_length - 2 + ($stage - $probe_length) % 2}]
    }
    foreach offset {0 1} {
        set index [expr {$stage - $offset}]
        set at [expr {$position - $offset}]
        if {($index < 0) != ($at < 0) || ($index >= 0 && [bit $pattern $index] != [bit $pattern $at])} {
            error "the probe's chain for $pattern holds no copy in the state of stage $stage"
        }
    }
    return ${pattern}_$position
}

# writes the probe's run.sp and .spiceinit in its folder: every copy starts awake at an operating
# point from node sets, with CLK low, as the characteriser's sleeping leakage states do, sleeps
# from probe_sleep on for sleep_time, and is read relax_time before the end (every net, the state
# records) and over the last settle window (the settle records), both to raw.txt. Returns the
# lines of deck.txt for the settle records
proc blocksleep::write_probe {folder title header retention} {
    variable cell
    variable patterns
    variable probe_length
    variable settle_rails
    variable settle_window
    variable sleep_time
    variable largest_step
    variable probe_sleep
    variable relax_time
    variable edge
    set view [read_cell $retention $cell]
    set ports [dict get $view ports]
    set inner [inner_nets $view]
    foreach net {s sb m mb} {
        if {$net ni $inner} {
            error "[dict get $view path]: $cell has no net $net, which the probe sets"
        }
    }
    set rails [lmap rail $settle_rails {expr {$rail in $inner ? $rail : [continue]}}]
    set start [bench::seconds $probe_sleep]
    set end [bench::seconds [expr {$probe_sleep + $edge}]]
    set before [bench::seconds [expr {$probe_sleep + $sleep_time - $settle_window}]]
    set held [bench::seconds [expr {$probe_sleep + $sleep_time - $relax_time}]]
    set lines [list "* $title" ".include $header" ".include $retention"]
    set records {}
    set description {}
    foreach pattern $patterns {
        set levels [dict create clk 0 vpwr "{vdd}" vpb "{vdd}" vgnd 0 vnb 0 \
            sleep "pwl(0 0 $start 0 $end {vdd})" sleepb "pwl(0 {vdd} $start {vdd} $end 0)" \
            d [bench::level [bit $pattern 0]]]
        foreach pin [dict keys $levels] {
            lappend lines "vprobe_${pattern}_$pin probe_${pattern}_$pin 0 [dict get $levels $pin]"
        }
        for {set position 0} {$position < $probe_length} {incr position} {
            set name ${pattern}_$position
            set bit [bit $pattern $position]
            set input [bit $pattern [expr {max($position - 1, 0)}]]
            set nets {}
            foreach port $ports {
                set pin [string tolower $port]
                if {$pin eq "q"} {
                    lappend nets probe_${name}_q
                } elseif {$pin eq "d" && $position > 0} {
                    lappend nets probe_${pattern}_[expr {$position - 1}]_q
                } elseif {[dict exists $levels $pin]} {
                    lappend nets probe_${pattern}_$pin
                } else {
                    error "$cell has a port $port that the probe does not drive"
                }
            }
            lappend lines "xprobe_$name [join $nets] $cell"

            # awake with CLK low the slave holds the bit and the master follows D
            set sets [list "v(probe_${name}_q)=[bench::level $bit]" "v(xprobe_$name.s)=[bench::level $bit]" \
                "v(xprobe_$name.sb)=[bench::level [expr {!$bit}]]" "v(xprobe_$name.m)=[bench::level $input]" \
                "v(xprobe_$name.mb)=[bench::level [expr {!$input}]]"]
            foreach rail $rails {
                lappend sets "v(xprobe_$name.$rail)=[bench::level [expr {$rail in {vvdd vvddx}}]]"
            }
            lappend lines ".nodeset [join $sets]"
            foreach net [concat q $inner] {
                set path [expr {$net eq "q" ? "probe_${name}_q" : "xprobe_$name.$net"}]
                lappend records "meas tran value find v($path) at=$held > /dev/null" \
                    "echo raw probe.state.$name.$net \$&value >> raw.txt"
            }
            set settle [concat {q s sb} $rails]
            lappend description "settle probe $name [join $settle]"
            foreach node $settle {
                set path [expr {$node eq "q" ? "probe_${name}_q" : "xprobe_$name.$node"}]
                lappend records "meas tran value find v($path) at=$before > /dev/null" \
                    "let value = v($path)\[length(time) - 1\] - value" \
                    "echo raw probe.settle.$name.$node \$&value >> raw.txt"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" {*}[settings] \
        "tran 1n [bench::seconds [expr {$probe_sleep + $sleep_time}]] 0 [bench::seconds $largest_step]" \
        "echo > raw.txt" {*}$records ".endc" ".end"
    write_text [file join $folder run.sp] [join $lines \n]
    write_spiceinit $folder
    return $description
}

# the settled nets of each probe copy, from the probe's records
proc blocksleep::read_probe {raw} {
    variable patterns
    variable probe_length
    set probe [dict create]
    dict for {name value} $raw {
        if {[regexp {^probe\.state\.(\w+)\.(\w+)$} $name -> copy net]} {
            dict set probe $copy $net $value
        }
    }
    foreach pattern $patterns {
        for {set position 0} {$position < $probe_length} {incr position} {
            if {![dict exists $probe ${pattern}_$position q]} {
                error "the probe recorded no Q of ${pattern}_$position"
            }
        }
    }
    return $probe
}

# the ngspice settings of sleepleak, whose comments say why
proc blocksleep::settings {} {
    list "option method=gear abstol=1e-15 reltol=1e-4"
}

proc blocksleep::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc blocksleep::write_spiceinit {folder} {
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
}

# the lines of one point: the block's sources, meters and instances, in mode "transient" (the
# reference: the pattern shifted in through SIN, then sleep) or "held" (DC sources, every flop held
# at its state until released at the start of a transient of relax_time, a sleeping retention
# flop at its probe copy's nets); returns a dict of lines, description (the lines of deck.txt),
# records (the ngspice lines that write raw.txt), saves (the vectors that the records read),
# starts (node sets or holds) and transistors
proc blocksleep::point {block pattern design views mode {probe ""}} {
    variable blocks
    variable supplies
    variable flops
    variable settle_rails
    variable settle_window
    variable sleep_time
    variable relax_time
    variable release
    variable cell
    set tag ${block}_$pattern
    set written [block_lines $tag $design $views]
    set asleep [dict get $blocks $block asleep]
    switch -- $mode {
        transient {
            set drives [waves $pattern $asleep]
            set stop [expr {[sleep_start] + $sleep_time}]
        }
        held {
            set drives [levels $pattern $asleep]
            set stop $relax_time
        }
        default {
            error "no mode $mode"
        }
    }

    set lines [list "* $tag: [dict get $blocks $block module] from [dict get $blocks $block verilog], pattern $pattern"]
    set left [dict get $written left]
    if {[llength $left]} {
        set names [lmap {name kind} $left {string cat "$name ($kind)"}]
        lappend lines "* left out, as their extracted netlists hold no transistor: [join $names {, }]"
    }
    set description {}
    set saves {}
    set records {}
    set sources {}
    foreach supply $supplies {
        lappend sources [string tolower $supply] [bench::level [expr {$supply in {VPWR VPB}}]]
    }
    foreach input [dict get $design inputs] {
        set name [string tolower $input]
        if {![dict exists $drives $name]} {
            error "the bench does not drive the input $input of [dict get $blocks $block module]"
        }
        lappend sources $name [dict get $drives $name]
    }
    foreach {global value} $sources {
        lappend lines "v${tag}_$global ${tag}_$global 0 $value"
        lappend description "source $tag $global"
        lappend saves v(${tag}_$global) v${tag}_$global#branch
        lappend records {*}[record $tag.source.$global.v v(${tag}_$global)] \
            {*}[record $tag.source.$global.i i(v${tag}_$global)]
    }
    dict for {kind globals} [dict get $written meters] {
        foreach global $globals {
            set meter vm_${tag}_${kind}_$global
            lappend lines "$meter ${tag}_$global ${tag}_${kind}_$global 0"
            lappend description "meter $tag $kind $global"
            lappend saves $meter#branch
            lappend records {*}[record $tag.meter.$kind.$global.i i($meter)]
        }
    }
    lappend lines {*}[dict get $written lines]

    # the holds of a point pull each held node to its value through 1 S times v(TAG_hold), which
    # falls to 0 by 2 release times; their current goes to ground, outside the meters, and is zero
    # from then on. The release is slow against the least time step that ngspice takes at the
    # largest step of 10 ms (below 1 ps stopped the transient on its first point)
    set starts {}
    if {$mode eq "held"} {
        lappend starts "v${tag}_hold ${tag}_hold 0 pwl(0 1 [bench::seconds $release] 1 [bench::seconds [expr {2 * $release}]] 0)"
    }
    set before [bench::seconds [expr {$stop - $settle_window}]]
    dict for {name flop} [dict get $written flops] {
        set type [dict get $flop cell]
        set bit [expected $pattern $name]
        set view [dict get $views $type]
        set nets [dict get $flops $type]
        set instance x${tag}_$name
        set nodes [dict create q [dict get $flop q] high ${tag}_vpwr low ${tag}_vgnd]
        foreach node {s sb high low} {
            if {[dict exists $nets $node]} {
                set net [dict get $nets $node]
                if {$net ni [dict get $view nets]} {
                    error "[dict get $view path]: $type has no net $net, the flop's $node"
                }
                dict set nodes $node $instance.$net
            }
        }
        if {![dict exists $nodes s] || ![dict exists $nodes sb]} {
            error "the bench names no slave latch of $type"
        }
        set rails [lmap rail $settle_rails {expr {$rail in [dict get $view nets] ? $rail : [continue]}}]
        set values [dict create]
        if {$mode eq "transient"} {
            # each flop starts at the opposite of its bit, so that a flop that the shift does not
            # write fails held; the retention flop's rails start awake
            dict set values [dict get $nodes s] [bench::level [expr {!$bit}]]
            dict set values [dict get $nodes sb] [bench::level $bit]
            foreach rail $rails {
                dict set values $instance.$rail [bench::level [expr {$rail in {vvdd vvddx}}]]
            }
            lappend starts ".nodeset [join [lmap {node value} $values {string cat "v($node)=$value"}]]"
        } else {
            if {$type eq $cell && $asleep} {
                # a sleeping retention flop takes every net from the probe's copy in its state
                regexp {^stage_(\d+)$} $name -> stage
                set copy [probe_copy $pattern $stage]
                if {![dict exists $probe $copy]} {
                    error "the probe has no copy $copy for $name"
                }
                dict for {net value} [dict get $probe $copy] {
                    dict set values [expr {$net eq "q" ? [dict get $nodes q] : "$instance.$net"}] $value
                }
            } else {
                # an awake flop holds its bit at the logic levels
                dict set values [dict get $nodes q] [bench::level $bit]
                dict set values [dict get $nodes s] [bench::level $bit]
                dict set values [dict get $nodes sb] [bench::level [expr {!$bit}]]
            }
            set index 0
            dict for {node value} $values {
                lappend starts "bhold_${tag}_${name}_[incr index] $node 0 i = v(${tag}_hold) * (v($node) - $value)"
            }
        }
        lappend description "flop $tag $name $bit"
        dict for {node net} $nodes {
            lappend saves v($net)
            lappend records {*}[record $tag.flop.$name.$node v($net)]
        }
        set settle [dict create q [dict get $nodes q] s [dict get $nodes s] sb [dict get $nodes sb]]
        foreach rail $rails {
            dict set settle $rail $instance.$rail
        }
        lappend description "settle $tag $name [dict keys $settle]"
        dict for {node net} $settle {
            lappend saves v($net)
            lappend records "meas tran value find v($net) at=$before > /dev/null" \
                "let value = v($net)\[length(time) - 1\] - value" \
                "echo raw $tag.settle.$name.$node \$&value >> raw.txt"
        }
    }
    dict create lines $lines description $description records $records saves [lsort -unique $saves] \
        starts $starts transistors [dict get $written transistors]
}

# the Verilog of each block and the views of every cell that they use
proc blocksleep::designs {retention} {
    variable blocks
    variable root
    set designs [dict create]
    set views [dict create]
    foreach block [dict keys $blocks] {
        set path [file join $root [dict get $blocks $block verilog]]
        set design [read_verilog $path]
        if {[dict get $design module] ne [dict get $blocks $block module]} {
            error "$path holds the module [dict get $design module], not [dict get $blocks $block module]"
        }
        dict set designs $block $design
        set views [dict merge $views [views $design $retention]]
    }
    list $designs $views
}

# every block and pattern, or the pairs chosen
proc blocksleep::chosen {chosen} {
    variable blocks
    variable patterns
    if {[llength $chosen]} {
        return $chosen
    }
    foreach block [dict keys $blocks] {
        foreach pattern $patterns {
            lappend chosen $block $pattern
        }
    }
    return $chosen
}

# writes run.sp, deck.txt and .spiceinit in the folder: the points chosen, by default every block
# and pattern, in mode held (from the probe's records, relax_time long) or transient (the
# reference, sleep_time of sleep after the shift); description holds more lines of deck.txt.
# Returns the deck's transistor count
proc blocksleep::write_deck {folder title header retention mode {probe ""} {chosen ""} {description ""}} {
    variable cell
    variable sleep_time
    variable relax_time
    variable largest_step
    lassign [designs $retention] designs views

    set lines [list "* $title" ".include $header" \
        "* $cell from signoff's netlist of the run, which under a layout fault is the faulty one;" \
        "* every other cell from build/extracted. Cells without transistors (tap and fill) are not" \
        "* included, and their instances are left out"]
    dict for {type view} $views {
        if {[dict get $view transistors]} {
            lappend lines ".include [dict get $view path]"
        }
    }
    set description [concat [list "* what run.sp records: its global sources, each kind's meters, the flops and their bits, the settled nodes"] $description]
    set records {}
    set saves {}
    set transistors 0
    foreach {block pattern} [chosen $chosen] {
        set point [point $block $pattern [dict get $designs $block] $views $mode $probe]
        lappend lines {*}[dict get $point lines] {*}[dict get $point starts]
        lappend description {*}[dict get $point description]
        lappend records {*}[dict get $point records]
        lappend saves {*}[dict get $point saves]
        incr transistors [dict get $point transistors]
    }
    set stop [expr {$mode eq "transient" ? [sleep_start] + $sleep_time : $relax_time}]
    # ngspice takes a limited number of vectors on one save line
    set saves [lsort -unique $saves]
    lappend lines ".control" "set num_threads=1" {*}[settings]
    for {set index 0} {$index < [llength $saves]} {incr index 50} {
        lappend lines "save [join [lrange $saves $index [expr {$index + 49}]]]"
    }
    lappend lines \
        "tran 1n [bench::seconds $stop] 0 [bench::seconds $largest_step]" "echo > raw.txt" {*}$records ".endc" ".end"
    write_text [file join $folder run.sp] [join $lines \n]
    write_text [file join $folder deck.txt] [join $description \n]
    write_spiceinit $folder
    return $transistors
}

# the reduction

# appends a value to the list at a path of keys in a dict, failing on a value that is there already
proc blocksleep::add {name keys value} {
    upvar 1 $name dictionary
    set list [expr {[dict exists $dictionary {*}$keys] ? [dict get $dictionary {*}$keys] : {}}]
    if {$value in $list} {
        error "$value is listed twice under [join $keys { }]"
    }
    dict set dictionary {*}$keys [concat $list [list $value]]
}

# deck.txt of a run: "source POINT GLOBAL", "meter POINT KIND GLOBAL", "flop POINT INSTANCE BIT" and
# "settle POINT INSTANCE NODE...", as a dict of points, each with its sources, meters (kind ->
# globals), flops (instance -> bit) and settles (instance -> nodes)
proc blocksleep::read_description {path} {
    variable kinds
    if {![file readable $path]} {
        error "no deck file $path"
    }
    set points [dict create]
    set number 0
    foreach line [split [bench::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            source {
                if {[llength $words] != 3} {error "$where: cannot read '$line'"}
                lassign $words - point global
                add points [list $point sources] $global
            }
            meter {
                if {[llength $words] != 4 || ![dict exists $kinds [lindex $words 2]]} {
                    error "$where: cannot read '$line'"
                }
                lassign $words - point kind global
                add points [list $point meters $kind] $global
            }
            flop {
                if {[llength $words] != 4 || [lindex $words 3] ni {0 1}} {
                    error "$where: cannot read '$line'"
                }
                lassign $words - point instance bit
                dict set points $point flops $instance $bit
            }
            settle {
                if {[llength $words] < 4} {error "$where: cannot read '$line'"}
                dict set points [lindex $words 1] settles [lindex $words 2] [lrange $words 3 end]
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    foreach point [dict keys $points] {
        if {![dict exists $points $point meters]} continue
        set sources [expr {[dict exists $points $point sources] ? [dict get $points $point sources] : {}}]
        dict for {kind globals} [dict get $points $point meters] {
            foreach global $globals {
                if {$global ni $sources} {
                    error "$path: the meter of $kind on $global in $point has no source"
                }
            }
        }
    }
    return $points
}

# the points that the figures need, failing on one that the deck file lacks
proc blocksleep::check_points {points} {
    variable blocks
    variable patterns
    variable supplies
    foreach block [dict keys $blocks] {
        foreach pattern $patterns {
            foreach part {sources meters flops} {
                if {![dict exists $points ${block}_$pattern $part]} {
                    error "the deck file has no $part of the point ${block}_$pattern"
                }
            }
            foreach supply $supplies {
                if {[string tolower $supply] ni [dict get $points ${block}_$pattern sources]} {
                    error "the point ${block}_$pattern has no source on [string tolower $supply]"
                }
            }
        }
    }
}

# a record that the deck file does not describe would fall out of the sums unseen
proc blocksleep::check_records {raw points} {
    foreach name [dict keys $raw] {
        set parts [split $name .]
        set point [lindex $parts 0]
        if {![dict exists $points $point]} {
            error "raw record $name is of a point that the deck file does not describe"
        }
        switch -- [lindex $parts 1] {
            source {
                set known [expr {[dict exists $points $point sources] && [lindex $parts 2] in [dict get $points $point sources]}]
            }
            meter {
                lassign [lrange $parts 2 3] kind global
                set known [expr {[dict exists $points $point meters $kind] && $global in [dict get $points $point meters $kind]}]
            }
            flop {set known [dict exists $points $point flops [lindex $parts 2]]}
            settle {
                lassign [lrange $parts 2 3] instance node
                set known [expr {[dict exists $points $point settles $instance] && $node in [dict get $points $point settles $instance]}]
            }
            default {set known 0}
        }
        if {!$known} {
            error "raw record $name is not in the deck file"
        }
    }
}

# power from every source of a point: -V I, from ngspice's i(v), the current into the + terminal
proc blocksleep::total {raw point sources} {
    set total 0.0
    foreach source $sources {
        lassign [bench::values $raw [list $point.source.$source.v $point.source.$source.i]] volts amps
        set total [expr {$total - $volts * $amps}]
    }
    return $total
}

# power of each kind of a point: V I of its meters, whose current flows from the global net into
# the kind's
proc blocksleep::kind_powers {raw point meters} {
    set powers [dict create]
    dict for {kind globals} $meters {
        set power 0.0
        foreach global $globals {
            lassign [bench::values $raw [list $point.source.$global.v $point.meter.$kind.$global.i]] volts amps
            set power [expr {$power + $volts * $amps}]
        }
        dict set powers $kind $power
    }
    return $powers
}

proc blocksleep::mismatch_pct {powers total} {
    if {$total == 0} {
        error "the total power of a point is zero"
    }
    set sum [tcl::mathop::+ 0.0 {*}[dict values $powers]]
    return [expr {abs($sum - $total) / abs($total) * 100}]
}

# the kinds of the bank, all but the input register and the ties
proc blocksleep::bank {powers} {
    variable outside
    set sum 0.0
    dict for {kind power} $powers {
        if {$kind ni $outside} {
            set sum [expr {$sum + $power}]
        }
    }
    return $sum
}

# 1 when every flop holds its bit: Q beyond mid-supply and the slave latch beyond the middle of the
# rails that keep it (a retention flop's virtual rails), each on the side of the bit
proc blocksleep::held {raw point flops} {
    lassign [bench::values $raw [list $point.source.vpwr.v $point.source.vgnd.v]] vpwr vgnd
    set supply [expr {($vpwr + $vgnd) / 2}]
    dict for {instance bit} $flops {
        lassign [bench::values $raw [lmap node {q s sb high low} {string cat $point.flop.$instance.$node}]] q s sb high low
        set middle [expr {($high + $low) / 2}]
        foreach volts [list $q $s $sb] value [list $bit $bit [expr {!$bit}]] level [list $supply $middle $middle] {
            if {$value ? $volts <= $level : $volts >= $level} {
                return 0
            }
        }
    }
    return 1
}

# greatest change of a point's settled nodes over the settle window, in uV
proc blocksleep::drift_uv {raw point settles} {
    set names {}
    dict for {instance nodes} $settles {
        foreach node $nodes {
            lappend names $point.settle.$instance.$node
        }
    }
    bench::greatest [lmap value [bench::values $raw $names] {expr {abs($value) * 1e6}}]
}

# the worst pattern's ratio of our bank asleep to the kit's awake
proc blocksleep::kit_ratio {ratios} {
    bench::greatest $ratios
}

# figures as an ordered list of names and values, and the problems that fail the run
proc blocksleep::reduce_records {raw points} {
    variable blocks
    variable patterns
    variable kinds
    variable breakdown_pct
    variable settle_uv
    variable settle_window

    check_points $points
    check_records $raw $points
    set failures {}
    set mismatches {}
    set results [dict create]
    foreach pattern $patterns {
        foreach block [dict keys $blocks] {
            set point ${block}_$pattern
            set parts [dict get $points $point]
            set total [total $raw $point [dict get $parts sources]]
            set powers [kind_powers $raw $point [dict get $parts meters]]
            set mismatch [mismatch_pct $powers $total]
            lappend mismatches $mismatch
            if {$mismatch > $breakdown_pct} {
                lappend failures [format "the cell kinds of %s sum to %.6g pW, %.4g %% off its sources' %.6g pW, more than %g %%" \
                    $point [expr {[tcl::mathop::+ 0.0 {*}[dict values $powers]] * 1e12}] $mismatch \
                    [expr {$total * 1e12}] $breakdown_pct]
            }
            dict set results $point [dict create total $total powers $powers bank [bank $powers] \
                held [held $raw $point [dict get $parts flops]]]
        }
    }

    # the settled nodes: the probe's, or each point's in the reference transient
    set drifts {}
    dict for {point parts} $points {
        if {![dict exists $parts settles]} continue
        set drift [drift_uv $raw $point [dict get $parts settles]]
        lappend drifts $drift
        if {$drift > $settle_uv} {
            lappend failures [format "%s has not settled: a flop's node moved %.4g uV over the last %g ms, more than %g uV" \
                $point $drift [expr {$settle_window * 1e3}] $settle_uv]
        }
    }
    if {![llength $drifts]} {
        error "the deck file has no settled node"
    }

    # a pattern that either block lost is left out of kit_ratio, and fails held
    set ratios {}
    set flags {}
    set lines {}
    foreach pattern $patterns {
        set ours [dict get $results ours_$pattern]
        set kit [dict get $results kit_$pattern]
        set flag [expr {[dict get $ours held] && [dict get $kit held]}]
        lappend flags $flag
        if {[dict get $kit bank] <= 0} {
            error "the kit's bank takes no power in the pattern $pattern"
        }
        set ratio [expr {[dict get $ours bank] / [dict get $kit bank]}]
        lappend lines ${pattern}_held $flag ${pattern}_ratio $ratio
        if {$flag} {
            lappend ratios $ratio
        }
        foreach block [dict keys $blocks] {
            set result [dict get $results ${block}_$pattern]
            lappend lines ${block}_${pattern}_bank_pw [expr {[dict get $result bank] * 1e12}] \
                ${block}_${pattern}_total_pw [expr {[dict get $result total] * 1e12}]
            foreach kind [dict keys $kinds] {
                if {[dict exists $result powers $kind]} {
                    lappend lines ${block}_${pattern}_${kind}_pw [expr {[dict get $result powers $kind] * 1e12}]
                }
            }
        }
    }
    set figures [list held [bench::least $flags]]
    if {[llength $ratios]} {
        lappend figures kit_ratio [kit_ratio $ratios]
    }
    lappend figures breakdown_pct [bench::greatest $mismatches] settle_uv [bench::greatest $drifts] {*}$lines
    return [list $figures $failures]
}

proc blocksleep::reduce {folder} {
    set raw [bench::read_raw [file join $folder raw.txt]]
    reduce_records $raw [read_description [file join $folder deck.txt]]
}

proc blocksleep::report {figures failures} {
    foreach {name value} $figures {
        bench::emit $name $value
    }
    foreach line $failures {
        puts stderr "blocksleep: $line"
    }
    if {[llength $failures]} {
        exit 1
    }
}

# the run

# an operating point that ngspice reached only by gmin or source stepping, or by its transient
# fallback, may sit on another state than the one held, so it fails the run
proc blocksleep::direct {log} {
    set text [bench::read_text $log]
    if {[regexp -line -nocase {^.*(gmin stepping|source stepping|transient op).*$} $text line]} {
        error "the operating point did not converge from the node sets: '[string trim $line]', see $log"
    }
}

# the probe in a folder of its own, then the held transient of every block and pattern; the
# probe's settle records join the run's raw.txt
proc blocksleep::simulate {folder title header netlist} {
    foreach name {raw.txt deck.txt} {
        file delete [file join $folder $name]
    }
    set probe_folder [file join $folder probe]
    file delete -force $probe_folder
    file mkdir $probe_folder
    set settles [write_probe $probe_folder "$title, probe" $header $netlist]
    bench::ngspice $probe_folder run.sp run.log
    set probe_raw [bench::read_raw [file join $probe_folder raw.txt]]
    write_deck $folder $title $header $netlist held [read_probe $probe_raw] "" $settles
    bench::ngspice $folder run.sp run.log
    direct [file join $folder run.log]
    set channel [open [file join $folder raw.txt] a]
    dict for {name value} $probe_raw {
        if {[string match probe.settle.* $name]} {
            puts $channel "raw $name $value"
        }
    }
    close $channel
    reduce $folder
}

proc blocksleep::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    simulate $::env(SIGNOFF_DIR) "blocksleep at $::env(SIGNOFF_CORNER)" $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
}

proc blocksleep::main {argv} {
    bench::command blocksleep $argv
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    blocksleep::main $::argv
}
