package require tcltest 2.5
namespace import tcltest::*

# count every file's results before tcltest resets them
set passed 0
set failed 0
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsOnce
proc ::tcltest::cleanupTests {args} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::cleanupTestsOnce {*}$args]
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
