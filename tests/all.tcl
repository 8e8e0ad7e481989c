package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# a summary line that CI can read, then a failing exit on any failure
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::summary [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests
lassign $::summary passed failed skipped
puts "tcl: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
