set platform [file join $::env(FLOW_HOME) platforms sky130hd]
set out build/block
file mkdir $out
set started [clock milliseconds]

proc step {name script} {
    puts "flow: $name"
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "flow: $name failed: $message"
        exit 1
    }
}

step read {
    read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
    read_lef build/layout/lef/mistack_site.lef
    foreach lef [lsort [glob build/layout/lef/mistack_*.lef]] {
        if {[file tail $lef] ne "mistack_site.lef"} {
            read_lef $lef
        }
    }
    read_verilog block/shift32.v
    link_design shift32
}

step floorplan {
    initialize_floorplan -site mistack_site -utilization 65 -aspect_ratio 1.0 -core_space 4.08
    source [file join $platform make_tracks.tcl]
    place_pins -hor_layers met3 -ver_layers met2
}

# tapcell puts taps twice its distance apart in a row, the next row staggered by the distance, so
# every cell is within 9 um of a well tie along its row. The stretch between two taps then holds one
# retention flop (17.02 um) and a site; at 14 um the 27.5 um stretches still held one flop each, and
# at 65% utilisation there were fewer stretches than flops
step taps {
    tapcell -distance 9 -tapcell_master mistack_tap_1
}

step power {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name grid -pins met5
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
    add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
    add_pdn_connect -grid grid -layers {met1 met4}
    add_pdn_connect -grid grid -layers {met4 met5}
    pdngen
}

step place {
    global_placement -density 0.7
    detailed_placement -max_displacement {200 20}
    filler_placement {mistack_fill_2 mistack_fill_1}
    check_placement -verbose
}

step route {
    set_routing_layers -signal met1-met5
    global_route
    detailed_route -output_drc $out/route_drc.rpt -verbose 0
}

step write {
    write_db $out/shift32.odb
    write_def $out/shift32.def
    write_verilog $out/shift32.v
}

report_design_area
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "flow: done in %.1f s" $seconds]
