# ------------------------------------------------------------------
# cpu_seconds.test  CPU time of the ngspice ancestor
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cpu_seconds.tcl]
set root [file join $here cases proc]

# Process 300 is a tclsh under a shell under ngspice (250 + 50 ticks)
test cpu-known-answer {user and system ticks over the tick rate} -body {
    cpu_seconds $root 300 100
} -result 3.0

test cpu-tick-rate {the tick rate divides, not multiplies} -body {
    cpu_seconds $root 300 200
} -result 1.5

test cpu-direct {the ngspice process itself} -body {
    cpu_seconds $root 100 100
} -result 3.0

test cpu-no-ngspice {an ancestry without ngspice fails} -body {
    cpu_seconds $root 400 100
} -returnCodes error -match glob -result "no ngspice process*"

test cpu-garbled {a status line without a command name fails} -body {
    cpu_seconds $root 500 100
} -returnCodes error -match glob -result "unreadable process status*"

test cpu-missing {a missing process fails} -body {
    cpu_seconds $root 999 100
} -returnCodes error -match glob -result "*no such file*"

# Process 600 used 40 + 10 ticks itself and its children 300 + 50
test cpu-children {own and waited-for children's ticks} -body {
    process_cpu_seconds $root 600 100
} -result 4.0

test cpu-children-garbled {an unreadable child time fails} -body {
    process_cpu_seconds $root 700 100
} -returnCodes error -match glob -result "unreadable CPU times*"

cleanupTests
