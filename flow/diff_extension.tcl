# the sign-off command's KLayout deck (sky130A_mr.drc) has no poly.7, and Magic's poly.7 overhang
# rules leave out pfet_01v8_hvt, so this check runs the rule with KLayout on a cell or a block

namespace eval diffext {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rule poly.7
}

proc diffext::run {gds top folder} {
    variable root
    if {![file isfile $gds]} {
        error "diff extension: no GDS $gds"
    }
    file mkdir $folder
    set report [file join $folder diff_extension.lyrdb]
    set log [file join $folder diff_extension.log]
    file delete -force $report $log
    set deck [file join $root flow diff_extension.drc]
    if {[catch {exec klayout -b -rd input=[file normalize $gds] -rd top=$top -rd report=$report -r $deck >& $log}]} {
        error "diff extension: klayout stopped on $top in $gds, see $log"
    }
    check_log $log
    return [read_report $report $top]
}

proc diffext::text {path kind} {
    if {![file readable $path]} {
        error "diff extension: no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a run counts only when its log holds no error and holds the deck's last line
proc diffext::check_log {log} {
    set text [text $log log]
    if {[regexp -line {^ERROR:.*$} $text line]} {
        error "diff extension: $line"
    }
    if {![regexp -line {^diff extension: finished$} $text]} {
        error "diff extension: the deck did not run to its end, see $log"
    }
}

# the markers of a report database, a bounding box {x1 y1 x2 y2} in um for each
proc diffext::read_report {file top} {
    variable rule
    set text [text $file report]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>(.*)</report-database>\s*$} $text -> body]} {
        error "diff extension: $file is not a whole report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> cell] || $cell ne $top} {
        error "diff extension: $file is not a report on $top"
    }
    set names {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $body] {
        lappend names $name
    }
    if {$names ne [list $rule]} {
        error "diff extension: $file declares the rules {$names}, not $rule alone"
    }
    if {![regexp {<items>(.*)</items>} $body -> items]} {
        error "diff extension: $file has no items"
    }
    if {[string trim [regsub -all {<item>.*?</item>} $items ""]] ne ""} {
        error "diff extension: $file holds something other than items in its items"
    }

    set markers {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> category] || $category ne $rule} {
            error "diff extension: $file has an item that is not of $rule"
        }
        if {![regexp {<multiplicity>(\d+)</multiplicity>} $item -> count] || $count < 1} {
            error "diff extension: $file has an item with no count"
        }
        set values [regexp -all -inline {<value>([^<]*)</value>} $item]
        if {[llength $values] != 2 || ![regexp {^polygon: \(([-0-9.,;]+)\)$} [lindex $values 1] -> points]} {
            error "diff extension: $file has an item that is not one polygon"
        }
        set xs {}
        set ys {}
        foreach point [split $points ";"] {
            lassign [split $point ","] x y
            if {![string is double -strict $x] || ![string is double -strict $y] || [llength [split $point ","]] != 2} {
                error "diff extension: $file has a point '$point' that is not x,y"
            }
            lappend xs $x
            lappend ys $y
        }
        if {[llength $xs] < 3} {
            error "diff extension: $file has a polygon of fewer than three points"
        }
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        for {set i 0} {$i < $count} {incr i} {
            lappend markers $box
        }
    }
    return $markers
}

proc diffext::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/diff_extension.tcl GDS TOP FOLDER"
        exit 2
    }
    lassign $argv gds top folder
    if {[catch {run $gds $top $folder} markers]} {
        puts stderr $markers
        exit 2
    }
    puts "diff extension: [llength $markers] markers of poly.7 in $top"
    foreach box [lrange $markers 0 9] {
        puts "  at [join $box { }]"
    }
    exit [expr {[llength $markers] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    diffext::main $argv
}
