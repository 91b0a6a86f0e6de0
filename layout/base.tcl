# row template, painting and cell frame for the mistack generators
# runs inside magic with the kit's magicrc; lengths are in um

namespace eval lay {
    variable cell ""
    variable width 0
    variable hints {}
    variable hvt 0
    variable ports {}
    variable generator ""
}

if {![namespace exists ::template]} {
    source [file join [file dirname [info script]] .. tech template.tcl]
}

template::require {
    grid site_width cell_height track_pitch track_offset pin_pitch pin_offset column_pitch
    rail_width rail_li_width rail_mcon_pitch nwell_bottom nwell_overhang implant_edge
    mcon_size
}

proc lay::rule {name} {
    return [template::get $name]
}

proc lay::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lay::on_grid {value} {
    set grid [rule grid]
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc lay::box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc lay::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# a square cut centred on x y
proc lay::cut {layer x y {size ""}} {
    if {$size eq ""} {set size [rule mcon_size]}
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a mask hint is written into the .mag as a property, in file units of 5 nm
proc lay::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [units5 $x1] [units5 $y1] [units5 $x2] [units5 $y2]
}

proc lay::units5 {value} {
    return [expr {round($value / 0.005)}]
}

proc lay::height {} {
    return [rule cell_height]
}

proc lay::x_of {column} {
    return [expr {$column * [rule column_pitch]}]
}

proc lay::track_y {track} {
    return [expr {[rule track_offset] + $track * [rule track_pitch]}]
}

# cell frame
proc lay::cell_begin {name sites source} {
    variable cell
    variable width
    variable hints
    variable ports
    variable generator
    variable hvt
    set hvt 0
    set cell $name
    set width [expr {$sites * [rule site_width]}]
    set hints {}
    set ports {}
    set generator $source
    drc off
    load $name -silent
    select top cell
    delete
    rails
    wells
    hint STDCELL 0 0 $width [height]
}

proc lay::rails {} {
    variable width
    set h [height]
    set rail [expr {[rule rail_width] / 2.0}]
    set li [expr {[rule rail_li_width] / 2.0}]
    foreach y [list 0 $h] {
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x [rule pin_offset]} {$x < $width} {set x [expr {$x + [rule rail_mcon_pitch]}]} {
            cut viali $x $y
        }
    }
}

proc lay::wells {} {
    variable width
    set h [height]
    set overhang [rule nwell_overhang]
    rect nwell [expr {-$overhang}] [rule nwell_bottom] [expr {$width + $overhang}] [expr {$h + $overhang}]
    rect pwell 0 0 $width [expr {[rule nwell_bottom] - 0.01}]
}

# logic cells: nsdm under the implant edge, psdm above; a tap swaps them
proc lay::implants {{lower NSDM} {upper PSDM}} {
    variable width
    hint $lower 0 0 $width [rule implant_edge]
    hint $upper 0 [rule implant_edge] $width [height]
}

proc lay::pin {name layer x1 y1 x2 y2 class use} {
    variable ports
    box_um $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    lappend ports $name
    port make [llength $ports]
    port $name class $class
    port $name use $use
    if {$name in {VPWR VGND}} {
        port $name shape abutment
    }
}

proc lay::supply_ports {{bodies 1}} {
    variable width
    set h [height]
    set rail [expr {[rule rail_width] / 2.0}]
    pin VPWR metal1 0 [expr {$h - $rail}] $width [expr {$h + $rail}] bidirectional power
    pin VGND metal1 0 [expr {-$rail}] $width $rail bidirectional ground
    if {$bodies} {
        set x [rule pin_offset]
        set y [rule nwell_bottom]
        pin VPB nwell [expr {$x - 0.085}] [expr {$y + 0.1}] [expr {$x + 0.085}] [expr {$y + 0.27}] bidirectional power
        pin VNB pwell [expr {$x - 0.085}] [expr {$y - 0.27}] [expr {$x + 0.085}] [expr {$y - 0.1}] bidirectional ground
    }
}

# save, then rebuild the views from the saved .mag so that every output is what a reader of the .mag sees
proc lay::cell_end {outdir {lefclass CORE}} {
    variable cell
    variable width
    variable hints
    variable generator
    file mkdir [file join $outdir raw] [file join $outdir mag] [file join $outdir gds] [file join $outdir lef]
    set raw [file join $outdir raw $cell]
    save $raw

    set text [read_file $raw.mag]
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$cell: magic did not save at 5 nm (no magscale 1 2)"
    }
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "$cell: unexpected .mag layout from magic"
    }
    set body [strip_section [lrange $lines 1 end-1] checkpaint]
    set properties [lsearch -exact $body "<< properties >>"]
    if {$properties >= 0} {
        set body [lrange $body 0 [expr {$properties - 1}]]
    }
    set out [list magic "# generated by $generator; do not edit"]
    lappend out {*}$body "<< properties >>"
    lappend out "string FIXED_BBOX 0 0 [units5 $width] [units5 [height]]"
    lappend out "string LEFclass $lefclass"
    lappend out "string LEFsite mistack_site"
    lappend out "string LEFsymmetry X Y"
    foreach layer [lsort [dict keys $hints]] {
        lappend out "string MASKHINTS_$layer [dict get $hints $layer]"
    }
    lappend out "<< end >>"
    set mag [file join $outdir mag $cell.mag]
    write_file $mag [join $out \n]\n

    cellname delete $cell
    load $mag
    gds write [file join $outdir gds $cell.gds]
    set lef [file join $outdir lef $cell.lef]
    lef write $lef
    write_file $lef "# generated by $generator through magic lef write; do not edit\n[read_file $lef]"
}

# magic saves its pending drc area as a layer; it is no geometry
proc lay::strip_section {lines name} {
    set out {}
    set skip 0
    foreach line $lines {
        if {[string match "<< * >>" $line]} {
            set skip [expr {$line eq "<< $name >>"}]
        }
        if {!$skip} {lappend out $line}
    }
    return $out
}

proc lay::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc lay::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
