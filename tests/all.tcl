# Runs every tcltest file in this folder; exits non-zero on any failure.
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::failed 1
    }
}
tcltest::runAllTests
exit $failed
