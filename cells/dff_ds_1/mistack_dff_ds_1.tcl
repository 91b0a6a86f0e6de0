# sleep widths from the sizing table; the sizing loop redraws the cell through MISTACK_SIZES.
# p5 and n5 are the widths of one finger of the header (three fingers) and the footer (two)
set sizes [dict create p5 1.00 keeper_n 0.42 keeper_p 0.45 n5 1.45 p5x 1.00 n5x 1.00]
if {[info exists env(MISTACK_SIZES)]} {
    set sizes [dict merge $sizes $env(MISTACK_SIZES)]
}
set ranges {p5 {0.45 1.00} keeper_n {0.42 0.84} keeper_p {0.45 0.84} n5 {0.50 1.45} p5x {0.45 1.00} n5x {0.50 1.00}}
dict for {name range} $ranges {
    lassign $range low high
    set value [dict get $sizes $name]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name width $value is outside its range $low to $high"
    }
}

set sites 37
lay::cell_begin mistack_dff_ds_1 $sites $lay::generator_path
lay::implants

set logic [lay::rule logic_length]
set keeper_length 0.42
set hvt_length 0.45
set sleep_length [lay::rule sleep_nfet_length]
set half_licon [expr {[lay::rule licon_size] / 2.0}]
set to_gate [expr {$half_licon + [lay::rule licon_gate_spacing]}]
set pad_half [expr {$half_licon + [lay::rule poly_licon_enclosure]}]
set nlogic [lay::rule logic_nfet_width]
set plogic [lay::rule logic_pfet_width]

# the master and the retention latch carry narrow pull-ups, which halve the p junctions that leak
# in sleep; the clock, the slave input and the output driver keep the logic width for speed
set pnarrow 0.45

# pads as close to their strips as licon.14 (n) and licon.9 (p) allow
proc n_pad_y {width} {
    expr {[lay::rule ndiff_bottom] + $width + [lay::rule pcon_diff_spacing] + [lay::rule licon_size] / 2.0}
}
proc p_pad_y {width} {
    expr {[lay::rule pdiff_top] - $width - [lay::rule pcon_pdiff_spacing] - [lay::rule licon_size] / 2.0}
}

proc tie {x y1 y2} {
    lay::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc hvt {x length row width} {
    lassign [lay::strip_span $row $width] y1 y2
    lay::rect pfethvt [expr {$x - $length / 2.0}] $y1 [expr {$x + $length / 2.0}] $y2
}

# x of a column of the master strip (1) or of the strips right of the sleep switches (2)
proc at1 {index} {expr {$index * [lay::rule column_pitch]}}
proc at2 {index} {expr {$::core2 + $index * [lay::rule column_pitch]}}

# pin centres sit on odd columns, the 0.46 um pin grid
set switches 2.42
set header 4.14
set footer 6.28
set core2 8.97

set lo 0.96
set ckp_lo 1.29
set m_track 1.625
set mb_track 1.955
set ckb_hi 2.29
set hi 2.62

# master input and inverter, on the collapsing rails: mb | D x3 CK3 | VDD | mb | m
set lay::column_base 0
lay::strips 2 8 $nlogic $pnarrow
lay::output 2 $nlogic $pnarrow
lay::full_gate 3 $nlogic $pnarrow
lay::gate_pad [at1 3] [at1 4] 1.53
lay::split_gate 5 $lo $hi $nlogic $pnarrow
lay::gate_pad [at1 5] [at1 5] $lo
lay::gate_pad [at1 5] [at1 5] $hi
lay::strap_supply 6 $nlogic $pnarrow
lay::full_gate 7 $nlogic $pnarrow
lay::gate_pad [at1 7] [expr {[at1 7] - 0.115}] $mb_track v
lay::output 8 $nlogic $pnarrow
lay::li_line 1.53 [at1 4] [at1 5]
lay::li_line $mb_track [at1 2] [expr {[at1 7] - 0.115}]
set mb_via [expr {[at1 5] + 0.15}]
lay::via $mb_via $mb_track

# sleep switches of the collapsing rails, p: VVDDX | P5X (SLEEP) | VPWR, n: VGNDX | N5X (SLEEPB) | VGND
set p5x [dict get $sizes p5x]
set n5x [dict get $sizes n5x]
set p5x_gate [expr {$switches + $to_gate + $logic / 2.0}]
set p5x_vpwr [expr {$p5x_gate + $logic / 2.0 + $to_gate}]
set n5x_gate [expr {$switches + $to_gate + $sleep_length / 2.0}]
set n5x_vgnd [expr {$n5x_gate + $sleep_length / 2.0 + $to_gate}]
set sleep_y 2.45
set sleepb_y 1.96
lay::strip p $switches $p5x_vpwr $p5x
lay::strip n $switches $n5x_vgnd $n5x
lay::contact p $switches $p5x
lay::contact n $switches $n5x
lay::via $switches [lay::strap_y high]
lay::via $switches [lay::strap_y low]
lay::rail_contact p $p5x_vpwr $p5x
lay::rail_contact n $n5x_vgnd $n5x
lay::gate $p5x_gate $sleep_y [lay::gate_end p $p5x]
hvt $p5x_gate $logic p $p5x
lay::gate $n5x_gate [lay::gate_end n $n5x] $sleepb_y $sleep_length

# header of the retained rails, p: VVDD | P5 | VPWR | P5 | VVDD | P5 | VPWR, n: VVDD | N6 (VPWR) | VPWR
set p5 [dict get $sizes p5]
set keeper_n [dict get $sizes keeper_n]
set reach [expr {[lay::gate_inner p $p5] - $sleep_y}]
lassign [lay::fingers p $header 3 $p5 $logic $reach] p5_contacts p5_gates
set header_end [lindex $p5_contacts end]
set n6 [expr {$header + $to_gate + $keeper_length / 2.0}]
set n6_vpwr [expr {$n6 + $keeper_length / 2.0 + $to_gate}]
lay::strip n $header $n6_vpwr $keeper_n
lassign [lay::contact n $header $keeper_n] low
lay::contact n $n6_vpwr $keeper_n
tie $header $low [lindex [lay::licon_rows p $p5] end]
lay::via $header [lay::strap_y high]
lay::via [lindex $p5_contacts 2] [lay::strap_y high]
tie [lindex $p5_contacts 1] 3.0 [lay::height]
foreach x $p5_gates {
    hvt $x $logic p $p5
}

# the keeper's gate and drain reach VPWR through the header's last column
set y [n_pad_y $keeper_n]
lay::gate $n6 [lay::gate_end n $keeper_n] $y $keeper_length
lay::pad $n6 $y v
lay::li_line $y $n6 $header_end
tie $n6_vpwr 0.5 $y
tie $header_end [expr {$y - 0.085}] [lay::height]

# SLEEP joins P5X and the three P5 fingers in one poly bar, with the pin under the middle finger
lay::poly_bar $p5x_gate [lindex $p5_gates end] $sleep_y
set sleep_x [lindex $p5_gates 1]
lay::pad $sleep_x $sleep_y v

# footer of the retained rails, n: VGND | N5 | VGNDV | N5 | VGND, p: VGNDV | P6 (VGND) | VGND
set n5 [dict get $sizes n5]
set keeper_p [dict get $sizes keeper_p]
lassign [lay::fingers n $footer 2 $n5 $sleep_length] n5_contacts n5_gates
set vgndv_x [lindex $n5_contacts 1]
set p6 [expr {$vgndv_x + $to_gate + $hvt_length / 2.0}]
set p6_vgnd [expr {$p6 + $hvt_length / 2.0 + $to_gate}]
lay::strip p $vgndv_x $p6_vgnd $keeper_p
lassign [lay::contact p $vgndv_x $keeper_p] - high
lassign [lay::contact p $p6_vgnd $keeper_p] - vgnd_high
tie $vgndv_x 0.6 $high
lay::via $vgndv_x [lay::strap_y low]
tie [lindex $n5_contacts 0] 0 1.0
tie [lindex $n5_contacts 2] 0 1.0
tie $p6_vgnd 0 $vgnd_high
hvt $p6 $hvt_length p $keeper_p

set y [p_pad_y $keeper_p]
lay::gate $p6 $y [lay::gate_end p $keeper_p] $hvt_length
lay::pad $p6 $y v
lay::li_line $y $p6 $p6_vgnd

# SLEEPB joins N5X and both N5 fingers in a poly bar above the n strips; its pin, over the first
# N5 finger, rides up to the height of SLEEP's, where the router can land
foreach x $n5_gates {
    lay::gate $x [lay::gate_inner n $n5] $sleepb_y $sleep_length
}
lay::rect poly [expr {$n5x_gate - $sleep_length / 2.0}] [expr {$sleepb_y - $pad_half}] [expr {[lindex $n5_gates end] + $sleep_length / 2.0}] [expr {$sleepb_y + $pad_half}]
set sleepb_x [lindex $n5_gates 0]
lay::pad $sleepb_x $sleepb_y v
lay::li_riser $sleepb_x $sleepb_y 2.40

# a p strip that steps from the narrow to the logic width does so this far from the centre
# between a gate and the contact past it
set step [expr {$logic / 2.0 + [lay::rule poly_diff_spacing]}]
lassign [lay::strip_span p $plogic] wide_bottom

# clock inverter with a forced-stack pull-up, and the forced-stack clock buffer, retained:
# p: ckb CLK x1 CLK | VDD . ckb x2 ckb | ckp over n: ckb CLK | VDD . ckb y2 ckb | ckp. The pull-up's
# second gate reaches CLK's pad through a poly bar under the band, and ckb's column jogs over to
# its p contact above the track at ckb_hi. The pull-up is narrow, which keeps CLK's load near
# dff_1's, and the p strip steps out to the logic width from its VDD column on, clear of gate 1
set lay::column_base [expr {round($core2 / [lay::rule column_pitch])}]
lay::strip n [at2 0] [at2 7] $nlogic
lay::strip p [at2 -2] [at2 7] $pnarrow
lay::rect pdiff [expr {[at2 2] - 0.23 + $step}] $wide_bottom \
    [expr {[at2 7] + [lay::rule licon_size] / 2.0 + [lay::rule diff_licon_enclosure_end]}] [lay::rule pdiff_top]
lassign [lay::contact n [at2 0] $nlogic] - ckb_low
lassign [lay::contact p [at2 -2] $pnarrow] ckb_high
tie [at2 0] 0.4 2.6
lay::li_line 2.6 [at2 -2] [at2 0]
tie [at2 -2] 2.6 $ckb_high
lay::full_gate 1 $nlogic $pnarrow
lay::gate [at2 -1] $ckp_lo [lay::gate_end p $pnarrow]
lay::gate_pad [at2 1] [at2 2] $ckp_lo
lay::poly_bar [at2 -1] [at2 1] $ckp_lo
lay::strap_supply 2 $nlogic $pnarrow
lay::full_gate 4
lay::full_gate 6
lay::gate_pad [at2 4] [at2 3] $ckb_hi
lay::poly_bar [at2 3] [at2 6] $ckb_hi
lay::output 7
foreach k {-1 1} {
    hvt [at2 $k] $logic p $pnarrow
}
foreach k {4 6} {
    hvt [at2 $k] $logic p $plogic
}

# master feedback, slave input, slave feedback and the forced-stack slave inverter, retained:
# mb | m x5 CK5 | VDD | CK6 x6 m | sb | s x8 CK8 | VDD | sb x7 sb | s
# the slave input alone keeps the logic p width; its strip steps out clear of the next gates
# and its end columns take their licons in the narrow part
# CK6 and m sit off their columns toward x6, which has no contact, so that the wide p strip runs
# diff_poly_extension (poly.7) past both gates to its steps. The pads that CK6 shares with CK5
# move left to keep poly_spacing from m.
set nudge [lay::snap [expr {max(0.0, [lay::rule diff_poly_extension] - (2 * [lay::rule column_pitch] - $logic / 2.0 - $step))}]]
set ck6_x [expr {[at2 15] + $nudge}]
set m6_x [expr {[at2 17] - $nudge}]
set pad_wide [expr {$half_licon + [lay::rule poly_licon_enclosure_end]}]
set ck6_pad [lay::snap [expr {min([at2 15], $m6_x - $logic / 2.0 - [lay::rule poly_spacing] - $pad_wide)}]]
lay::strips 10 26 $nlogic $pnarrow
lay::rect pdiff [expr {[at2 14] - 0.23 + $step}] $wide_bottom [expr {[at2 18] + 0.23 - $step}] [lay::rule pdiff_top]
lay::output 10 $nlogic $pnarrow
lay::full_gate 11 $nlogic $pnarrow
lay::gate_pad [at2 11] [at2 12] $m_track
lay::split_gate 13 $lo $hi $nlogic $pnarrow
lay::strap_supply 14 $nlogic $pnarrow
lay::gate $ck6_x [lay::gate_end n $nlogic] $lo
lay::gate $ck6_x $hi [lay::gate_end p $plogic]
lay::gate_pad [at2 13] $ck6_pad $lo
lay::gate_pad [at2 13] $ck6_pad $hi
lay::li_riser [at2 14] $lo $ckp_lo
lay::li_riser [at2 14] $hi $ckb_hi
lay::gate $m6_x [lay::gate_end n $nlogic] [lay::gate_end p $plogic]
lay::gate_pad $m6_x [expr {[at2 17] - 0.115}] $m_track v
lay::output 18 $nlogic $pnarrow
lay::full_gate 19 $nlogic $pnarrow
lay::gate_pad [at2 19] [expr {[at2 19] + 0.115}] 1.50 v
lay::split_gate 21 $lo $hi $nlogic $pnarrow
lay::gate_pad [at2 21] [at2 21] $lo
lay::gate_pad [at2 21] [at2 21] $hi
lay::strap_supply 22 $nlogic $pnarrow
lay::full_gate 23 $nlogic $pnarrow
lay::full_gate 25 $nlogic $pnarrow
lay::gate_pad [at2 23] [expr {[at2 23] - 0.115}] 2.12 v
lay::poly_bar [at2 23] [at2 25] 2.12
lay::output 26 $nlogic $pnarrow
lay::li_line 1.50 [expr {[at2 19] + 0.115}] [at2 26]
lay::li_line 2.12 [at2 18] [expr {[at2 23] - 0.115}]
foreach k {11 13 19 21 23 25} {
    hvt [at2 $k] $logic p $pnarrow
}
foreach x [list $ck6_x $m6_x] {
    hvt $x $logic p $plogic
}

# output driver, retained: a forced-stack pull-up over one n device, VDD | sb x9 sb | Q over
# VDD | sb | Q
lay::strip n [at2 29] [at2 31] $nlogic
lay::strip p [at2 29] [at2 33] $plogic
lay::strap_supply 29
lay::full_gate 30
lay::gate [at2 32] [expr {$ckb_hi - 0.11}] [lay::gate_end p $plogic]
lay::gate_pad [at2 30] [at2 29] $ckb_hi
lay::poly_bar [at2 29] [at2 32] $ckb_hi
lay::contact n [at2 31] $nlogic
lassign [lay::contact p [at2 33] $plogic] - q_top
tie [at2 31] 0.4 1.0
lay::li_line 1.0 [at2 31] [at2 33]
lay::rect locali [expr {[at2 33] - 0.085}] 1.0 [expr {[at2 33] + 0.315}] $q_top
foreach k {30 32} {
    hvt [at2 $k] $logic p $plogic
}

# met1 tracks with their contacts; ckb dips under the clock inverter, so that a via to the CLK
# pin fits between it and m, and ckp hops over the SLEEP and SLEEPB pins for the same reason
set dip 0.82
set pin_y 2.40
set hop 2.78
set hop_left [expr {$sleep_x - 0.45}]
set hop_right [expr {$sleepb_x + 0.45}]
lay::m1_line $dip [at2 0] [at2 4]
lay::wire metal1 [at2 0] $dip [at2 0] $lo
lay::wire metal1 [at2 4] $dip [at2 4] $lo
foreach {y x1 x2} [list \
        $lo [at1 5] [at2 0] \
        $lo [at2 4] [at2 21] \
        $ckp_lo [at2 7] [at2 14] \
        $m_track [at1 8] [expr {[at2 17] - 0.115}] \
        $mb_track $mb_via [at2 10] \
        $ckb_hi [at2 0] [at2 14] \
        $ckb_hi [at2 18] [at2 29] \
        $hi [at1 5] $hop_left \
        $hop $hop_left $hop_right \
        $hi $hop_right [at2 21]] {
    lay::m1_line $y $x1 $x2
}
lay::wire metal1 $hop_left $hi $hop_left $hop
lay::wire metal1 $hop_right $hi $hop_right $hop
foreach {x y} [list \
        [at1 5] $lo [at2 0] $lo [at2 21] $lo \
        [at2 7] $ckp_lo [at2 14] $ckp_lo \
        [at1 8] $m_track [at2 12] $m_track [expr {[at2 17] - 0.115}] $m_track \
        [at2 10] $mb_track \
        [at2 0] $ckb_hi [at2 3] $ckb_hi [at2 14] $ckb_hi \
        [at2 18] $ckb_hi [at2 29] $ckb_hi \
        [at1 5] $hi [at2 7] $hi [at2 21] $hi] {
    lay::via $x $y
}

# straps: the collapsing rails run from the master to their switches, the retained rails from
# their switches to the output driver
lay::strap high [at1 6] $switches
lay::strap low [at1 6] $switches
lay::strap high $header [at2 29]
lay::strap low $vgndv_x [at2 29]

# one hvtp block from just past the master's svt pfets to the right edge, reaching the VPWR edge,
# so that abutted and flipped neighbours merge with it or keep clear of it
set enclose [lay::rule nwell_pdiff_enclosure]
set bottom [expr {[lay::rule pdiff_top] - max($p5x, $p5, $keeper_p, $plogic) - $enclose}]
lay::hint HVTP [expr {[at1 7] + $logic / 2.0 + $enclose}] $bottom [expr {$sites * [lay::rule site_width]}] [lay::height]

# pins, in the symbol's order
set half_li 0.085
lay::pin CLK locali [expr {[at2 2] - $half_li}] [expr {$ckp_lo - $half_li}] [expr {[at2 2] + $half_li}] [expr {$ckp_lo + $half_li}] input signal
lay::pin D locali [expr {[at1 5] - $half_li}] 1.445 [expr {[at1 5] + $half_li}] 1.615 input signal
lay::pin SLEEP locali [expr {$sleep_x - $half_li}] [expr {$pin_y - $half_li}] [expr {$sleep_x + $half_li}] [expr {$pin_y + $half_li}] input signal
lay::pin SLEEPB locali [expr {$sleepb_x - $half_li}] [expr {$pin_y - $half_li}] [expr {$sleepb_x + $half_li}] [expr {$pin_y + $half_li}] input signal
lay::pin Q locali [expr {[at2 33] + 0.145}] 1.445 [expr {[at2 33] + 0.315}] 1.615 output signal
lay::supply_ports

# internal rails, labelled for probes
foreach {name x y} [list VVDD $header 1.5 VGNDV $vgndv_x 1.3 VVDDX $switches 3.2 VGNDX $switches 0.8] {
    lay::box_um [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    label $name FreeSans 0.1um 0 0 0 c locali
}

lay::cell_end $outdir
