# clock skew and the hold and setup between the block's flops at both corners, from the routed
# block's extracted wiring; active mode only, so SLEEP is held low. SIN and SOUT are left
# unconstrained: their timing belongs to whatever drives and reads the block
set platform [file join $::env(FLOW_HOME) platforms sky130hd]
set out build/block

proc step {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "timing: $name failed: $message"
        exit 1
    }
}

step read {
    define_corners tt ss
    read_liberty -corner tt build/char/lib/mistack_tt_025C_1v80.lib
    read_liberty -corner ss build/char/lib/mistack_ss_100C_1v60.lib
    read_db $out/shift32.odb
}

step constraints {
    create_clock -name clock -period 20 [get_ports CLK]
    set_propagated_clock [all_clocks]
    set_case_analysis 0 [get_ports SLEEP]
}

step extract {
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
}

step report {
    foreach corner {tt ss} {
        puts "timing: corner $corner"
        report_clock_skew -hold -scenes $corner -digits 4
        foreach check {min max} {
            report_checks -path_delay $check -scenes $corner -from [all_registers] -to [all_registers] -digits 4
        }
    }
}
