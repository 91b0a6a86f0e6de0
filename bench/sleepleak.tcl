source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval sleepleak {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell mistack_dff_ds_1
    variable reference mistack_dff_1
    variable kit sky130_fd_sc_hd__dfxtp_1
    variable states {q0d0 q0d1 q1d0 q1d1}
    variable exponents {15 16}
    variable variants {ds flop ref kit}
    variable asleep_pins {vpwr vgnd vpb vnb clk d sleep sleepb}
    variable awake_pins {vpwr vgnd vpb vnb clk d}

    # slave latch of the kit's flop, as signoff extract names its nets
    variable kit_nodes {s a_891_413 sb a_1059_315}

    # a device belongs to the group that owns a net on its channel or on its gate; the nets are
    # the schematic's, which the extraction keeps. A keeper is gated by a true rail, or sits in a
    # stack of two on kn or kp
    variable groups {
        master {channel {m mb x3 y3 x4 y4 x5 y5}}
        clock {channel {ckb ckp x1 y1 x2 y2}}
        slave {channel {s sb x6 y6 x7 y7 x8 y8}}
        output {channel {q x9 y9}}
        keeper {channel {kn kp} gate {vpwr vgnd}}
        sleep {gate {sleep sleepb}}
    }

    # rails of the new circuit's master, which collapse in sleep
    variable master_rails {vvddx vgndx}

    # limits of the run: the groups against the sources, and how far a rail or latch node may move
    # over the last settle window of sleep. Nodes between two off transistors are left out, because
    # at gmin 1e-16 they still drift by millivolts at the end with no effect on the power
    variable breakdown_pct 1.0
    variable settle_uv 10.0
    variable settle_window 10e-3

    # stimulus, in seconds. At tt and gmin 1e-16 the virtual rails still drift after 6 s, so sleep
    # lasts 20 s. A largest step of 100 ms flipped a chained flop's latch there, which 10 ms does not
    variable edge 100e-12
    variable pulse 5e-9
    variable write 12e-9
    variable driver_writes {2e-9 22e-9}
    variable release 15e-9
    variable sleep_start 30e-9
    variable sleep_time 20.0
    variable largest_step 10e-3
}

proc sleepleak::point {variant state exponent} {
    return $variant\_$state.g$exponent
}

proc sleepleak::sources {variant} {
    variable asleep_pins
    variable awake_pins
    if {$variant in {ref kit}} {
        return $awake_pins
    }
    return $asleep_pins
}

# power into the cell from ngspice's i(v), the current into the + terminal at the pin
proc sleepleak::power {raw point sources} {
    set total 0.0
    foreach source $sources {
        lassign [bench::values $raw [list $point.$source.v $point.$source.i]] volts amps
        set total [expr {$total - $volts * $amps}]
    }
    return $total
}

proc sleepleak::balance_pct {currents} {
    set largest [bench::greatest [lmap current $currents {expr {abs($current)}}]]
    if {$largest == 0} {
        error "every source current is zero"
    }
    set sum [tcl::mathop::+ 0.0 {*}$currents]
    return [expr {abs($sum) / $largest * 100}]
}

proc sleepleak::currents {raw point sources} {
    return [bench::values $raw [lmap source $sources {string cat $point.$source.i}]]
}

# Q and the slave latch beyond the middle of the retained rails, on the side of the stored value;
# asleep the master of the new circuit floats, so m and mb are no storage nodes
proc sleepleak::held {raw point state} {
    regexp {^q([01])d([01])$} $state -> stored input
    set expected [dict create q $stored s $stored sb [expr {!$stored}]]
    lassign [bench::values $raw [list $point.high $point.low]] high low
    set middle [expr {($high + $low) / 2}]
    dict for {node bit} $expected {
        set volts [lindex [bench::values $raw [list $point.$node]] 0]
        if {$bit ? $volts <= $middle : $volts >= $middle} {
            return 0
        }
    }
    return 1
}

proc sleepleak::all_held {flags} {
    return [bench::least $flags]
}

proc sleepleak::ratio_worst {ratios} {
    return [bench::greatest $ratios]
}

proc sleepleak::balance_worst {imbalances} {
    return [bench::greatest $imbalances]
}

proc sleepleak::change_pct {before after} {
    return [expr {abs($after - $before) / $before * 100}]
}

# nodes whose settling a point records: the latch and Q, and the virtual rails of dff_ds_1
proc sleepleak::settle_nodes {variant devices} {
    variable master_rails
    if {$variant in {ref kit}} {
        return {q s sb}
    }
    set nodes {q s sb high low}
    set nets [concat {*}[dict values $devices]]
    foreach rail $master_rails {
        if {$rail in $nets} {
            lappend nodes $rail
        }
    }
    return $nodes
}

# greatest change of a point's nodes over the settle window, in uV
proc sleepleak::drift_uv {raw point nodes} {
    set names [lmap node $nodes {string cat $point.settle.$node}]
    bench::greatest [lmap value [bench::values $raw $names] {expr {abs($value) * 1e6}}]
}

# devices and groups

# the group of a device from its nets {drain gate source body}
proc sleepleak::group {device nets} {
    variable groups
    lassign $nets drain gate source
    set claims {}
    dict for {name rule} $groups {
        dict for {terminal list} $rule {
            set touched [expr {$terminal eq "gate" ? [list $gate] : [list $drain $source]}]
            foreach net $touched {
                if {$net in $list} {
                    lappend claims $name
                    break
                }
            }
        }
    }
    set claims [lsort -unique $claims]
    if {![llength $claims]} {
        error "device $device on nets $nets is claimed by no group"
    }
    if {[llength $claims] > 1} {
        error "device $device on nets $nets is claimed by the groups [join $claims {, }]"
    }
    return [lindex $claims 0]
}

# the devices file of a run: "device NAME DRAIN GATE SOURCE BODY" for every transistor of dff_ds_1
proc sleepleak::read_devices {path} {
    if {![file readable $path]} {
        error "no devices file $path"
    }
    set devices [dict create]
    set number 0
    foreach line [split [bench::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "device" || [llength $words] != 6} {
            error "$path line $number: cannot read '$line'"
        }
        set name [lindex $words 1]
        if {[dict exists $devices $name]} {
            error "$path line $number: device $name is listed twice"
        }
        dict set devices $name [lrange $words 2 end]
    }
    if {![dict size $devices]} {
        error "$path lists no device"
    }
    return $devices
}

# power of each group of one point, in W
proc sleepleak::breakdown {raw devices point} {
    variable groups
    set powers [dict create]
    foreach name [dict keys $groups] {
        dict set powers $name 0.0
    }
    dict for {device nets} $devices {
        set power [lindex [bench::values $raw [list $point.device.$device]] 0]
        set name [group $device $nets]
        dict set powers $name [expr {[dict get $powers $name] + $power}]
    }
    return $powers
}

# a device record that the devices file does not list would fall out of the sum unseen
proc sleepleak::check_devices {raw devices} {
    foreach name [dict keys $raw *.device.*] {
        set device [lindex [split $name .] end]
        if {![dict exists $devices $device]} {
            error "raw record $name is of a device that the devices file does not list"
        }
    }
}

proc sleepleak::mismatch_pct {powers total} {
    if {$total == 0} {
        error "the total power of a point is zero"
    }
    set sum [tcl::mathop::+ 0.0 {*}[dict values $powers]]
    return [expr {abs($sum - $total) / abs($total) * 100}]
}

# figures

# figures as an ordered list of names and values, and the problems that fail the run
proc sleepleak::reduce_records {raw devices} {
    variable states
    variable exponents
    variable variants
    variable breakdown_pct
    variable settle_uv
    variable settle_window

    check_devices $raw $devices
    set flags {}
    set held [dict create]
    set power [dict create]
    set imbalances {}
    set settles {}
    foreach exponent $exponents {
        foreach variant $variants {
            set sources [sources $variant]
            foreach state $states {
                set point [point $variant $state $exponent]
                set flag [held $raw $point $state]
                dict set held $point $flag
                lappend flags $flag
                dict set power $point [power $raw $point $sources]
                dict set settles $point [drift_uv $raw $point [settle_nodes $variant $devices]]
                if {$flag} {
                    lappend imbalances [balance_pct [currents $raw $point $sources]]
                }
            }
        }
    }

    # a point that lost its state is left out of every figure but held
    set worst {}
    set kit_worst {}
    set both15 {}
    set both16 {}
    foreach state $states {
        foreach variant {ds flop} {
            set ratios {}
            foreach exponent $exponents {
                set sleeping [point $variant $state $exponent]
                set awake [point ref $state $exponent]
                if {[dict get $held $sleeping] && [dict get $held $awake]} {
                    dict set ratios $exponent \
                        [expr {[dict get $power $sleeping] / [dict get $power $awake]}]
                }
            }
            if {[dict exists $ratios 15]} {
                lappend worst [dict get $ratios 15]
            }
            if {[dict size $ratios] == 2} {
                lappend both15 [dict get $ratios 15]
                lappend both16 [dict get $ratios 16]
            }
            set sleeping [point $variant $state 15]
            set awake [point kit $state 15]
            if {[dict get $held $sleeping] && [dict get $held $awake]} {
                lappend kit_worst [expr {[dict get $power $sleeping] / [dict get $power $awake]}]
            }
        }
    }

    set figures [list held [all_held $flags]]
    if {[llength $worst]} {
        lappend figures ratio_worst [ratio_worst $worst]
    }
    if {[llength $kit_worst]} {
        lappend figures kit_ratio_worst [ratio_worst $kit_worst]
    }
    if {[llength $imbalances]} {
        lappend figures balance_pct [balance_worst $imbalances]
    }

    # gmin_pct compares the worst ratios over the pairs held at both gmin values
    if {[llength $both15]} {
        lappend figures gmin_pct [change_pct [ratio_worst $both15] [ratio_worst $both16]]
    }

    foreach state $states {
        foreach {variant name} [list ds ds_$state\_pw flop ds_$state\_flop_pw ref ref_$state\_pw kit kit_$state\_pw] {
            set point [point $variant $state 15]
            if {[dict get $held $point]} {
                lappend figures $name [expr {[dict get $power $point] * 1e12}]
            }
        }
    }

    # the groups of dff_ds_1 asleep with D ideal
    set failures {}
    set mismatches {}
    foreach state $states {
        set point [point ds $state 15]
        set powers [breakdown $raw $devices $point]
        set mismatch [mismatch_pct $powers [dict get $power $point]]
        lappend mismatches $mismatch
        if {$mismatch > $breakdown_pct} {
            lappend failures [format "the device groups of %s sum to %.4g pW, %.4g %% off its sources' %.4g pW, more than %g %%" \
                $point [expr {[tcl::mathop::+ 0.0 {*}[dict values $powers]] * 1e12}] $mismatch \
                [expr {[dict get $power $point] * 1e12}] $breakdown_pct]
        }
        if {[dict get $held $point]} {
            dict for {name value} $powers {
                lappend figures ds_$state\_$name\_pw [expr {$value * 1e12}]
            }
        }
    }
    lappend figures breakdown_pct [bench::greatest $mismatches]

    lappend figures settle_uv [bench::greatest [dict values $settles]]
    dict for {point change} $settles {
        if {$change > $settle_uv} {
            lappend failures [format "%s has not settled: a node moved %.4g uV over the last %g ms of sleep, more than %g uV" \
                $point $change [expr {$settle_window * 1e3}] $settle_uv]
        }
    }
    return [list $figures $failures]
}

# the figures of the records and the devices, failing where the run would fail
proc sleepleak::figures {raw devices} {
    lassign [reduce_records $raw $devices] figures failures
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $figures
}

proc sleepleak::reduce {folder} {
    set raw [bench::read_raw [file join $folder raw.txt]]
    reduce_records $raw [read_devices [file join $folder devices.txt]]
}

proc sleepleak::report {figures failures} {
    foreach {name value} $figures {
        bench::emit $name $value
    }
    foreach line $failures {
        puts stderr "sleepleak: $line"
    }
    if {[llength $failures]} {
        exit 1
    }
}

# the deck

# ports and body lines of a subcircuit in a netlist, continuation lines joined
proc sleepleak::subcircuit {path cell} {
    set lines {}
    foreach line [split [bench::read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set start [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "$path has no subcircuit $cell"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return [list [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] $body]
        }
        lappend body $line
    }
    error "$path: the subcircuit $cell has no .ends"
}

# a copy of the cell whose every transistor terminal passes through a 0 V source of its own;
# returns the copy's lines and each device's nets {drain gate source body}, in lower case
proc sleepleak::probed {path cell name} {
    lassign [subcircuit $path $cell] ports body
    set nets [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {![string match *=* $word]} {
                    dict set nets $word 1
                }
            }
        }
    }
    set lines [list ".subckt $name [join $ports]"]
    set devices [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {![llength $words] || [string match {\**} $first]} continue
        if {[string match c* $first]} {
            lappend lines $line
            continue
        }
        if {![string match x* $first]} {
            error "$path: $cell has a device that the bench cannot probe: '[string trim $line]'"
        }
        set model [lsearch -not -all -inline [lrange $words 1 end] *=*]
        set terminals [lrange $model 0 end-1]
        set model [lindex $model end]
        if {[llength $terminals] != 4 || ![string match sky130_fd_pr__*fet_* $model]} {
            error "$path: $first of $cell is not a four-terminal transistor: '[string trim $line]'"
        }
        set probes {}
        foreach terminal {d g s b} net $terminals {
            set probe ${first}_$terminal
            if {[dict exists $nets $probe]} {
                error "$path: the probe node $probe of $cell is already a net of the cell"
            }
            lappend probes $probe
            lappend lines "v$probe $net $probe 0"
        }
        lappend lines [join [list $first {*}$probes {*}[lrange $words [expr {[llength $terminals] + 1}] end]]]
        dict set devices $first $terminals
    }
    lappend lines ".ends $name"
    return [list $lines $devices]
}

proc sleepleak::pulses {rises} {
    variable pulse
    variable edge
    set toggles {}
    foreach rise $rises {
        lappend toggles $rise [expr {$rise + $pulse}]
    }
    bench::wave 0 $toggles $edge
}

# an instance with a source on every input and supply pin; levels maps a pin to its value, or
# to "from NET" for a 0 V source from a net
proc sleepleak::instance {name cell ports levels} {
    set nets {}
    set lines {}
    foreach port $ports {
        set pin [string tolower $port]
        lappend nets ${name}_$pin
        if {![dict exists $levels $pin]} {
            if {$pin ne "q"} {
                error "$cell has a port $port that the bench does not drive"
            }
            continue
        }
        set value [dict get $levels $pin]
        if {[regexp {^from (\S+)$} $value -> net]} {
            lappend lines "v${name}_$pin ${name}_$pin $net 0"
        } else {
            lappend lines "v${name}_$pin ${name}_$pin 0 $value"
        }
    }
    foreach pin [dict keys $levels] {
        if {$pin ni [string tolower $ports]} {
            error "$cell has no port [string toupper $pin]"
        }
    }
    return [concat [list "x$name [join $nets] $cell"] $lines]
}

# levels of a flop's pins: written with stored, then D at input, and asleep if asked
proc sleepleak::stimulus {stored input sleeping {clk ""}} {
    variable write
    variable release
    variable sleep_start
    variable edge
    if {$clk eq ""} {
        set clk [pulses [list $write]]
    }
    set levels [dict create vpwr "{vdd}" vgnd 0 vpb "{vdd}" vnb 0 clk $clk]
    dict set levels d [expr {$stored == $input ? [bench::level $stored] : [bench::wave $stored [list $release] $edge]}]
    if {$sleeping} {
        dict set levels sleep [bench::wave 0 [list $sleep_start] $edge]
        dict set levels sleepb [bench::wave 1 [list $sleep_start] $edge]
    }
    return $levels
}

# ngspice lines that write the records of one point at the last time point, and how far its nodes
# moved over the settle window; echo prints six digits, so the change is taken in ngspice. The
# devices are those whose power the point records, and cell those of dff_ds_1
proc sleepleak::records {variant state exponent devices cell} {
    variable kit_nodes
    variable master_rails
    variable sleep_start
    variable sleep_time
    variable settle_window
    set name ${variant}_$state
    set point [point $variant $state $exponent]
    switch -- $variant {
        ds - flop {
            set probes [list s x$name.s sb x$name.sb high x$name.vvdd low x$name.vgndv]
            foreach rail $master_rails {
                lappend probes $rail x$name.$rail
            }
        }
        ref {
            set probes [list s x$name.s sb x$name.sb high ${name}_vpwr low ${name}_vgnd]
        }
        kit {
            set probes [list s x$name.[dict get $kit_nodes s] sb x$name.[dict get $kit_nodes sb] \
                high ${name}_vpwr low ${name}_vgnd]
        }
    }
    set probes [concat [list q ${name}_q] $probes]
    set lines {}
    foreach node {q s sb high low} {
        lappend lines "let value = v([dict get $probes $node])\[length(time) - 1\]" \
            "echo raw $point.$node \$&value >> raw.txt"
    }

    set before [bench::seconds [expr {$sleep_start + $sleep_time - $settle_window}]]
    foreach node [settle_nodes $variant $cell] {
        set probe [dict get $probes $node]
        lappend lines "meas tran value find v($probe) at=$before > /dev/null" \
            "let value = v($probe)\[length(time) - 1\] - value" \
            "echo raw $point.settle.$node \$&value >> raw.txt"
    }

    foreach pin [sources $variant] {
        lappend lines "let value = v(${name}_$pin)\[length(time) - 1\]" \
            "echo raw $point.$pin.v \$&value >> raw.txt" \
            "let value = i(v${name}_$pin)\[length(time) - 1\]" \
            "echo raw $point.$pin.i \$&value >> raw.txt"
    }

    dict for {device nets} $devices {
        set terms {}
        foreach terminal {d g s b} {
            lappend terms "v(x$name.${device}_$terminal) * i(v.x$name.v${device}_$terminal)"
        }
        lappend lines "let power = [join $terms { + }]" \
            "let value = power\[length(power) - 1\]" \
            "echo raw $point.device.$device \$&value >> raw.txt"
    }
    return $lines
}

# writes run.sp, devices.txt and .spiceinit in the folder, with a transient for each gmin
# exponent, by default every one the figures need
proc sleepleak::write_deck {folder title header netlist {chosen ""}} {
    variable exponents
    variable root
    variable cell
    variable reference
    variable kit
    variable states
    variable driver_writes
    variable sleep_start
    variable sleep_time
    variable largest_step

    set others {}
    foreach other [list $reference $kit] {
        set path [file join $root build extracted $other.spice]
        if {![file readable $path]} {
            error "no netlist $path of $other, which signoff extract signoff/mistack.toml $other writes"
        }
        dict set others $other $path
    }

    set ports [lindex [subcircuit $netlist $cell] 0]
    lassign [probed $netlist $cell ${cell}_probed] copy devices
    dict for {device nets} $devices {
        group $device $nets
    }
    set reference_ports [lindex [subcircuit [dict get $others $reference] $reference] 0]
    set kit_ports [lindex [subcircuit [dict get $others $kit] $kit] 0]

    # dff_1 and the kit's flop are the extracted netlists under every view of dff_ds_1
    set lines [list "* $title" ".include $header" ".include $netlist"]
    dict for {other path} $others {
        lappend lines ".include $path"
    }
    lappend lines {*}$copy

    foreach state $states {
        regexp {^q([01])d([01])$} $state -> stored input
        lappend lines {*}[instance ds_$state ${cell}_probed $ports [stimulus $stored $input 1]]

        # the chained flop takes D from a second sleeping flop, which stores the chained
        # flop's value first and its input after the chained flop's write
        set driving [stimulus $stored $input 1 [pulses $driver_writes]]
        lappend lines {*}[instance flop_$state $cell $ports \
            [dict replace [stimulus $stored $stored 1] d "from driver_${state}_q"]]
        lappend lines {*}[instance driver_$state $cell $ports $driving]

        lappend lines {*}[instance ref_$state $reference $reference_ports [stimulus $stored $input 0]]
        lappend lines {*}[instance kit_$state $kit $kit_ports [stimulus $stored $input 0]]
    }

    lappend lines ".control" "set num_threads=1" \
        "* pA currents need an abstol far below the default 1 pA; at 1e-17 the transient stops on" \
        "* a time step too small while the state is written. At the default reltol of 1e-3 the" \
        "* sleeping nodes of the redrawn flop still step by some 10 uV from one 10 ms step to the" \
        "* next after 20 s and after 40 s alike, at the settle bound; at 1e-4 they step by under" \
        "* 3 uV and the supply currents agree with 1e-3 within 0.1% (tt, 2026-12-21)" \
        "option method=gear abstol=1e-15 reltol=1e-4" "echo > raw.txt"
    set stop [bench::seconds [expr {$sleep_start + $sleep_time}]]
    foreach exponent [expr {[llength $chosen] ? $chosen : $exponents}] {
        lappend lines "option gmin=1e-$exponent" "tran 1n $stop 0 [bench::seconds $largest_step]"
        foreach variant {ds flop ref kit} {
            foreach state $states {
                set probed [expr {$variant eq "ds" && $exponent == 15 ? $devices : {}}]
                lappend lines {*}[records $variant $state $exponent $probed $devices]
            }
        }
    }
    lappend lines ".endc" ".end"

    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set channel [open [file join $folder devices.txt] w]
    puts $channel "* devices of $cell in $netlist: name, drain, gate, source and body nets"
    dict for {device nets} $devices {
        puts $channel "device $device [join $nets]"
    }
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# the deck at a corner in a folder, then its figures and failures
proc sleepleak::simulate {folder title header netlist} {
    foreach name {raw.txt devices.txt} {
        file delete [file join $folder $name]
    }
    write_deck $folder $title $header $netlist
    bench::ngspice $folder run.sp run.log
    reduce $folder
}

proc sleepleak::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    simulate $::env(SIGNOFF_DIR) "sleepleak at $::env(SIGNOFF_CORNER)" $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
}

proc sleepleak::main {argv} {
    bench::command sleepleak $argv
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sleepleak::main $::argv
}
