# well and substrate tie: ptap to VGND near the bottom, ntap to VPWR near the top
# every row cell keeps nsdm along its VGND edge and psdm along its VPWR edge, so that rows
# above and below merge at any offset; the tap keeps a strip of each and puts its ties inside

lay::cell_begin mistack_tap_1 1 $lay::generator_path

set x [lay::rule pin_offset]
set width [lay::rule site_width]
set size [lay::rule licon_size]
set half [expr {$size / 2.0}]
set grid [lay::rule grid]
set li_end [lay::rule li_licon_enclosure_end]
set implant [lay::rule implant_diff_enclosure]
set strip [lay::rule implant_width]
set h [lay::height]

# each tie is one licon wide, so its length comes from the tap area rule
set enclosure [expr {max([lay::rule tap_licon_enclosure_end], [lay::rule tap_min_area] / $size / 2.0 - $half)}]
set enclosure [expr {ceil($enclosure / $grid - 1e-6) * $grid}]
set reach [expr {$half + $enclosure}]

# substrate tie
set y [expr {$strip + $implant + $reach}]
lay::cut psubdiffcont $x $y $size
lay::rect psubdiff [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
lay::rect locali [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + $half + $li_end}]
lay::hint PSDM 0 $strip $width [expr {$y + $reach + $implant}]
lay::hint NSDM 0 0 $width $strip

# well tie
set y [expr {$h - $strip - $implant - $reach}]
lay::cut nsubdiffcont $x $y $size
lay::rect nsubdiff [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
lay::rect locali [expr {$x - $half}] [expr {$y - $half - $li_end}] [expr {$x + $half}] $h
lay::hint NSDM 0 [expr {$y - $reach - $implant}] $width [expr {$h - $strip}]
lay::hint PSDM 0 [expr {$h - $strip}] $width $h

lay::supply_ports 0
lay::cell_end $outdir "CORE WELLTAP"
