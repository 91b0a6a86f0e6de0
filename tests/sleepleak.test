package require tcltest 2
namespace import tcltest::*

set sleepleak_root [file normalize [file join [file dirname [info script]] ..]]
set sleepleak_cases [file join $sleepleak_root tests cases sleepleak]
set sleepleak_script [file join $sleepleak_root bench sleepleak.tcl]
set sleepleak_count 0

source $sleepleak_script
source [file join $sleepleak_root char lib.tcl]

proc sleepleak_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sleepleak_write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sleepleak_scratch {} {
    global sleepleak_count
    set folder [file join [temporaryDirectory] sleepleak [incr sleepleak_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# records and devices of a case: extracted (the drawn cell) or schematic (the redesign)
proc sleepleak_raw {name} {
    global sleepleak_cases
    bench::read_raw [file join $sleepleak_cases ${name}_tt.txt]
}

proc sleepleak_devices {name} {
    global sleepleak_cases
    sleepleak::read_devices [file join $sleepleak_cases ${name}_devices.txt]
}

proc sleepleak_set {rawName name value} {
    upvar $rawName raw
    if {![dict exists $raw $name]} {
        error "no record $name in the case"
    }
    dict set raw $name $value
}

proc sleepleak_unset {rawName name} {
    upvar $rawName raw
    if {![dict exists $raw $name]} {
        error "no record $name in the case"
    }
    dict unset raw $name
}

# every current and device power of one point times a factor, which keeps its balance and breakdown
proc sleepleak_scale {rawName point factor} {
    upvar $rawName raw
    foreach name [concat [dict keys $raw $point.*.i] [dict keys $raw $point.device.*]] {
        dict set raw $name [expr {[dict get $raw $name] * $factor}]
    }
}

proc sleepleak_power {raw variant state exponent} {
    sleepleak::power $raw [sleepleak::point $variant $state $exponent] [sleepleak::sources $variant]
}

# a sleeping point's power over that of the awake flop (ref or kit) in the same state
proc sleepleak_ratio {raw variant state exponent awake} {
    expr {[sleepleak_power $raw $variant $state $exponent] / [sleepleak_power $raw $awake $state $exponent]}
}

# scales a sleeping point so that its ratio to the awake flop becomes target
proc sleepleak_aim {rawName variant state awake target} {
    upvar $rawName raw
    sleepleak_scale raw [sleepleak::point $variant $state 15] \
        [expr {$target / [sleepleak_ratio $raw $variant $state 15 $awake]}]
}

# a run folder with raw.txt and devices.txt, from records and devices or as text
proc sleepleak_folder {raw devices {raw_text ""} {devices_text ""}} {
    set folder [sleepleak_scratch]
    if {$raw_text eq ""} {
        dict for {name value} $raw {
            append raw_text "raw $name $value\n"
        }
    }
    if {$devices_text eq ""} {
        dict for {device nets} $devices {
            append devices_text "device $device [join $nets]\n"
        }
    }
    sleepleak_write_text [file join $folder raw.txt] $raw_text
    sleepleak_write_text [file join $folder devices.txt] $devices_text
    return $folder
}

# runs the bench's reduction on a run folder; returns {exit-status stdout stderr}
proc sleepleak_run {folder} {
    global sleepleak_script
    set errors [file join [temporaryDirectory] sleepleak_stderr.txt]
    set status 0
    if {[catch {exec tclsh $sleepleak_script reduce $folder 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set message [string trim [sleepleak_read $errors]]
    file delete $errors
    return [list $status $output $message]
}

# figures printed by the bench, failing on any other line
proc sleepleak_figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

proc sleepleak_post {raw devices} {
    lassign [sleepleak_run [sleepleak_folder $raw $devices]] status output errors
    if {$status != 0} {
        error "the reduction failed: $errors"
    }
    return [sleepleak_figures $output]
}

proc sleepleak_near {value expected {tolerance 1e-5}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the device of a point with the largest power
proc sleepleak_largest {raw devices point} {
    set largest ""
    dict for {device nets} $devices {
        set power [dict get $raw $point.device.$device]
        if {$largest eq "" || abs($power) > abs($best)} {
            set largest $device
            set best $power
        }
    }
    return $largest
}

# sets one device of a point so that the groups sum to the sources' total times (1 + share)
proc sleepleak_offset {rawName devices point share} {
    upvar $rawName raw
    set total [sleepleak::power $raw $point [sleepleak::sources ds]]
    set sum 0.0
    dict for {device nets} $devices {
        set sum [expr {$sum + [dict get $raw $point.device.$device]}]
    }
    set device [sleepleak_largest $raw $devices $point]
    sleepleak_set raw $point.device.$device \
        [expr {[dict get $raw $point.device.$device] + (1 + $share) * $total - $sum}]
}

proc sleepleak_counts {devices} {
    set counts [dict create]
    foreach name [dict keys $sleepleak::groups] {
        dict set counts $name 0
    }
    dict for {device nets} $devices {
        dict incr counts [sleepleak::group $device $nets]
    }
    return $counts
}

# ngspice in its own folder, with the compatibility settings of signoff's runs
proc sleepleak_spice {folder deck} {
    sleepleak_write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    sleepleak_write_text [file join $folder run.sp] $deck\n
    bench::ngspice $folder run.sp run.log
    return [bench::read_raw [file join $folder raw.txt]]
}

# the models at tt as signoff's header spells them out, because ngspice takes seconds to read
# the whole library through .lib
proc sleepleak_header {folder} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text [sleepleak_read [file join $models sky130.lib.spice]]
    if {![regexp {(?w)^\.lib tt\n(.*?)^\.endl tt} $text -> section]} {
        error "no tt section in sky130.lib.spice"
    }
    set lines [list "* tt_025C_1v80 for tests/sleepleak.test"]
    foreach line [split $section \n] {
        if {[regexp {^\.include (\S+)} $line -> path]} {
            lappend lines ".include [file join $models $path]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    lappend lines ".option gmin=1e-15" ".temp 25" ".param vdd=1.8"
    set path [file join $folder header.spice]
    sleepleak_write_text $path [join $lines \n]\n
    return $path
}

# a netlist of dff_ds_1 with the given device lines
proc sleepleak_netlist {folder lines} {
    set path [file join $folder cell.spice]
    sleepleak_write_text $path [join [concat \
        [list "* test cell" ".subckt mistack_dff_ds_1 CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB"] \
        $lines [list ".ends"]] \n]\n
    return $path
}

# reductions, with the worst value first and last

test sleepleak-reduce-1 {ratio_worst takes the greater ratio in either order} -body {
    list [sleepleak::ratio_worst {0.002 0.003}] [sleepleak::ratio_worst {0.003 0.002}]
} -result {0.003 0.003}

test sleepleak-reduce-2 {balance_worst takes the greater imbalance in either order} -body {
    list [sleepleak::balance_worst {0.1 0.4}] [sleepleak::balance_worst {0.4 0.1}]
} -result {0.4 0.4}

test sleepleak-reduce-3 {held is the least flag in either order} -body {
    list [sleepleak::all_held {1 0}] [sleepleak::all_held {0 1}] [sleepleak::all_held {1 1}]
} -result {0 0 1}

test sleepleak-reduce-4 {balance_pct divides by the largest magnitude in either order} -body {
    list [format %.4f [sleepleak::balance_pct {-3e-12 2.9e-12}]] \
        [format %.4f [sleepleak::balance_pct {2.9e-12 -3e-12}]]
} -result {3.3333 3.3333}

test sleepleak-reduce-5 {ratio_worst follows the worst point against dff_1, first or last} -body {
    set results {}
    foreach {first last} {0.04 0.03 0.03 0.04} {
        set raw [sleepleak_raw extracted]
        sleepleak_aim raw ds q0d0 ref $first
        sleepleak_aim raw flop q1d1 ref $last
        lappend results [format %.4f [dict get [sleepleak_post $raw [sleepleak_devices extracted]] ratio_worst]]
    }
    set results
} -result {0.0400 0.0400}

test sleepleak-reduce-6 {kit_ratio_worst follows the worst of two unequal states against the kit's flop, first or last} -body {
    set results {}
    foreach {first last} {0.8 0.7 0.7 0.8} {
        set raw [sleepleak_raw schematic]
        sleepleak_aim raw ds q0d1 kit $first
        sleepleak_aim raw flop q1d0 kit $last
        lappend results [format %.4f [dict get [sleepleak_post $raw [sleepleak_devices schematic]] kit_ratio_worst]]
    }
    set results
} -result {0.8000 0.8000}

test sleepleak-reduce-7 {balance_pct follows the worst point, first or last} -body {
    set results {}
    foreach {early late} {0.005 0.008 0.008 0.005} {
        set raw [sleepleak_raw extracted]
        foreach {point share} [list ds_q0d0.g15 $early kit_q1d1.g16 $late] {
            set currents [sleepleak::currents $raw $point [sleepleak::sources [lindex [split $point _] 0]]]
            set largest [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]
            set sum [tcl::mathop::+ 0.0 {*}$currents]
            sleepleak_set raw $point.vnb.i [expr {[dict get $raw $point.vnb.i] + $share * $largest - $sum}]
        }
        lappend results [format %.4f [dict get [sleepleak_post $raw [sleepleak_devices extracted]] balance_pct]]
    }
    set results
} -result {0.8000 0.8000}

test sleepleak-reduce-8 {the per-state figures are the powers at gmin 1e-15 in pW} -body {
    set raw [sleepleak_raw schematic]
    set figures [sleepleak_post $raw [sleepleak_devices schematic]]
    list [sleepleak_near [dict get $figures kit_q0d1_pw] [expr {[sleepleak_power $raw kit q0d1 15] * 1e12}]] \
        [sleepleak_near [dict get $figures ds_q1d0_flop_pw] [expr {[sleepleak_power $raw flop q1d0 15] * 1e12}]]
} -result {1 1}

# the breakdown into device groups

test sleepleak-groups-1 {the groups sum to the total of every state within 1 %} -body {
    set results {}
    foreach name {extracted schematic} {
        set figures [sleepleak_post [sleepleak_raw $name] [sleepleak_devices $name]]
        set sums {}
        foreach state $sleepleak::states {
            set sum 0.0
            foreach group [dict keys $sleepleak::groups] {
                set sum [expr {$sum + [dict get $figures ds_${state}_${group}_pw]}]
            }
            lappend sums [sleepleak_near $sum [dict get $figures ds_${state}_pw] 0.01]
        }
        lappend results $name $sums [expr {[dict get $figures breakdown_pct] < 1}]
    }
    set results
} -result {extracted {1 1 1 1} 1 schematic {1 1 1 1} 1}

test sleepleak-groups-2 {every device of the release 1 extraction, the committed schematic and a study candidate falls in one group} -body {
    global sleepleak_root
    set committed [lindex [sleepleak::probed [file join $sleepleak_root views cdl mistack_dff_ds_1.cdl] \
        mistack_dff_ds_1 probed] 1]
    list [sleepleak_counts [sleepleak_devices extracted]] [sleepleak_counts $committed] \
        [sleepleak_counts [sleepleak_devices schematic]]
} -result [list {master 10 clock 4 slave 10 output 2 keeper 4 sleep 2} \
    {master 10 clock 7 slave 12 output 3 keeper 2 sleep 4} \
    {master 10 clock 6 slave 12 output 3 keeper 4 sleep 4}]

test sleepleak-groups-3 {a case with its largest device dropped fails the run} -body {
    set raw [sleepleak_raw extracted]
    set devices [sleepleak_devices extracted]
    set device [sleepleak_largest $raw $devices ds_q0d0.g15]
    dict unset devices $device
    foreach state $sleepleak::states {
        sleepleak_unset raw ds_$state.g15.device.$device
    }
    lassign [sleepleak_run [sleepleak_folder $raw $devices]] status output errors
    list [expr {$status != 0}] [string match "*the device groups of ds_q0d0.g15 sum to*more than 1 %*" $errors]
} -result {1 1}

test sleepleak-groups-4 {groups 1.01 % over or under the total fail the run, 0.99 % passes} -body {
    set results {}
    foreach share {0.0101 -0.0101 0.0099} {
        set raw [sleepleak_raw schematic]
        set devices [sleepleak_devices schematic]
        sleepleak_offset raw $devices ds_q1d1.g15 $share
        lassign [sleepleak_run [sleepleak_folder $raw $devices]] status output errors
        set pct [dict get [sleepleak_figures $output] breakdown_pct]
        lappend results $status [sleepleak_near $pct [expr {abs($share) * 100}] 1e-3] \
            [string match "*the device groups of ds_q1d1.g15*" $errors]
    }
    set results
} -result {1 1 1 1 1 1 0 1 0}

test sleepleak-groups-5 {a device on nets that no group claims fails the run} -body {
    set devices [sleepleak_devices schematic]
    dict set devices [lindex [dict keys $devices] 0] {n1 n2 n3 vnb}
    lassign [sleepleak_run [sleepleak_folder [sleepleak_raw schematic] $devices]] status output errors
    list [expr {$status != 0}] [string match "*claimed by no group*" $errors] $output
} -result {1 1 {}}

test sleepleak-groups-6 {a device whose channel touches two groups fails} -body {
    sleepleak::group xbad {m ckb s vnb}
} -returnCodes error -result {device xbad on nets m ckb s vnb is claimed by the groups master, slave}

test sleepleak-groups-7 {a device record that the devices file does not list fails the run} -body {
    set devices [sleepleak_devices extracted]
    dict unset devices [lindex [dict keys $devices] end]
    lassign [sleepleak_run [sleepleak_folder [sleepleak_raw extracted] $devices]] status output errors
    list [expr {$status != 0}] [string match "*does not list*" $errors] $output
} -result {1 1 {}}

test sleepleak-groups-8 {the sleep devices are claimed by their gate, the keepers by their gate or their stack node} -body {
    list [sleepleak::group xp5 {vvdd sleep vpwr vpb}] [sleepleak::group xn5x {vgndx sleepb vgnd vnb}] \
        [sleepleak::group xn6 {vvdd vpwr vpwr vnb}] [sleepleak::group xp7 {vgnd vgnd kp vpb}] \
        [sleepleak::group xmn4a {y4 mb vgndv vnb}]
} -result {sleep sleep keeper keeper master}

# settling, the only other limit that the bench applies

test sleepleak-settle-1 {a node 10.1 uV off over the settle window fails the run, 9.9 uV passes} -body {
    set results {}
    foreach {name move} {ds_q1d1.g16.settle.sb 10.1e-6 flop_q0d0.g15.settle.vvddx -10.1e-6 ds_q1d1.g16.settle.sb 9.9e-6} {
        set raw [sleepleak_raw schematic]
        sleepleak_set raw $name $move
        lassign [sleepleak_run [sleepleak_folder $raw [sleepleak_devices schematic]]] status output errors
        lappend results $status [string match "*has not settled*" $errors] \
            [sleepleak_near [dict get [sleepleak_figures $output] settle_uv] [expr {abs($move) * 1e6}]]
    }
    set results
} -result {1 1 1 1 1 1 0 0 1}

test sleepleak-settle-2 {a point of the drawn cell records no master rail} -body {
    list [sleepleak::settle_nodes ds [sleepleak_devices extracted]] \
        [sleepleak::settle_nodes flop [sleepleak_devices schematic]] [sleepleak::settle_nodes kit {}]
} -result {{q s sb high low} {q s sb high low vvddx vgndx} {q s sb}}

# stored state

test sleepleak-held-1 {a sleeping Q that fell to the low rail gives held 0 and is left out} -body {
    set base [sleepleak_raw extracted]
    set raw $base
    sleepleak_set raw ds_q1d0.g15.q [dict get $raw ds_q1d0.g15.low]
    sleepleak_scale raw ds_q1d0.g15 100
    set before [sleepleak_post $base [sleepleak_devices extracted]]
    set after [sleepleak_post $raw [sleepleak_devices extracted]]
    list [dict get $after held] \
        [expr {[dict get $after ratio_worst] == [dict get $before ratio_worst]}] \
        [expr {[dict get $after kit_ratio_worst] == [dict get $before kit_ratio_worst]}] \
        [dict exists $after ds_q1d0_pw] [dict exists $after ds_q1d0_keeper_pw] [dict exists $after ds_q1d0_flop_pw]
} -result {0 1 1 0 0 1}

test sleepleak-held-2 {an awake kit flop whose sb crossed the middle gives held 0} -body {
    set raw [sleepleak_raw schematic]
    sleepleak_set raw kit_q0d1.g15.sb 0.85
    set figures [sleepleak_post $raw [sleepleak_devices schematic]]
    list [dict get $figures held] [dict exists $figures kit_q0d1_pw]
} -result {0 0}

test sleepleak-held-3 {s held on the stored side of the middle of the virtual rails, at gmin 1e-16 too} -body {
    set results {}
    foreach offset {0.001 -0.001} {
        set raw [sleepleak_raw schematic]
        set middle [expr {([dict get $raw flop_q0d0.g16.high] + [dict get $raw flop_q0d0.g16.low]) / 2}]
        sleepleak_set raw flop_q0d0.g16.s [expr {$middle + $offset}]
        lappend results [dict get [sleepleak_post $raw [sleepleak_devices schematic]] held]
    }
    set results
} -result {0 1}

# figures past the specification's limits are printed as they are

test sleepleak-limit-1 {a ratio of 0.0501 to dff_1 and one of 1.01 to the kit's flop are printed as they are} -body {
    set results {}
    foreach {variant state awake figure target} {ds q1d1 ref ratio_worst 0.0501 flop q0d1 kit kit_ratio_worst 1.01} {
        set raw [sleepleak_raw extracted]
        sleepleak_aim raw $variant $state $awake $target
        lappend results [sleepleak_near [dict get [sleepleak_post $raw [sleepleak_devices extracted]] $figure] $target]
    }
    set results
} -result {1 1}

test sleepleak-limit-2 {a balance of 1.01 % is printed as it is} -body {
    set raw [sleepleak_raw extracted]
    set point flop_q1d1.g16
    set currents [sleepleak::currents $raw $point [sleepleak::sources flop]]
    set largest [tcl::mathfunc::max {*}[lmap current $currents {expr {abs($current)}}]]
    set sum [tcl::mathop::+ 0.0 {*}$currents]
    sleepleak_set raw $point.vnb.i [expr {[dict get $raw $point.vnb.i] + 0.0101 * $largest - $sum}]
    sleepleak_near [dict get [sleepleak_post $raw [sleepleak_devices extracted]] balance_pct] 1.01
} -result 1

test sleepleak-limit-3 {a gmin change of 2.01 % is printed as it is} -body {
    set raw [sleepleak_raw extracted]
    dict for {name value} $raw {
        if {[regexp {^(\w+)\.g16\.(.*)$} $name -> point rest]} {
            dict set raw $name [dict get $raw $point.g15.$rest]
            if {![string match ref_* $point] && [string match *.i $name]} {
                dict set raw $name [expr {[dict get $raw $name] * 1.0201}]
            }
        }
    }
    sleepleak_near [dict get [sleepleak_post $raw [sleepleak_devices extracted]] gmin_pct] 2.01
} -result 1

# broken runs

test sleepleak-raw-1 {a missing record fails the run with one line} -body {
    set raw [sleepleak_raw extracted]
    sleepleak_unset raw flop_q1d1.g16.sleepb.i
    lassign [sleepleak_run [sleepleak_folder $raw [sleepleak_devices extracted]]] status output errors
    list [expr {$status != 0}] [llength [split $errors \n]] [string match *flop_q1d1.g16.sleepb.i* $errors] $output
} -result {1 1 1 {}}

test sleepleak-raw-2 {a missing device or settle record fails the run} -body {
    set results {}
    foreach name {ds_q1d0.g15.device.x5 kit_q0d0.g16.settle.sb} {
        set raw [sleepleak_raw extracted]
        sleepleak_unset raw $name
        lassign [sleepleak_run [sleepleak_folder $raw [sleepleak_devices extracted]]] status output errors
        lappend results [expr {$status != 0}] [string match *$name* $errors] $output
    }
    set results
} -result {1 1 {} 1 1 {}}

test sleepleak-raw-3 {a garbled record fails the run with one line} -body {
    set raw [sleepleak_raw extracted]
    sleepleak_set raw ds_q0d1.g15.vpwr.i -2.2E-1x2
    lassign [sleepleak_run [sleepleak_folder $raw [sleepleak_devices extracted]]] status output errors
    list [expr {$status != 0}] [llength [split $errors \n]] [string match "*cannot read*" $errors] $output
} -result {1 1 1 {}}

test sleepleak-raw-4 {a garbled line of the devices file fails the run} -body {
    set text "device x0 vvdd clk ckb\n"
    lassign [sleepleak_run [sleepleak_folder [sleepleak_raw extracted] {} "" $text]] status output errors
    list [expr {$status != 0}] [string match "*line 1: cannot read*" $errors] $output
} -result {1 1 {}}

test sleepleak-raw-5 {no raw file or no devices file fails the run} -body {
    set results {}
    foreach name {raw.txt devices.txt} {
        set folder [sleepleak_folder [sleepleak_raw extracted] [sleepleak_devices extracted]]
        file delete [file join $folder $name]
        lassign [sleepleak_run $folder] status output errors
        lappend results [expr {$status != 0}] [string match "*no * file*$name" $errors] $output
    }
    set results
} -result {1 1 {} 1 1 {}}

test sleepleak-run-1 {the command without signoff's settings fails} -body {
    global sleepleak_script
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        tclsh $sleepleak_script run} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test sleepleak-run-2 {the deck fails without the kit's extracted flop} -setup {
    set saved $sleepleak::root
    set sleepleak::root [sleepleak_scratch]
    file mkdir [file join $sleepleak::root build extracted]
    file copy [file join $saved build extracted mistack_dff_1.spice] [file join $sleepleak::root build extracted]
} -body {
    sleepleak::write_deck [sleepleak_scratch] test header.spice [file join $saved build extracted mistack_dff_ds_1.spice]
} -cleanup {
    set sleepleak::root $saved
} -returnCodes error -match glob -result {no netlist */build/extracted/sky130_fd_sc_hd__dfxtp_1.spice of sky130_fd_sc_hd__dfxtp_1*}

test sleepleak-run-3 {a cell with a device that is not a transistor, or on unknown nets, fails the deck} -body {
    set folder [sleepleak_scratch]
    set results {}
    foreach line {"R1 vvdd VPWR 1k" "XMN9 n2 sb n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45"} {
        catch {sleepleak::write_deck $folder test header.spice [sleepleak_netlist $folder [list $line]]} message
        lappend results [regexp {cannot probe|claimed by no group} $message]
    }
    set results
} -result {1 1}

test sleepleak-run-4 {every transistor terminal of the copy passes through a 0 V source of its own} -body {
    set folder [sleepleak_scratch]
    lassign [sleepleak::probed [sleepleak_netlist $folder {"XMN9 Q sb VGNDV VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45"}] \
        mistack_dff_ds_1 probed] lines devices
    list [lrange $lines 1 end-1] $devices
} -result {{{vxmn9_d q xmn9_d 0} {vxmn9_g sb xmn9_g 0} {vxmn9_s vgndv xmn9_s 0} {vxmn9_b vnb xmn9_b 0} {xmn9 xmn9_d xmn9_g xmn9_s xmn9_b sky130_fd_pr__nfet_01v8 l=0.15 w=0.45}} {xmn9 {q sb vgndv vnb}}}

# simulations

test sleepleak-spice-1 {a resistor from a source to ground takes V^2/R} -body {
    set raw [sleepleak_spice [sleepleak_scratch] [join {
        "* resistor load"
        "vload vload 0 1.5"
        "rload vload 0 1k"
        ".control"
        "op"
        "let value = v(vload)"
        "echo raw r.vload.v $&value > raw.txt"
        "let value = i(vload)"
        "echo raw r.vload.i $&value >> raw.txt"
        ".endc"
        ".end"
    } \n]]
    sleepleak_near [sleepleak::power $raw r {vload}] [expr {1.5 ** 2 / 1e3}]
} -result 1

# the bench's deck at gmin 1e-15 only, against char/'s leakage deck on the same netlist
test sleepleak-spice-2 {the kit's flop awake at Q 0 and D 1 is within 5 % of the characteriser's leakage deck at tt} -body {
    global sleepleak_root
    set cell sky130_fd_sc_hd__dfxtp_1
    set netlist [file join $sleepleak_root build extracted mistack_dff_ds_1.spice]
    set folder [sleepleak_scratch]
    sleepleak::write_deck $folder "sleepleak test at tt_025C_1v80" [sleepleak_header $folder] $netlist 15
    bench::ngspice $folder run.sp run.log
    set raw [bench::read_raw [file join $folder raw.txt]]
    set bench_pw [expr {[sleepleak_power $raw kit q0d1 15] * 1e12}]

    dict set char::cells $cell {kind flop inputs {CLK D} outputs {Q} held {} storage {q s sb m mb}
        names {s a_891_413 sb a_1059_315 m a_634_159 mb a_466_413}}
    set states [char::leakage $cell tt_025C_1v80 [file join $sleepleak_root build extracted $cell.spice] [sleepleak_scratch]]
    foreach {name when power} $states {
        if {$name eq "active.c0.d1.q0"} {
            set char_pw [expr {$power * 1e12}]
        }
    }
    list [sleepleak::held $raw kit_q0d1.g15 q0d1] [expr {abs($bench_pw / $char_pw - 1) <= 0.05 ? "within" : "off: $bench_pw pW against $char_pw pW"}]
} -result {1 within}

file delete -force [file join [temporaryDirectory] sleepleak]
cleanupTests
