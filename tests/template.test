package require tcltest 2
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set table_file [file join $root tech template.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# sources the rule table, after an edit of its text when one is given, then the layout
# library, in a fresh interpreter
proc load_edited {{pattern ""} {replacement ""}} {
    global root table_file
    set text [read_text $table_file]
    set edited [regsub -line $pattern $text $replacement]
    if {$pattern ne "" && $edited eq $text} {
        error "edit $pattern matched nothing"
    }
    set copy [makeFile $edited template.tcl]
    set child [interp create]
    try {
        $child eval [list source $copy]
        foreach part {base devices columns} {
            $child eval [list source [file join $root layout $part.tcl]]
        }
        return loaded
    } finally {
        interp delete $child
        removeFile template.tcl
    }
}

test template-1 {the committed table loads with every entry the layout library needs} {
    load_edited
} loaded

test template-2 {a missing entry that only the layout library uses is refused} -body {
    load_edited {^\s+nwell_bottom\s+.*$} {}
} -returnCodes error -match glob -result {*no entry nwell_bottom*}

test template-3 {a missing entry of a derived check is refused} -body {
    load_edited {^\s+tracks\s+.*$} {}
} -returnCodes error -match glob -result {*no entry tracks*}

test template-4 {a value with a unit is not a number} -body {
    load_edited {^(\s+site_width\s+)0\.46$} {\10.46um}
} -returnCodes error -match glob -result {*site_width is not a number*}

test template-5 {an empty value is refused} -body {
    load_edited {^(\s+gmin\s+)1e-15$} {\1{}}
} -returnCodes error -match glob -result {*gmin is not a number*}

test template-6 {a largest finger one grid step past its derivation is refused} -body {
    load_edited {^(\s+p_finger_max\s+)1\.625$} {\11.63}
} -returnCodes error -match glob -result {*p_finger_max is 1.63, expected 1.625*}

test template-9 {a forced-stack strip top one grid step past its derivation is refused} -body {
    load_edited {^(\s+hvt_pdiff_top\s+)3\.52$} {\13.525}
} -returnCodes error -match glob -result {*hvt_pdiff_top is 3.525, expected 3.52*}

test template-10 {a forced-stack largest finger one grid step past its derivation is refused} -body {
    load_edited {^(\s+hvt_p_finger_max\s+)1\.30$} {\11.305}
} -returnCodes error -match glob -result {*hvt_p_finger_max is 1.305, expected 1.3*}

test template-7 {a height that is not twelve tracks is refused} -body {
    load_edited {^(\s+cell_height\s+)4\.08$} {\14.42}
} -returnCodes error -match glob -result {*cell_height is 4.42*}

test template-8 {asking for an entry that does not exist fails} -body {
    source $table_file
    template::get nokit_rule
} -returnCodes error -result {rule table: no entry nokit_rule}

cleanupTests
