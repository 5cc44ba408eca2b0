package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1 -verbose e

# tcltest's totals run on across the files of one process
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
