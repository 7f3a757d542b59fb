# ------------------------------------------------------------------
# pattern_results.test  summary of the make patterns runs
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts pattern_results.tcl]
set cases [file join $here cases patterns]

proc run_summary {name} {
    global root cases
    set script [file join $root scripts pattern_results.tcl]
    set failed [catch {exec tclsh $script [file join $cases $name] 2>@1} output]
    return [list $failed $output]
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test summary-known-answer {bits summed over the patterns, the slowest read of the three} -body {
    lassign [pattern_report [file join $cases good]] lines all_right
    list $all_right [lrange $lines end-2 end]
} -result {1 {{bits_correct = 768 of 768} {t_access_ns = 1.72031 (inverse)} {cpu_s = 4491}}}

test summary-per-pattern {one line per pattern, in order} -body {
    lindex [lindex [pattern_report [file join $cases good]] 0] 0
} -result {checkerboard  256 of 256 bits, slowest read 1.64512 ns, 1500 s}

test summary-slowest-first {the slowest read is found in the first pattern too} -body {
    lindex [lindex [pattern_report [file join $cases slow_first]] 0] end-1
} -result {t_access_ns = 1.82000 (checkerboard)}

test summary-wrong-bit {a wrong bit is counted, and the command exits 1} -body {
    lassign [run_summary wrong_bit] failed output
    list $failed [lindex [split $output \n] 3]
} -result {1 {bits_correct = 767 of 768}}

test summary-command-line {the command prints the lines and exits 0} -body {
    lassign [run_summary good] failed output
    list $failed [llength [split $output \n]]
} -result {0 6}

# ------------------------------------------------------------------
# Missing or garbled runs
# ------------------------------------------------------------------

test summary-missing-log {a pattern without its run log fails} -body {
    lassign [run_summary missing_log] failed output
    list $failed [string match "error: no run log *patterns_inverse*" $output]
} -result {1 1}

test summary-stopped {a deck that stopped before its figures fails} -body {
    lassign [run_summary stopped] failed output
    list $failed [string match "error: 0 lines of bits_correct in *patterns_address*" $output]
} -result {1 1}

test summary-garbled {a figure that is not a number fails} -body {
    lassign [run_summary garbled] failed output
    list $failed [lindex [split $output \n] 0]
} -match glob -result {1 {error: unreadable t_access_ns in *: nan}}

test summary-no-folder {a folder that does not exist fails} -body {
    lassign [run_summary nowhere] failed output
    set failed
} -result 1

cleanupTests
