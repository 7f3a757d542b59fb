# ------------------------------------------------------------------
# cpu_total.test  CPU sum over the runs of a sign-off
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts cpu_total.tcl]
set cases [file join $here cases cpu]

proc run_total {name} {
    global root cases
    set script [file join $root scripts cpu_total.tcl]
    set failed [catch {exec tclsh $script [file join $cases $name] 2>@1} output]
    return [list $failed $output]
}

# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------

# 812.25 + 1029.50 + 8.75 + 9.25 + 40.00 + 254.25. The fault's own log
# one level up repeats 254.25 and must not count, and the budget command
# left a run.log of its own, without cpu_s, beside its command.log.
test total-known-answer {every run of every bench and fault, once} -body {
    lindex [cpu_report [file join $cases good]] end
} -result {cpu_s_total = 2154.00}

test total-groups {a line per bench and per fault, with its runs} -body {
    set groups {}
    dict for {group entry} [cpu_groups [file join $cases good]] {
        lassign $entry runs seconds
        lappend groups $group $runs [format %.2f $seconds]
    }
    set groups
} -result {bl_diff 2 18.00 budget 1 40.00 rw 2 1841.75 {fault equalizer_phase} 1 254.25}

test total-command-line {the command prints the lines and exits 0} -body {
    lassign [run_total good] failed output
    list $failed [lindex [split $output \n] end] [llength [split $output \n]]
} -result {0 {cpu_s_total = 2154.00} 5}

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

test total-garbled {a cpu_s that is not a number fails} -body {
    lassign [run_total garbled] failed output
    list $failed [string match "error: unreadable cpu_s in *slow/run.log: 1O29.50\n*" $output]
} -result {1 1}

test total-nan {nan is no CPU time} -body {
    lassign [run_total nan] failed output
    list $failed [string match "error: unreadable cpu_s*" $output]
} -result {1 1}

test total-cut {a run that printed no cpu_s fails} -body {
    lassign [run_total cut] failed output
    list $failed [string match "error: no cpu_s in *rw/slow/run.log\n*" $output]
} -result {1 1}

test total-twice {a run that printed two cpu_s fails} -body {
    lassign [run_total twice] failed output
    list $failed [string match "error: more than one cpu_s*" $output]
} -result {1 1}

test total-lost {a point folder that holds no run log fails} -body {
    lassign [run_total lost] failed output
    list $failed [string match "error: no run log in *rw/slow\n*" $output]
} -result {1 1}

test total-no-runs {a sign-off folder without run logs fails} -body {
    lassign [run_total empty] failed output
    list $failed [string match "error: no run logs*" $output]
} -result {1 1}

test total-missing {a missing folder fails} -body {
    lassign [run_total absent] failed output
    list $failed [string match "error: no sign-off folder*" $output]
} -result {1 1}

test total-usage {no argument fails} -body {
    catch {exec tclsh [file join $root scripts cpu_total.tcl] 2>@1} output
} -result 1

cleanupTests
