# ------------------------------------------------------------------
# logic_sim.test  counts of the logic benches in Icarus
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts logic_sim.tcl]
set cases [file join $here cases logic]

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------

test counts-known {counts as printed, failure lines left aside} -body {
    set figures [logic_figures [case known.log] {failures cycles}]
    list [dict get $figures failures] [dict get $figures cycles] [dict get $figures checks]
} -result {3 576 1014}

test counts-missing {a missing count fails} -body {
    logic_figures [case missing.log] failures
} -returnCodes error -result {no failures in the run}

test counts-garbled {a count that is not a whole number fails} -body {
    logic_figures [case garbled.log] failures
} -returnCodes error -result {unreadable count: failures = 3.5}

test counts-unchecked {a bench that made no check fails} -body {
    logic_figures [case unchecked.log] failures
} -returnCodes error -result {the bench made no check}

test counts-twice {a count printed twice fails} -body {
    logic_figures [case twice.log] failures
} -returnCodes error -result {failures printed twice}

test counts-error {an error line fails} -body {
    logic_figures [case said.log] failures
} -returnCodes error -result {error: the bench lost its clock}

# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

# WRITE of both stand-in controls is undriven at each of the 13 checks
test reset-known {the reset test counts an undriven output} -setup {
    set folder [makeDirectory reset_stub]
} -body {
    set output [logic_simulate $folder ctrl_reset_tb \
        [list [file join $root model ctrl_reset_tb.sv] [file join $cases ctrl_stub.sv]]]
    set figures [logic_figures $output unknown_outputs]
    list [dict get $figures unknown_outputs] [dict get $figures checks]
} -cleanup {
    removeDirectory reset_stub
} -result {26 364}

test reset-real {the control itself leaves no output unknown} -setup {
    set folder [makeDirectory reset_real]
} -body {
    set output [logic_simulate $folder ctrl_reset_tb \
        [list [file join $root model ctrl_reset_tb.sv] [file join $root rtl ctrl.sv]]]
    dict get [logic_figures $output unknown_outputs] unknown_outputs
} -cleanup {
    removeDirectory reset_real
} -result 0

test compile-fails {a bench that does not compile fails} -setup {
    set folder [makeDirectory broken]
} -body {
    logic_simulate $folder broken_tb [list [file join $cases broken_tb.sv]]
} -cleanup {
    removeDirectory broken
} -returnCodes error -match glob -result {iverilog failed: *}

test silent-fails {a bench that prints no count fails} -setup {
    set folder [makeDirectory silent]
} -body {
    logic_figures [logic_simulate $folder silent_tb [list [file join $cases silent_tb.sv]]] \
        unknown_outputs
} -cleanup {
    removeDirectory silent
} -returnCodes error -result {no unknown_outputs in the run}

test source-missing {a missing source fails before Icarus runs} -setup {
    set folder [makeDirectory missing]
} -body {
    logic_simulate $folder none [list [file join $cases none.sv]]
} -cleanup {
    removeDirectory missing
} -returnCodes error -match glob -result {missing source *none.sv}

cleanupTests
