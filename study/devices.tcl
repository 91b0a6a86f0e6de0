# leakage of single devices at full drain voltage, at both corners: the off channel of each logic
# and hvt device, and the junction of a p drain at a low node, for the sleep study
#
#   tclsh study/devices.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib.tcl]

set corners {tt_025C_1v80 {tt 1.8 25} ss_100C_1v60 {ss 1.6 100}}

# name, device line with its drain on node d and a 0 V source from vdd into d
set devices {
    nfet_045     "Xdut d 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.45"
    nfet_stack   "Xdut d 0 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.45\nXlow mid 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.45"
    pfet_090     "Xdut 0 vdd d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.9"
    pfet_hvt_090 "Xdut 0 vdd d vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9"
    pfet_hvt_stack "Xdut mid vdd d vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9\nXlow 0 vdd mid vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9"
    p_junction   "Xdut 0 vdd vdd d sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.4 as=0 ps=0 L=0.15 W=0.9"
}

proc main {argv} {
    global corners devices
    lassign $argv folder
    if {$folder eq ""} {
        error "usage: tclsh study/devices.tcl FOLDER"
    }
    file mkdir $folder
    dict for {corner conditions} $corners {
        lassign $conditions process vdd temp
        set lines [list "single-device leakage at $corner" \
            ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
            ".temp $temp" ".option gmin=1e-15" "vvdd vdd 0 $vdd"]
        set control [list ".control" "set num_threads=1" "option abstol=1e-18" "op"]
        dict for {name text} $devices {
            lappend lines ".subckt $name vdd" "vsense vdd d 0" {*}[split $text \n] ".ends" "x$name vdd $name"
            lappend control "echo raw $name \$&i(v.x$name.vsense) >> leakage.txt"
        }
        set deck [file join $folder $corner.sp]
        set channel [open $deck w]
        puts $channel [join [concat $lines $control {quit .endc .end}] \n]
        close $channel
        file delete [file join $folder leakage.txt]
        bench::ngspice $folder $corner.sp $corner.out
        dict for {name amps} [bench::read_raw [file join $folder leakage.txt]] {
            puts [format "%s %-16s %.3g pA" $corner $name [expr {$amps * 1e12}]]
        }
    }
}

main $argv
