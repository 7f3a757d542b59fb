# ------------------------------------------------------------------
# all.tcl  runs every tcltest file of the project
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# A failed test must fail the run
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
set ::failed 0
runAllTests
if {$::failed > 0} {
    puts stderr "$::failed test(s) failed"
    exit 1
}
