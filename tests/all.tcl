# Test runner

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -verbose {start pass error} {*}$argv

# Keep the totals that runAllTests adds up from every test file
trace add execution ::tcltest::cleanupTests enter {apply {{command operation} {
    array set ::totals [array get ::tcltest::numTests]
}}}

set failed_files [tcltest::runAllTests]

set passed [expr {[info exists ::totals(Passed)] ? $::totals(Passed) : 0}]
set failed [expr {[info exists ::totals(Failed)] ? $::totals(Failed) : 0}]
if {$failed_files && $failed == 0} {
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
