# the cells side by side, 2 um apart, in one top cell, so that one KLayout run checks them all
set folder $env(MISTACK_MAG)
set status [catch {
    addpath $folder
    set x 0.0
    set placed {}
    foreach cell $env(MISTACK_CELLS) {
        load $cell -silent
        set width [expr {[lindex [property FIXED_BBOX] 2] * 0.005}]
        lappend placed $cell $x $width
        set x [expr {$x + $width + 2.0}]
    }
    load mistack_sheet -silent
    foreach {cell left width} $placed {
        getcell $cell child 0 0 parent [format %.3fum $left] 0
        puts "sheet: $cell [format %.3f $left] [format %.3f [expr {$left + $width}]]"
    }
    gds write $env(MISTACK_GDS)
} message]
if {$status} {
    puts "sheet failed: $message"
    exit 1
}
exit 0
