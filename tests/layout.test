package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# runs magic in batch with extra environment; returns {exit-code output}
proc magic_run {script environment} {
    global magicrc
    set settings {}
    foreach {name value} $environment {
        lappend settings $name=$value
    }
    set code [catch {
        exec env {*}$settings magic -dnull -noconsole -rcfile $magicrc $script 2>@1
    } output]
    return [list $code $output]
}

proc draw {cell outdir args} {
    global root
    set environment [list MISTACK_CELL $cell MISTACK_OUT $outdir {*}$args]
    return [magic_run [file join $root flow layout.tcl] $environment]
}

proc finger {outdir args} {
    global root
    return [draw mistack_finger $outdir MISTACK_GENERATOR [file join $root tests cases largest_finger.tcl] {*}$args]
}

proc row_drc {outdir cell} {
    global root
    lassign [magic_run [file join $root tests row_drc.tcl] [list MISTACK_MAG [file join $outdir mag] MISTACK_CELL $cell]] code output
    if {![regexp {drc errors: (\d+)} $output -> count]} {
        error "no drc count from magic (exit $code): [string range $output end-400 end]"
    }
    return $count
}

set outdir [file join [temporaryDirectory] layout]
file delete -force $outdir
draw mistack_tap_1 $outdir

test layout-1 {both strips at their largest finger draw clean between taps} -body {
    lassign [finger $outdir] code output
    if {$code} {error $output}
    row_drc $outdir mistack_finger
} -result 0

test layout-2 {an n finger one grid step past the largest is refused} -body {
    lassign [finger $outdir.n MISTACK_STEP 1 MISTACK_ROW n] code output
    list $code [regexp {n finger width 1.47 exceeds the strip's largest finger 1.465} $output]
} -result {1 1}

test layout-3 {a p finger one grid step past the largest is refused} -body {
    lassign [finger $outdir.p MISTACK_STEP 1 MISTACK_ROW p] code output
    list $code [regexp {p finger width 1.63 exceeds the strip's largest finger 1.625} $output]
} -result {1 1}

test layout-4 {two-finger devices, one of sleep length, draw clean between taps} -body {
    lassign [draw mistack_fingers $outdir MISTACK_GENERATOR [file join $root tests cases sleep_fingers.tcl]] code output
    if {$code} {error $output}
    row_drc $outdir mistack_fingers
} -result 0

test layout-9 {a forced-stack cell at the largest fingers, its hvtp inside every edge, draws clean between taps} -body {
    lassign [draw mistack_stack_finger $outdir MISTACK_GENERATOR [file join $root tests cases stack_finger.tcl]] code output
    if {$code} {error $output}
    row_drc $outdir mistack_stack_finger
} -result 0

test layout-10 {a forced-stack p finger one grid step past its largest is refused} -body {
    lassign [draw mistack_stack_finger $outdir.stack MISTACK_GENERATOR [file join $root tests cases stack_finger.tcl] MISTACK_STEP 1] code output
    list $code [regexp {p finger width 1.305 exceeds the strip's largest finger 1.3} $output]
} -result {1 1}

test layout-6 {the dual-stack flop at the top of every sleep-width range draws clean between taps} -body {
    lassign [draw mistack_dff_ds_1 $outdir MISTACK_SIZES {p5 1.0 keeper_n 0.84 keeper_p 0.84 n5 1.45 p5x 1.0 n5x 1.0}] code output
    if {$code} {error $output}
    row_drc $outdir mistack_dff_ds_1
} -result 0

test layout-7 {a header one grid step past its range is refused} -body {
    lassign [draw mistack_dff_ds_1 $outdir.wide MISTACK_SIZES {p5 1.005}] code output
    list $code [regexp {p5 width 1.005 is outside its range 0.45 to 1.00} $output]
} -result {1 1}

test layout-8 {a footer one grid step past its range is refused} -body {
    lassign [draw mistack_dff_ds_1 $outdir.wide MISTACK_SIZES {n5 1.455}] code output
    list $code [regexp {n5 width 1.455 is outside its range 0.50 to 1.45} $output]
} -result {1 1}

# one grid step past the other ends of the sleep-width ranges
foreach {n device width range} {
    9 p5 0.445 {0.45 to 1.00}
    10 n5 0.495 {0.50 to 1.45}
    11 keeper_n 0.415 {0.42 to 0.84}
    12 keeper_n 0.845 {0.42 to 0.84}
    13 keeper_p 0.445 {0.45 to 0.84}
    14 keeper_p 0.845 {0.45 to 0.84}
    15 p5x 0.445 {0.45 to 1.00}
    16 p5x 1.005 {0.45 to 1.00}
    17 n5x 0.495 {0.50 to 1.00}
    18 n5x 1.005 {0.50 to 1.00}
} {
    test layout-$n "a $device width of $width, one grid step outside $range, is refused" -body {
        lassign [draw mistack_dff_ds_1 $outdir.wide MISTACK_SIZES [list $device $width]] code output
        list $code [string match "*$device width $width is outside its range $range*" $output]
    } -result {1 1}
}

test layout-5 {a cell drawn with no generator fails} -body {
    lassign [draw mistack_nokit_1 $outdir.missing] code output
    list $code [regexp {expected one generator} $output]
} -result {1 1}

file delete -force $outdir $outdir.n $outdir.p $outdir.missing $outdir.wide
cleanupTests
