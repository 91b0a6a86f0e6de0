package require tcltest 2

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
tcltest::configure {*}$argv
file mkdir [tcltest::configure -tmpdir]

# runAllTests returns normally whatever failed; in one process the counts add up across
# files, so the last file's cleanup holds the totals
set totals {0 0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {[file extension [info script]] eq ".test"} {
        set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    }
}
set broken [tcltest::runAllTests]

# a file that stopped with an error counts as one more failure
lassign $totals passed failed skipped
if {$broken && $failed == 0} {
    incr failed
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
