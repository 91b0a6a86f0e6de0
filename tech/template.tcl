# rule table of the mistack row template, in um unless a name says otherwise

namespace eval template {
    variable table {
        grid                    0.005

        site_width              0.46
        track_pitch             0.34
        track_offset            0.17
        tracks                  12
        cell_height             4.08
        pin_pitch               0.46
        pin_offset              0.23
        column_pitch            0.23

        rail_width              0.48
        rail_li_width           0.17
        rail_mcon_pitch         0.46
        strap_width             0.23

        nwell_bottom            2.04
        nwell_overhang          0.19
        implant_edge            2.04

        ndiff_bottom            0.235
        pdiff_top               3.845
        n_finger_max            1.465
        p_finger_max            1.625

        logic_length            0.15
        sleep_nfet_length       0.50
        logic_nfet_width        0.45
        logic_pfet_width        0.90
        min_width               0.42

        poly_width              0.15
        poly_spacing            0.21
        poly_endcap             0.13
        poly_diff_spacing       0.075
        diff_poly_extension     0.25
        diff_spacing            0.27
        diff_edge_margin        0.135
        licon_size              0.17
        licon_spacing           0.17
        diff_licon_enclosure    0.04
        diff_licon_enclosure_end 0.06
        tap_licon_enclosure_end 0.12
        tap_min_area            0.0701
        poly_licon_enclosure    0.05
        poly_licon_enclosure_end 0.08
        licon_gate_spacing      0.055
        pcon_diff_spacing       0.19
        pcon_pdiff_spacing      0.235
        li_width                0.17
        li_spacing              0.17
        li_licon_enclosure_end  0.08
        mcon_size               0.17
        mcon_spacing            0.19
        m1_width                0.14
        m1_spacing              0.14
        m1_mcon_enclosure       0.03
        m1_mcon_enclosure_end   0.06
        nwell_pdiff_enclosure   0.18
        nwell_ndiff_spacing     0.34
        hvtp_spacing            0.38
        hvtp_edge_inset         0.38
        hvtp_gate_enclosure     0.18
        hvt_pdiff_top           3.52
        hvt_p_finger_max        1.30
        implant_diff_enclosure  0.125
        implant_width           0.38

        gmin                    1e-15

        slew_1                  0.01
        slew_2                  0.023
        slew_3                  0.053
        slew_4                  0.122
        slew_5                  0.282
        slew_6                  0.651
        slew_7                  1.5
        load_1                  0.5
        load_2                  1.3
        load_3                  3.4
        load_4                  9.0
        load_5                  23.6
        load_6                  61.8
        load_7                  162.0
        constraint_slew_1       0.01
        constraint_slew_2       0.5
        constraint_slew_3       1.5
        recovery_floor          0.0
        recovery_lag            2.0
        recovery_high           5.0
        recovery_tolerance      0.1
    }
}

# kit rule names of the less obvious entries
#   strap_width              met1 of a virtual rail beside its real one, wide enough for mcon landings
#   diff_edge_margin         half of difftap.3, so abutted strips keep 0.27
#   diff_licon_enclosure_end licon.5c, taken along the strip
#   tap_licon_enclosure_end  licon.7
#   tap_min_area             nsd.10b and psd.10b, um2
#   poly_licon_enclosure_end licon.8a
#   licon_gate_spacing       licon.11
#   pcon_diff_spacing        licon.14
#   pcon_pdiff_spacing       licon.9 with psdm.5a, for a poly contact beside p diffusion
#   li_licon_enclosure_end   li.5
#   m1_mcon_enclosure_end    m1.5
#   nwell_pdiff_enclosure    nwell.5a (difftap.8)
#   nwell_ndiff_spacing      difftap.9
#   implant_diff_enclosure   nsd.5a and psd.5a
#   implant_width            nsdm.2 and psdm.2, also the strip of a tap's rail edges
#   n_finger_max             nwell_bottom - nwell_ndiff_spacing - ndiff_bottom
#   p_finger_max             pdiff_top - nwell_pdiff_enclosure - nwell_bottom
#   hvtp_spacing             hvtp.2, also hvtp.1's width
#   hvtp_edge_inset          hvtp.2: a forced-stack cell keeps its hvtp this far inside each edge,
#                            because the retention flop's block reaches its VPWR and right edges
#   hvtp_gate_enclosure      hvtp.3
#   hvt_pdiff_top            cell_height - hvtp_edge_inset - hvtp_gate_enclosure, the p strips of a
#                            cell with hvt pull-ups
#   hvt_p_finger_max         hvt_pdiff_top - nwell_pdiff_enclosure - nwell_bottom
#   gmin                     siemens, in every deck, bench and [spice] options
#   slew_N, load_N           characterisation grid, 20% to 80% input slew in ns and load in fF
#   constraint_slew_N        data and clock slews of the setup and hold tables, ns
#   recovery_floor           least CLK recovery time that the wake search tries, ns
#   recovery_lag             delay of SLEEPB's rise after SLEEP's fall in the late wake case, ns
#   recovery_high            CLK high phase after the wake edge, at whose end Q is read, ns
#   recovery_tolerance       share of vdd within which a captured Q must sit of its rail

proc template::check {table} {
    if {[catch {dict size $table}]} {
        error "rule table: not a list of names and values"
    }
    dict for {name value} $table {
        if {![string is double -strict $value]} {
            error "rule table: $name is not a number ($value)"
        }
    }

    # entries that follow from others must agree with them
    set derived {
        cell_height  {$tracks * $track_pitch}
        n_finger_max {$nwell_bottom - $nwell_ndiff_spacing - $ndiff_bottom}
        p_finger_max {$pdiff_top - $nwell_pdiff_enclosure - $nwell_bottom}
        hvtp_edge_inset {$hvtp_spacing}
        hvt_pdiff_top {$cell_height - $hvtp_edge_inset - $hvtp_gate_enclosure}
        hvt_p_finger_max {$hvt_pdiff_top - $nwell_pdiff_enclosure - $nwell_bottom}
    }
    dict for {name formula} $derived {
        foreach used [regexp -all -inline {\$[a-z_]+} $formula] {
            set used [string range $used 1 end]
            if {![dict exists $table $used]} {
                error "rule table: no entry $used"
            }
            set $used [dict get $table $used]
        }
        if {![dict exists $table $name]} {
            error "rule table: no entry $name"
        }
        if {abs([dict get $table $name] - [expr $formula]) > 1e-9} {
            error "rule table: $name is [dict get $table $name], expected [format %.10g [expr $formula]]"
        }
    }
    return $table
}

proc template::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "rule table: no entry $name"
    }
    return [dict get $table $name]
}

proc template::require {names} {
    variable table
    foreach name $names {
        if {![dict exists $table $name]} {
            error "rule table: no entry $name"
        }
    }
}

template::check $template::table
