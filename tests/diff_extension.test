package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow diff_extension.tcl]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set cases [file join $root tests cases diff_extension]
set outdir [file join [temporaryDirectory] diff_extension]
file delete -force $outdir
file mkdir $outdir

proc draw {cell folder args} {
    global root magicrc
    set settings [list MISTACK_CELL=$cell MISTACK_OUT=$folder]
    foreach {name value} $args {
        lappend settings $name=$value
    }
    exec env {*}$settings magic -dnull -noconsole -rcfile $magicrc [file join $root flow layout.tcl] 2>@1
    return [file join $folder gds $cell.gds]
}

proc gate_strips {extension} {
    global cases outdir
    set folder [file join $outdir strips_$extension]
    return [draw mistack_extension $folder MISTACK_GENERATOR [file join $cases gate_strips.tcl] MISTACK_EXTENSION $extension]
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# a report made from a recorded one with one string replaced
proc edited {name from to} {
    global outdir
    set text [read_case $name]
    if {[string first $from $text] < 0} {
        error "$name holds no '$from'"
    }
    set path [file join $outdir edited_[incr ::edits].lyrdb]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc write_log {text} {
    global outdir
    set path [file join $outdir log_[incr ::edits].log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# the library's cells as built, side by side, and the routed block
set cells {
    mistack_tap_1 mistack_fill_1 mistack_fill_2 mistack_inv_1 mistack_buf_2 mistack_buf_4
    mistack_tiehi mistack_tielo mistack_isonand_1 mistack_dff_1 mistack_dff_ds_1
}
test diffext-1 {every cell of the library runs its diffusion 0.25 um past every gate} -body {
    set gds [file join $outdir sheet.gds]
    set output [exec env MISTACK_MAG=[file join $root build layout mag] MISTACK_CELLS=$cells MISTACK_GDS=$gds \
        magic -dnull -noconsole -rcfile $magicrc [file join $root tests cell_sheet.tcl] 2>@1]
    set windows {}
    set placed {}
    foreach {- cell left right} [regexp -all -inline -line {^sheet: (\S+) (\S+) (\S+)$} $output] {
        lappend windows $cell $left $right
        lappend placed $cell
    }
    if {$placed ne [list {*}$cells]} {
        error "the sheet holds {$placed}"
    }
    set found {}
    foreach box [diffext::run $gds mistack_sheet [file join $outdir sheet]] {
        set owner outside
        foreach {cell left right} $windows {
            if {[lindex $box 0] >= $left && [lindex $box 2] <= $right} {
                set owner $cell
            }
        }
        dict incr found $owner
    }
    set found
} -result {}

test diffext-2 {the routed shift32 runs its diffusion 0.25 um past every gate} -body {
    diffext::run [file join $root build block shift32.gds] shift32 [file join $outdir shift32]
} -result {}

# limits
test diffext-3 {0.245 um past the gates of an nfet and a pfet_01v8_hvt gives one marker each} -body {
    set markers [diffext::run [gate_strips 0.245] mistack_extension [file join $outdir strips_0.245 check]]
    lsort -real -index 1 $markers
} -result {{0.5 0.235 0.745 0.685} {0.5 3.395 0.745 3.845}}

test diffext-4 {0.25 um past the same gates gives none} -body {
    diffext::run [gate_strips 0.25] mistack_extension [file join $outdir strips_0.25 check]
} -result {}

# the deliberate test bug of tests/faults/slave_input_nudge.patch, on a copy of the generator
test diffext-5 {the slave input gates left on their columns are caught at both steps} -body {
    set copy [file join $outdir fault]
    file mkdir [file join $copy cells dff_ds_1]
    file copy -force [file join $root cells dff_ds_1 mistack_dff_ds_1.tcl] [file join $copy cells dff_ds_1]
    exec patch -s -p1 -d $copy -i [file join $root tests faults slave_input_nudge.patch]
    set gds [draw mistack_dff_ds_1 [file join $copy build] MISTACK_GENERATOR [file join $copy cells dff_ds_1 mistack_dff_ds_1.tcl]]
    lsort -real -index 0 [diffext::run $gds mistack_dff_ds_1 [file join $copy check]]
} -result {{12.11 2.945 12.345 3.395} {12.955 2.945 13.19 3.395}}

# inputs that must fail
test diffext-6 {a missing GDS fails} -body {
    diffext::run [file join $outdir nokit.gds] mistack_inv_1 [file join $outdir missing]
} -returnCodes error -match glob -result {diff extension: no GDS *}

test diffext-7 {a top cell that the GDS does not hold fails} -body {
    diffext::run [file join $root build layout gds mistack_inv_1.gds] mistack_nokit_1 [file join $outdir absent]
} -returnCodes error -match glob -result {diff extension: *}

test diffext-8 {a recorded report reads as its markers, an item of count 2 as two} -body {
    list [llength [diffext::read_report [file join $cases slave_input.lyrdb] mistack_dff_ds_1]] \
        [diffext::read_report [file join $cases clean.lyrdb] mistack_inv_1] \
        [llength [diffext::read_report [edited slave_input.lyrdb <multiplicity>1</multiplicity> <multiplicity>2</multiplicity>] mistack_dff_ds_1]]
} -result {2 {} 4}

test diffext-9 {a report cut short fails} -body {
    set text [read_case slave_input.lyrdb]
    set path [file join $outdir short.lyrdb]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    diffext::read_report $path mistack_dff_ds_1
} -returnCodes error -result "diff extension: [file join $outdir short.lyrdb] is not a whole report database"

test diffext-10 {a report on another cell fails} -body {
    diffext::read_report [file join $cases clean.lyrdb] mistack_dff_ds_1
} -returnCodes error -match glob -result {*is not a report on mistack_dff_ds_1}

test diffext-11 {a report that declares another rule fails} -body {
    diffext::read_report [edited clean.lyrdb <name>poly.7</name> <name>poly.8</name>] mistack_inv_1
} -returnCodes error -match glob -result {*declares the rules {poly.8}, not poly.7 alone}

test diffext-12 {an item of another rule fails} -body {
    diffext::read_report [edited slave_input.lyrdb <category>'poly.7'</category> <category>'poly.8'</category>] mistack_dff_ds_1
} -returnCodes error -match glob -result {*has an item that is not of poly.7}

test diffext-13 {an item that is no polygon fails} -body {
    diffext::read_report [edited slave_input.lyrdb {polygon: (12.11,} {edge-pair: (12.11,}] mistack_dff_ds_1
} -returnCodes error -match glob -result {*has an item that is not one polygon}

test diffext-14 {a point that is not x,y fails} -body {
    diffext::read_report [edited slave_input.lyrdb {(12.11,2.945;} {(12.11,2.945,1;}] mistack_dff_ds_1
} -returnCodes error -match glob -result {*has a point '12.11,2.945,1' that is not x,y}

test diffext-15 {an item with no count fails} -body {
    diffext::read_report [edited slave_input.lyrdb <multiplicity>1</multiplicity> <multiplicity/>] mistack_dff_ds_1
} -returnCodes error -match glob -result {*has an item with no count}

test diffext-16 {a missing report fails} -body {
    diffext::read_report [file join $outdir nokit.lyrdb] mistack_inv_1
} -returnCodes error -match glob -result {diff extension: no report *}

test diffext-17 {a log without the deck's last line fails} -body {
    diffext::check_log [write_log "Running DRC"]
} -returnCodes error -match glob -result {diff extension: the deck did not run to its end*}

test diffext-18 {a log with an error fails, even when it ends} -body {
    diffext::check_log [write_log "ERROR: In deck: no such layer\ndiff extension: finished"]
} -returnCodes error -result {diff extension: ERROR: In deck: no such layer}

test diffext-19 {a report with no items section fails} -body {
    diffext::read_report [edited clean.lyrdb { <items>} { <nokit>}] mistack_inv_1
} -returnCodes error -match glob -result {*has no items}

test diffext-20 {an items section that holds more than items fails} -body {
    diffext::read_report [edited slave_input.lyrdb { <items>} " <items>\n  <note/>"] mistack_dff_ds_1
} -returnCodes error -match glob -result {*holds something other than items in its items}

test diffext-21 {a polygon of two points fails} -body {
    diffext::read_report [edited slave_input.lyrdb {(12.11,2.945;12.11,3.395;12.345,3.395;12.345,2.945)} {(12.11,2.945;12.345,3.395)}] mistack_dff_ds_1
} -returnCodes error -match glob -result {*has a polygon of fewer than three points}

file delete -force $outdir
cleanupTests
