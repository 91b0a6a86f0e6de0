package require tcltest 2
namespace import tcltest::*

set cdl_root [file normalize [file join [file dirname [info script]] ..]]
set cdl_kit_rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set cdl_count 0

# runs the step with HOME set to a new empty folder; returns {exit-code output home outdir}
proc cdl_run {args} {
    global cdl_root cdl_count
    set scratch [file join [temporaryDirectory] cdl [incr cdl_count]]
    file delete -force $scratch
    set home [file join $scratch home]
    set outdir [file join $scratch out]
    file mkdir $home
    set code [catch {
        exec env -u XSCHEM_USER_LIBRARY_PATH HOME=$home \
            tclsh [file join $cdl_root flow cdl.tcl] -out $outdir {*}$args 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output $home $outdir]
}

proc cdl_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# subckt names, ports of the first one and the device count
proc cdl_summary {path} {
    set names {}
    set ports {}
    set devices 0
    foreach line [split [cdl_read $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {
                lappend names [lindex $fields 1]
                if {[llength $names] == 1} {
                    set ports [lrange $fields 2 end]
                }
            }
            x* - m* { incr devices }
        }
    }
    return [list $names $ports $devices]
}

# a failure is a non-zero exit with one message line naming the cell
proc cdl_refused {result cell} {
    lassign $result code output
    expr {$code != 0 && [llength [split [string trim $output] \n]] == 1
          && [string match "cdl: $cell: *" $output]}
}

# built netlists
foreach {index cell ports devices} {
    1 mistack_tap_1 {VPWR VGND} 0
    2 mistack_fill_1 {VPWR VGND VPB VNB} 0
    3 mistack_fill_2 {VPWR VGND VPB VNB} 0
    4 mistack_dff_1 {CLK D Q VPWR VGND VPB VNB} 26
    5 mistack_dff_ds_1 {CLK D SLEEP SLEEPB Q VPWR VGND VPB VNB} 38
    6 mistack_inv_1 {A Y VPWR VGND VPB VNB} 4
    7 mistack_buf_2 {A X VPWR VGND VPB VNB} 12
    8 mistack_buf_4 {A X VPWR VGND VPB VNB} 20
    9 mistack_tiehi {HI VPWR VGND VPB VNB} 2
    10 mistack_tielo {LO VPWR VGND VPB VNB} 2
    11 mistack_isonand_1 {A SLEEPB Y VPWR VGND VPB VNB} 4
} {
    test cdl-1.$index "$cell netlists with an empty HOME" -body {
        lassign [cdl_run $cell] code output home outdir
        set netlist [file join $outdir $cell.cdl]
        list $code $output [cdl_summary $netlist] [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $home .* *] {^\.\.?$}]
    } -result [list 0 {} [list [list $cell] $ports $devices] {}]
}

test cdl-3.1 "an xschemrc without the kit symbol path is refused" -body {
    set text [cdl_read $cdl_kit_rc]
    set removed 0
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\s*append\s+XSCHEM_LIBRARY_PATH\s+:(\[file dirname \[info script\]\]|\$\{PDK_ROOT\}/\$\{PDK\}/libs.tech/xschem)\s*$} $line]} {
            incr removed
        } else {
            lappend kept $line
        }
    }
    set rcfile [makeFile [join $kept \n] nokit_xschemrc]
    set result [cdl_run -rcfile $rcfile mistack_dff_1]
    list $removed [regexp -all {libs\.tech/xschem\s*$} [join $kept \n]] [cdl_refused $result mistack_dff_1] \
        [string match {*IS MISSING*} [lindex $result 1]] [file exists [file join [lindex $result 3] mistack_dff_1.cdl]]
} -result {2 0 1 1 0}

test cdl-4.1 "a schematic with a damaged record is refused" -body {
    set result [cdl_run -sch [file join $cdl_root tests cases garbled mistack_garbled.sch]]
    list [cdl_refused $result mistack_garbled] [file exists [file join [lindex $result 3] mistack_garbled.cdl]]
} -result {1 0}

test cdl-4.2 "a truncated schematic is refused" -body {
    set folder [file join [temporaryDirectory] cdl truncated]
    file delete -force $folder
    file mkdir $folder
    set source [file join $cdl_root cells dff_1 mistack_dff_1]
    set channel [open [file join $folder mistack_dff_1.sch] w]
    puts -nonewline $channel [string range [cdl_read $source.sch] 0 end-60]
    close $channel
    file copy $source.sym $folder
    cdl_refused [cdl_run -sch [file join $folder mistack_dff_1.sch]] mistack_dff_1
} -result 1

test cdl-5.1 "an unknown cell name is refused" -body {
    cdl_refused [cdl_run mistack_nosuch_1] mistack_nosuch_1
} -result 1

test cdl-5.2 "a schematic without a symbol is refused" -body {
    set folder [file join [temporaryDirectory] cdl nosymbol]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cdl_root cells tap_1 mistack_tap_1.sch] $folder
    set result [cdl_run -sch [file join $folder mistack_tap_1.sch]]
    list [cdl_refused $result mistack_tap_1] [string match {*no symbol*} [lindex $result 1]]
} -result {1 1}

test cdl-5.3 "a symbol whose pins differ from the schematic is refused" -body {
    set folder [file join [temporaryDirectory] cdl pins]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cdl_root cells tap_1 mistack_tap_1.sch] $folder
    file copy [file join $cdl_root cells fill_1 mistack_fill_1.sym] [file join $folder mistack_tap_1.sym]
    cdl_refused [cdl_run -sch [file join $folder mistack_tap_1.sch]] mistack_tap_1
} -result 1

file delete -force [file join [temporaryDirectory] cdl]
cleanupTests
