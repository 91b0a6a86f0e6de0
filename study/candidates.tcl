# writes the schematic netlist of every candidate of the sleep study, and the variants of an
# extracted netlist, each as <folder>/<candidate>/mistack_dff_ds_1.cdl
#
#   tclsh study/candidates.tcl FOLDER ?EXTRACTED?

namespace eval study {
    # stages of the core: name, output, inputs from the supply to the output, p or n, width
    variable stages {
        clock    {{MP1 ckb CLK p 0.9} {MN1 ckb CLK n 0.45} {MP2 ckp ckb p 0.9} {MN2 ckp ckb n 0.45}}
        master   {{MP3 mb {ckp D} p 0.9} {MN3 mb {D ckb} n 0.45} {MP4 m mb p 0.9} {MN4 m mb n 0.45}}
        feedback {{MP5 mb {ckb m} p 0.9} {MN5 mb {m ckp} n 0.45}}
        input    {{MP6 sb {ckb m} p 0.9} {MN6 sb {m ckp} n 0.45}}
        slave    {{MP7 s sb p 0.9} {MN7 s sb n 0.45} {MP8 sb {ckp s} p 0.9} {MN8 sb {s ckb} n 0.45}}
        output   {{MP9 Q sb p 0.9} {MN9 Q sb n 0.45}}
    }

    # every stage on the retained rails, thesis sizes, a keeper stack two deep on either side
    variable defaults {
        clock retained master retained feedback retained input retained slave retained output retained
        forced {} hvt {} narrow {} header {0.45 0.45} footer {0.50 0.50} keeper_length {0.42 0.45} depth 2
    }

    # candidates on the schematic; domain collapsing is a pair of sleep switches with no keeper
    variable candidates {
        release1      {}
        keeper_long   {keeper_length {1.0 1.0}}
        keeper_deep   {depth 3}
        keeper_single {depth 1}
        slave_domain  {clock collapsing master collapsing feedback collapsing input collapsing output collapsing}
        forced_latch  {forced {MP7 MN7} hvt {MP8}}
        split_master  {master collapsing forced {MP2 MN2 MP7 MN7 MP9} hvt {MP5 MP6 MP8}
                       header {3.0 0.15} footer {2.9 0.5}}
        retained_master {forced {MP2 MN2 MP4 MN4 MP7 MN7 MP9} hvt {MP3 MP5 MP6 MP8} narrow {MP3 MP4 MP5 MP7 MP8}
                       header {3.0 0.15} footer {2.9 0.5} depth 1}
    }
}

proc study::device {name drain gate source type width model} {
    set body [expr {$type eq "p" ? "VPB" : "VNB"}]
    return "X$name $drain $gate $source $body sky130_fd_pr__$model L=0.15 W=$width nf=1 m=1"
}

proc study::netlist {description} {
    variable stages
    variable defaults
    set options [dict merge $defaults $description]
    set rails [dict create retained {VVDD VGNDV} collapsing {VVDDX VGNDX}]
    set lines [list ".subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB"]

    dict for {stage members} $stages {
        lassign [dict get $rails [dict get $options $stage]] high low
        foreach member $members {
            lassign $member name output gates type width
            if {$name in [dict get $options narrow]} {
                set width 0.45
            }
            set forced [expr {$name in [dict get $options forced]}]
            set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
            if {$type eq "p" && ($forced || $name in [dict get $options hvt])} {
                set model pfet_01v8_hvt
            }
            if {$forced} {
                set gates [list $gates $gates]
            }
            set node [expr {$type eq "p" ? $high : $low}]
            set count [llength $gates]
            for {set i 0} {$i < $count} {incr i} {
                set next [expr {$i == $count - 1 ? $output : "[expr {$type eq "p" ? "x" : "y"}][string index $name 2]"}]
                lappend lines [device ${name}_$i $next [lindex $gates $i] $node $type $width $model]
                set node $next
            }
        }
    }

    # the dual stack of the retained rails
    lassign [dict get $options header] width length
    lappend lines "XP5 VVDD SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=$length W=$width nf=1 m=1"
    lassign [dict get $options footer] width length
    lappend lines "XN5 VGNDV SLEEPB VGND VNB sky130_fd_pr__nfet_01v8 L=$length W=$width nf=1 m=1"
    lassign [dict get $options keeper_length] nlength plength
    set depth [dict get $options depth]
    foreach {side rail virtual model type length} [list n VPWR VVDD nfet_01v8 n $nlength p VGND VGNDV pfet_01v8_hvt p $plength] {
        set node $rail
        set width [expr {$type eq "n" ? 0.42 : 0.45}]
        for {set i 0} {$i < $depth} {incr i} {
            set next [expr {$i == $depth - 1 ? $virtual : "k${side}$i"}]
            set body [expr {$type eq "p" ? "VPB" : "VNB"}]
            lappend lines "XK${side}$i $next $rail $node $body sky130_fd_pr__$model L=$length W=$width nf=1 m=1"
            set node $next
        }
    }
    if {"collapsing" in [dict values [dict filter $options key clock master feedback input slave output]]} {
        lappend lines "XP5X VVDDX SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1"
        lappend lines "XN5X VGNDX SLEEPB VGND VNB sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 m=1"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# variants of the drawn cell's extraction: a device found by its gate, model and one channel net is
# dropped, or turned on for good by a new gate net
proc study::variant {text rules} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $words 0]] && [llength $words] > 5} {
            set terminals [lrange $words 1 4]
            set skip 0
            foreach rule $rules {
                lassign $rule gate model net action
                if {[lindex $terminals 1] ne $gate || ![string match *$model* [lindex $words 5]]
                        || $net ni [list [lindex $terminals 0] [lindex $terminals 2]]} continue
                if {$action eq "drop"} {
                    set skip 1
                } else {
                    set words [lreplace $words 2 2 $action]
                    set line [join $words " "]
                }
            }
            if {$skip} continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc study::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc study::main {argv} {
    variable candidates
    lassign $argv folder extracted
    if {$folder eq ""} {
        error "usage: tclsh study/candidates.tcl FOLDER ?EXTRACTED?"
    }
    dict for {name description} $candidates {
        write [file join $folder $name mistack_dff_ds_1.cdl] \
            "* candidate $name of the sleep study, written by study/candidates.tcl\n[netlist $description]"
    }
    if {$extracted eq ""} {
        return
    }
    set channel [open $extracted r]
    set text [read $channel]
    close $channel

    # the drawn cell with its header turned on for good and its keeper dropped, and the same for
    # its footer
    set variants [dict create \
        drawn_no_header {{SLEEP pfet vvdd VGND} {VPWR nfet vvdd drop}} \
        drawn_no_footer {{SLEEPB nfet vgndv VPWR} {VGND pfet vgndv drop}}]
    dict for {name rules} $variants {
        write [file join $folder $name mistack_dff_ds_1.cdl] \
            "* variant $name of the sleep study, written by study/candidates.tcl from $extracted\n[variant $text $rules]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "candidates.tcl"} {
    study::main $argv
}
