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

# A test file that stops with an error must fail the run too. runAllTests
# reports such files only in its output, so the output goes through a file.
set channel [file tempfile logName]
close $channel
configure -outfile $logName
runAllTests
set channel [open $logName]
set report [read $channel]
close $channel
file delete $logName
puts -nonewline $report

if {[string match "*Test file error:*" $report]
        || [string match "*Test files exiting with errors*" $report]} {
    puts stderr "a test file stopped with an error"
    exit 1
}
if {![regexp {Total\s+([0-9]+)} $report -> total] || $total == 0} {
    puts stderr "no test ran"
    exit 1
}
if {$::failed > 0} {
    puts stderr "$::failed test(s) failed"
    exit 1
}
