# the flip-flop core shared by mistack_dff_1 and the retention flops
#
# four strips, left to right:
#   master input and inverter   mb | D x3 CK3 | VDD | mb | m
#   clock inverters              ckb | CLK | VDD . ckb | ckp
#   feedback, slave, slave fb    mb | m x5 CK5 | VDD | CK6 x6 m | sb | s x8 CK8 | VDD | sb | s
#   output driver                VDD | sb | Q
# clocked inverters keep their clock device on the supply side; a split clock gate carries
# one phase on its n half and the other on its p half
#
# band wiring: met1 tracks at 0.96 ckb, 1.29 ckp, 1.625 m, 1.955 mb, 2.29 ckb, 2.62 ckp (sb after
# the second ckb track ends); pads of the split gates sit on the outer two, the closest that
# licon.14 and licon.9 allow to the strips, so the tracks are 0.33 apart and contacts on
# neighbouring tracks are kept two columns apart

namespace eval flop {
    variable pins {}
}

proc flop::at {index} {lay::col $index}
proc flop::at_left {index} {expr {[lay::col $index] - 0.115}}
proc flop::at_right {index} {expr {[lay::col $index] + 0.115}}

# draws the core from column 2 + base; supply is the command that ties a source column.
# The pin shapes of CLK, D and Q are left in flop::pins for the cell to label in its order.
proc flop::core {base supply} {
    variable pins
    set lay::column_base $base
    set lo 0.96
    set hi 2.62
    set ckp_lo 1.29
    set m_track 1.625
    set mb_track 1.955
    set ckb_hi 2.29

    # master input and inverter
    lay::strips 2 8
    lay::output 2
    lay::full_gate 3
    lay::gate_pad [flop::at 3] [flop::at 4] 1.53
    lay::split_gate 5 $lo $hi
    lay::gate_pad [flop::at 5] [flop::at 5] $lo
    lay::gate_pad [flop::at 5] [flop::at 5] $hi
    $supply 6
    lay::full_gate 7
    lay::gate_pad [flop::at 7] [flop::at_left 7] $mb_track v
    lay::output 8

    # D pin reaches the li1 grid line at column 5
    lay::li_line 1.53 [flop::at 4] [flop::at 5]

    # mb across the input stage in li1, then up to its met1 track
    lay::li_line $mb_track [flop::at 2] [flop::at_left 7]
    set mb_via [expr {[flop::at 5] + 0.15}]
    lay::via $mb_via $mb_track

    # clock inverters, the supply column widened so both pads clear the other gate
    lay::strips 11 16
    lay::output 11
    lay::full_gate 12
    lay::gate_pad [flop::at 12] [flop::at 13] $ckp_lo
    $supply 13
    lay::full_gate 15
    lay::gate_pad [flop::at 15] [flop::at 14] $ckb_hi
    lay::output 16

    # master feedback, slave input, slave feedback and slave inverter
    lay::strips 19 33
    lay::output 19
    lay::full_gate 20
    lay::gate_pad [flop::at 20] [flop::at 21] $m_track
    lay::split_gate 22 $lo $hi
    $supply 23
    lay::split_gate 24 $lo $hi
    lay::gate_pad [flop::at 22] [flop::at 24] $lo
    lay::gate_pad [flop::at 22] [flop::at 24] $hi
    lay::li_riser [flop::at 23] $lo $ckp_lo
    lay::li_riser [flop::at 23] $hi $ckb_hi
    lay::full_gate 26
    lay::gate_pad [flop::at 26] [flop::at_left 26] $m_track v
    lay::output 27
    lay::full_gate 28
    lay::gate_pad [flop::at 28] [flop::at_right 28] 1.50 v
    lay::split_gate 30 $lo $hi
    lay::gate_pad [flop::at 30] [flop::at 30] $lo
    lay::gate_pad [flop::at 30] [flop::at 30] $hi
    $supply 31
    lay::full_gate 32
    lay::gate_pad [flop::at 32] [flop::at_left 32] 2.12 v
    lay::output 33

    # s back to its feedback gate and sb on to the slave inverter, both in li1
    lay::li_line 1.50 [flop::at_right 28] [flop::at 33]
    lay::li_line 2.12 [flop::at 27] [flop::at_left 32]

    # output driver
    lay::strips 36 38
    $supply 36
    lay::full_gate 37
    lay::gate_pad [flop::at 37] [flop::at 36] $ckb_hi
    lay::output 38
    lay::rect locali [expr {[flop::at 38] - 0.085}] 1.0 [expr {[flop::at 38] + 0.315}] 3.0

    # met1 tracks with their contacts
    # ckb dips under the clock inverters, so that a via to the CLK pin fits between it and m
    set dip 0.82
    lay::m1_line $dip [flop::at 11] [flop::at 15]
    lay::wire metal1 [flop::at 11] $dip [flop::at 11] $lo
    lay::wire metal1 [flop::at 15] $dip [flop::at 15] $lo
    foreach {y x1 x2} [list \
            $lo [flop::at 5] [flop::at 11] \
            $lo [flop::at 15] [flop::at 30] \
            $ckp_lo [flop::at 16] [flop::at 23] \
            $m_track [flop::at 8] [flop::at_left 26] \
            $mb_track $mb_via [flop::at 19] \
            $ckb_hi [flop::at 11] [flop::at 23] \
            $ckb_hi [flop::at 27] [flop::at 36] \
            $hi [flop::at 5] [flop::at 30]] {
        lay::m1_line $y $x1 $x2
    }
    foreach {x y} [list \
            [flop::at 5] $lo [flop::at 11] $lo [flop::at 30] $lo \
            [flop::at 16] $ckp_lo [flop::at 23] $ckp_lo \
            [flop::at 8] $m_track [flop::at 21] $m_track [flop::at_left 26] $m_track \
            [flop::at 19] $mb_track \
            [flop::at 11] $ckb_hi [flop::at 14] $ckb_hi [flop::at 23] $ckb_hi \
            [flop::at 27] $ckb_hi [flop::at 36] $ckb_hi \
            [flop::at 5] $hi [flop::at 16] $hi [flop::at 30] $hi] {
        lay::via $x $y
    }

    # pin shapes
    set pins [dict create \
        CLK [list [expr {[flop::at 13] - 0.085}] [expr {$ckp_lo - 0.085}] [expr {[flop::at 13] + 0.085}] [expr {$ckp_lo + 0.085}]] \
        D [list [expr {[flop::at 5] - 0.085}] 1.445 [expr {[flop::at 5] + 0.085}] 1.615] \
        Q [list [expr {[flop::at 38] + 0.145}] 1.445 [expr {[flop::at 38] + 0.315}] 1.615]]
    set lay::column_base 0
}

proc flop::pin {name class} {
    variable pins
    lay::pin $name locali {*}[dict get $pins $name] $class signal
}
