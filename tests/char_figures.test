package require tcltest 2
namespace import tcltest::*

# figures of the Liberty that signoff's arcs check does not simulate (its notes: min_pulse_width,
# and the SLEEP and SLEEPB capacitance of mistack_dff_ds_1), each against a second simulation or a
# hand calculation at one point, tight enough to catch a factor of 2

set fig_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $fig_root tech template.tcl]
source [file join $fig_root tests liberty.tcl]
set fig_count 0

# a number attribute of a pin of a cell
proc fig_attribute {path cell pin name} {
    libread::attribute [libread::pin $path $cell $pin] $name
}

set fig_lib [file join $fig_root build char lib mistack_tt_025C_1v80.lib]

# --- minimum pulse widths of mistack_dff_1 at tt, by a deck of its own: a CLK pulse of the width,
# 50% to 50% with 10 ps slews, must let the flop take a new D of either value with no more than 10%
# more CLK-to-Q than a wide pulse; at half the width it must not, for one value at least

# the CLK-to-Q of edge B (or -1 when Q did not change) after a high pulse of width, or a low pulse
# of width just before edge B
proc fig_pulse {kind width value} {
    global fig_root fig_count
    set folder [file join [temporaryDirectory] char_figures [incr fig_count]]
    file delete -force $folder
    file mkdir $folder
    set ramp [expr {[template::get slew_1] / 0.6 * 1e-9}]
    set a 1e-9
    set b 9e-9
    # high: D rises while CLK is low, edge B takes it and CLK falls width after; the captured 1
    # must stay after CLK falls. low: D rises while CLK is high after edge A, CLK falls width before
    # edge B, so the master has only the low pulse to take it
    if {$kind eq "high"} {
        set fall_b [expr {$b + $width}]
        set fall_a [expr {$a + 4e-9}]
        set d_at [expr {$a + 5e-9}]
    } else {
        set fall_b [expr {$b + 4e-9}]
        set fall_a [expr {$b - $width}]
        set d_at [expr {$a + 2e-9}]
    }
    set clk [list 0 0 $a 0 [expr {$a + $ramp}] 1.8 $fall_a 1.8 [expr {$fall_a + $ramp}] 0 \
        $b 0 [expr {$b + $ramp}] 1.8 $fall_b 1.8 [expr {$fall_b + $ramp}] 0]
    set lines [list "* pulse width check of tests/char_figures.test" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file join $fig_root build extracted mistack_dff_1.spice]" \
        ".option gmin=1e-15 reltol=1e-4" ".temp 25" \
        "vvpwr vpwr 0 1.8" "vvgnd vgnd 0 0" "vvpb vpb 0 1.8" "vvnb vnb 0 0" \
        "xdut clk d q vpwr vgnd vpb vnb mistack_dff_1" "cq q 0 0.5f" \
        "vclk clk 0 pwl($clk)" \
        "vd d 0 pwl(0 [expr {$value ? 0 : 1.8}] $d_at [expr {$value ? 0 : 1.8}] [expr {$d_at + $ramp}] [expr {$value ? 1.8 : 0}])" \
        ".control" "set num_threads=1" "tran 1e-12 16e-9 0 5e-12" \
        "meas tran tcq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 [expr {$value ? "rise" : "fall"}]=1 td=8e-9" \
        "meas tran qend find v(q) at=15.5e-9" \
        "echo \"result tcq \$&tcq\"" "echo \"result qend \$&qend\"" "quit" ".endc" ".end"]
    set channel [open [file join $folder pulse.sp] w]
    puts $channel [join $lines \n]
    close $channel
    catch {exec sh -c "cd '$folder' && ngspice -b pulse.sp > pulse.log 2>&1"}
    set tcq ""
    set qend ""
    foreach line [split [libread::text [file join $folder pulse.log]] \n] {
        regexp {^result tcq (\S+)$} $line -> tcq
        regexp {^result qend (\S+)$} $line -> qend
    }
    if {![string is double -strict $qend]} {
        error "pulse deck in $folder: no final Q"
    }
    if {($value ? $qend < 0.9 : $qend > 0.9) || ![string is double -strict $tcq]} {
        return -1
    }
    return $tcq
}

# works: for both values of D, a CLK-to-Q within 10% of the wide pulse's
proc fig_works {kind width} {
    foreach value {1 0} {
        set reference [fig_pulse $kind 3e-9 $value]
        set tcq [fig_pulse $kind $width $value]
        if {$reference <= 0} {
            error "the wide $kind pulse did not store $value"
        }
        if {$tcq <= 0 || $tcq > 1.1 * $reference} {
            return 0
        }
    }
    return 1
}

test char-width-1 {dff_1 at tt works at the Liberty's minimum high pulse and not at half of it} -body {
    set width [expr {[fig_attribute $fig_lib mistack_dff_1 CLK min_pulse_width_high] * 1e-9}]
    list [fig_works high $width] [fig_works high [expr {$width / 2}]]
} -result {1 0}

test char-width-2 {dff_1 at tt works at the Liberty's minimum low pulse and not at half of it} -body {
    set width [expr {[fig_attribute $fig_lib mistack_dff_1 CLK min_pulse_width_low] * 1e-9}]
    list [fig_works low $width] [fig_works low [expr {$width / 2}]]
} -result {1 0}

# --- SLEEP and SLEEPB capacitance of mistack_dff_ds_1 at tt, against a hand-calculation formula
# evaluated on the extracted netlist: the wiring capacitance on the pin plus the charge of the gates it drives over a swing, which lies
# between 0.4 Cox W L (inversion over the part of the swing past threshold) and Cox W L plus the
# overlap of both gate edges. Cox is 8.3 fF/um2 (4.15 nm of oxide), the overlap 0.3 fF/um a side.

proc fig_hand {netlist pin} {
    set wiring 0.0
    set area 0.0
    set width 0.0
    foreach line [split [libread::text $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $words 0]] && [llength $words] == 4 && $pin in [lrange $words 1 2]} {
            set wiring [expr {$wiring + [lindex $words 3] * 1e15}]
        }
        if {[string match X* [lindex $words 0]] && [lindex $words 2] eq $pin} {
            if {![regexp {\mw=([0-9.]+)} $line -> w] || ![regexp {\ml=([0-9.]+)} $line -> l]} {
                error "$netlist: cannot read the size of [lindex $words 0]"
            }
            set area [expr {$area + $w * $l}]
            set width [expr {$width + $w}]
        }
    }
    if {$area == 0} {
        error "$netlist: no gate on $pin"
    }
    set gate [expr {8.3 * $area}]
    return [list [expr {$wiring + 0.4 * $gate}] [expr {$wiring + $gate + 2 * 0.3 * $width}]]
}

foreach pin {SLEEP SLEEPB} n {1 2} {
    test char-cap-$n "the $pin capacitance of dff_ds_1 at tt lies within the hand-calculation bounds" -body {
        lassign [fig_hand [file join $fig_root build extracted mistack_dff_ds_1.spice] $pin] low high
        set liberty [expr {[fig_attribute $fig_lib mistack_dff_ds_1 $pin capacitance] * 1e3}]
        expr {$liberty >= $low && $liberty <= $high ? "within" : "[format %.3f $liberty] fF outside [format %.3f $low] to [format %.3f $high]"}
    } -result within
}

test char-cap-3 {a pin that drives no gate fails} -body {
    fig_hand [file join $fig_root build extracted mistack_dff_ds_1.spice] NOSUCHPIN
} -returnCodes error -match glob -result {*no gate on NOSUCHPIN}

test char-cap-4 {a Liberty pin that is not there fails} -body {
    fig_attribute $fig_lib mistack_dff_ds_1 NOSUCHPIN capacitance
} -returnCodes error -match glob -result {*mistack_dff_ds_1 has no pin NOSUCHPIN}

cleanupTests
