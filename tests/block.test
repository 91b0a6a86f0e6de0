package require tcltest 2
namespace import tcltest::*

set block_root [file normalize [file join [file dirname [info script]] ..]]
set block_cases [file join $block_root tests cases block]
set block_check [file join $block_root block check.tcl]

source $block_check

# the case views are searched after views/verilog, so a committed isonand_1 view takes precedence
# returns {exit-status stdout stderr}
proc block_run {netlist {config mistack.toml}} {
    global block_cases block_check
    set errors [file join [temporaryDirectory] block.stderr]
    set status 0
    if {[catch {
        exec tclsh $block_check [file join $block_cases $config] [file join $block_cases $netlist] \
            [file join $block_cases views] 2> $errors
    } output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors r]
    set stderr [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $stderr]
}

# config

test block-config-1 {row cells come from the library table only} -body {
    check::row_cells [file join $block_cases mistack.toml]
} -result {mistack_buf_2 mistack_dff_1 mistack_dff_ds_1 mistack_fill_1 mistack_tap_1}

test block-config-2 {an empty cells list fails} -body {
    block_run clean.v empty.toml
} -match glob -result {1 {} {check: *empty.toml: the cells list is empty}}

# clean netlists

test block-clean-1 {a dff_ds_1 chain with bus nets, comments and empty instances} -body {
    block_run clean.v
} -result {0 {check: clean uses 5 row cells; 2 dff_ds_1 Q nets, every load allowed} {}}

test block-clean-2 {a dff_ds_1 Q may drive an isolation cell's A} -body {
    block_run iso_a.v
} -result {0 {check: iso_a uses 5 row cells; 1 dff_ds_1 Q nets, every load allowed} {}}

# loads of a dff_ds_1 Q

test block-load-1 {a dff_1 reading a dff_ds_1 Q fails} -body {
    block_run dff_reader.v
} -result {1 {} {check: instance reader: mistack_dff_1 pin D reads net held from keep.Q; only a mistack_dff_ds_1 D or mistack_isonand_1 A may}}

test block-load-2 {a buffer reading a dff_ds_1 Q fails} -body {
    block_run buf_reader.v
} -result {1 {} {check: instance driver: mistack_buf_2 pin A reads net held from keep.Q; only a mistack_dff_ds_1 D or mistack_isonand_1 A may}}

test block-load-3 {a dff_ds_1 Q on an isolation cell's SLEEPB fails} -body {
    block_run iso_sleepb.v
} -result {1 {} {check: instance isolate: mistack_isonand_1 pin SLEEPB reads net held from keep.Q; only a mistack_dff_ds_1 D or mistack_isonand_1 A may}}

# row cells and unreadable netlists

test block-cell-1 {a missing row cell fails} -body {
    block_run missing_cell.v
} -result {1 {} {check: row cell mistack_fill_1 has no instance}}

test block-read-1 {a missing netlist fails} -body {
    block_run nothere.v
} -match glob -result {1 {} {check: couldn't open "*nothere.v": no such file or directory}}

test block-read-2 {a garbled instance line fails} -body {
    block_run garbled.v
} -result {1 {} {check: instance last: cannot read "mistack_dff_1 last (.CLK(clk_buf) .D(d), .Q(q))"}}

# the block itself

test block-real-1 {the shift32 netlist passes with the project's configuration} -body {
    global block_check
    set root [file normalize [file join [file dirname $block_check] ..]]
    exec tclsh $block_check [file join $root signoff mistack.toml] [file join $root block shift32.v]
} -result {check: shift32 uses 11 row cells; 32 dff_ds_1 Q nets, every load allowed}

file delete -force [file join [temporaryDirectory] block.stderr]
cleanupTests
