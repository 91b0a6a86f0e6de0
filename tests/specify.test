package require tcltest 2
namespace import tcltest::*

# which Liberty entry each specify value of the committed Verilog views is: a delay is the first
# entry (smallest slew and load) of its arc's cell_rise and cell_fall at tt_025C_1v80, a setup or
# hold the greater first entry of its rise and fall constraints, a width the pulse width attribute,
# a recovery on a pin's fall or rise the fall_constraint or rise_constraint of that pin's
# recovery_rising group

set spec_root [file normalize [file join [file dirname [info script]] ..]]
set spec_lib [file join $spec_root views lib mistack_tt_025C_1v80.lib]
source [file join $spec_root tests liberty.tcl]

# every specify line of a view, each with the Liberty value it should be; returns the mismatches
proc spec_check {lib view} {
    set cell [file rootname [file tail $view]]
    set wrong {}
    foreach line [split [libread::text $view] \n] {
        set line [string trim $line]
        set pairs {}
        if {[regexp {^\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$} $line -> from to rise fall]} {
            set chunk [libread::timing $lib $cell $to $from]
            lappend pairs $rise [libread::first $chunk cell_rise] $fall [libread::first $chunk cell_fall]
        } elseif {[regexp {^\(posedge (\w+) => \((\w+) \+: \w+\)\) = \(([^,]+), ([^)]+)\);$} $line -> from to rise fall]} {
            set chunk [libread::timing $lib $cell $to $from rising_edge]
            lappend pairs $rise [libread::first $chunk cell_rise] $fall [libread::first $chunk cell_fall]
        } elseif {[regexp {^\$(setup)\((\w+), posedge (\w+), ([^)]+)\);$} $line -> kind data clock value]
                || [regexp {^\$(hold)\(posedge (\w+), (\w+), ([^)]+)\);$} $line -> kind clock data value]} {
            set chunk [libread::timing $lib $cell $data $clock ${kind}_rising]
            lappend pairs $value [expr {max([libread::first $chunk rise_constraint], [libread::first $chunk fall_constraint])}]
        } elseif {[regexp {^\$recovery\((negedge|posedge) (\w+), posedge (\w+), ([^,]+), notifier\);$} $line -> edge pin clock value]} {
            set chunk [libread::timing $lib $cell $pin $clock recovery_rising]
            lappend pairs $value [libread::first $chunk [expr {$edge eq "posedge" ? "rise_constraint" : "fall_constraint"}]]
        } elseif {[regexp {^\$width\((posedge|negedge) (\w+), ([^)]+)\);$} $line -> edge clock value]} {
            set name [expr {$edge eq "posedge" ? "min_pulse_width_high" : "min_pulse_width_low"}]
            lappend pairs $value [libread::attribute [libread::pin $lib $cell $clock] $name]
        } elseif {[regexp {^\(|^\$} $line]} {
            error "$view: cannot read '$line'"
        } else {
            continue
        }
        foreach {ours theirs} $pairs {
            if {abs($ours - $theirs) > 1e-6 * max(abs($theirs), 1e-3)} {
                lappend wrong "$line: $ours against $theirs"
            }
        }
    }
    return $wrong
}

test specify-1 {every specify value of the committed views is its Liberty entry at tt} -body {
    set wrong {}
    set checked 0
    foreach view [lsort [glob [file join $spec_root views verilog mistack_*.v]]] {
        lappend wrong {*}[spec_check $spec_lib $view]
        incr checked
    }
    list $checked $wrong
} -result {11 {}}

test specify-2 {a delay that is not the first entry is reported} -body {
    set view [file join [temporaryDirectory] mistack_inv_1.v]
    set text [libread::text [file join $spec_root views verilog mistack_inv_1.v]]
    regexp {\(A => Y\) = \(([^,]+),} $text -> rise
    set channel [open $view w]
    puts $channel [string map [list "(A => Y) = ($rise," "(A => Y) = ([expr {$rise * 2}],"] $text]
    close $channel
    llength [spec_check $spec_lib $view]
} -result 1

test specify-3 {a hold that is the smaller of rise and fall is reported} -body {
    set view [file join [temporaryDirectory] mistack_dff_1.v]
    set chunk [libread::timing $spec_lib mistack_dff_1 D CLK hold_rising]
    set smaller [expr {min([libread::first $chunk rise_constraint], [libread::first $chunk fall_constraint])}]
    set text [libread::text [file join $spec_root views verilog mistack_dff_1.v]]
    regsub {\$hold\(posedge CLK, D, [^)]+\);} $text "\$hold(posedge CLK, D, $smaller);" text
    set channel [open $view w]
    puts $channel $text
    close $channel
    llength [spec_check $spec_lib $view]
} -result 1

test specify-4 {an arc with no Liberty timing fails} -body {
    set view [file join [temporaryDirectory] mistack_buf_2.v]
    set channel [open $view w]
    puts $channel "module mistack_buf_2;\n    specify\n        (B => X) = (0.1, 0.1);\n    endspecify\nendmodule"
    close $channel
    spec_check $spec_lib $view
} -returnCodes error -result {mistack_buf_2: no timing of X from B }

test specify-5 {a specify line that cannot be read fails} -body {
    set view [file join [temporaryDirectory] mistack_buf_4.v]
    set channel [open $view w]
    puts $channel "module mistack_buf_4;\n    specify\n        (A *> X) = (0.1, 0.1);\n    endspecify\nendmodule"
    close $channel
    spec_check $spec_lib $view
} -returnCodes error -match glob -result {*cannot read '(A \*> X) = (0.1, 0.1);'}

# --- the wake recovery, against a case Liberty whose recovery time is 0.25 ns

set spec_cases [file join $spec_root tests cases char_recovery]

proc spec_recovery_view {value {edge negedge} {pin SLEEP}} {
    set view [file join [temporaryDirectory] mistack_dff_ds_1.v]
    set channel [open $view w]
    puts $channel "module mistack_dff_ds_1;\n    specify\n        \$recovery($edge $pin, posedge CLK, $value, notifier);\n    endspecify\nendmodule"
    close $channel
    return $view
}

test specify-6 {a recovery that is its Liberty entry passes, one twice as long is reported} -body {
    set lib [file join $spec_cases recovery.lib]
    list [llength [spec_check $lib [spec_recovery_view 0.25]]] [llength [spec_check $lib [spec_recovery_view 0.5]]]
} -result {0 1}

test specify-7 {a recovery without a Liberty recovery group fails} -body {
    spec_check [file join $spec_cases no_recovery.lib] [spec_recovery_view 0.25]
} -returnCodes error -result {mistack_dff_ds_1: no timing of SLEEP from CLK recovery_rising}

test specify-8 {a recovery on SLEEP's rise finds no rise_constraint in SLEEP's group} -body {
    spec_check [file join $spec_cases recovery.lib] [spec_recovery_view 0.25 posedge SLEEP]
} -returnCodes error -result {no rise_constraint table}

test specify-10 {recoveries on SLEEP's fall and SLEEPB's rise each match their own pin's entry} -body {
    set lib [file join $spec_root tests cases firstedge both.lib]
    lmap {value edge pin} {0.5 negedge SLEEP 0.25 posedge SLEEPB 0.5 posedge SLEEPB 0.25 negedge SLEEP} {
        llength [spec_check $lib [spec_recovery_view $value $edge $pin]]
    }
} -result {0 0 1 1}

# the model's notifier: Icarus does not run timing checks, so the bench toggles it as a failed
# check would, from its unknown start and then back
test specify-9 {the dual-stack model leaves Q unknown when its notifier toggles} -body {
    set folder [file join [temporaryDirectory] specify_notifier]
    file mkdir $folder
    set bench [file join $folder bench.v]
    set channel [open $bench w]
    puts $channel {`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 1, SLEEP = 0, SLEEPB = 1;
    wire Q;
    mistack_dff_ds_1 dut (.CLK(CLK), .D(D), .SLEEP(SLEEP), .SLEEPB(SLEEPB), .Q(Q));
    initial begin
        #1 CLK = 1;
        #1 $display("captured %b", Q);
        dut.notifier = 1'b0;
        #1 $display("first %b", Q);
        CLK = 0;
        #1 CLK = 1;
        #1 $display("again %b", Q);
        dut.notifier = ~dut.notifier;
        #1 $display("second %b", Q);
        $finish;
    end
endmodule}
    close $channel
    set model [file join $spec_root cells dff_ds_1 mistack_dff_ds_1.v]
    exec iverilog -g2012 -o [file join $folder bench.vvp] $model $bench
    set output [exec vvp -n [file join $folder bench.vvp]]
    file delete -force $folder
    regexp -all -inline {(?:captured|first|again|second) [01xz]} $output
} -result {{captured 1} {first x} {again 1} {second x}}

file delete [file join [temporaryDirectory] mistack_dff_ds_1.v]
cleanupTests
