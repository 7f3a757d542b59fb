# ------------------------------------------------------------------
# bench_measure.test  measurements inside the bl_diff and offset decks
# ------------------------------------------------------------------

# Each test runs the .control block of a bench deck, as committed, on a
# stand-in circuit from tests/cases/bench whose nets have known edges and
# levels, and reads the figures that the deck prints.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bench]
set ::env(ROOT) $root
source [file join $here ngspice_run.tcl]

# The lines from .control to .endc of a bench deck
proc control_block {bench} {
    global root
    set channel [open [file join $root bench $bench.sp]]
    set text [read $channel]
    close $channel
    set first [string first "\n.control\n" $text]
    set last  [string first "\n.endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "$bench.sp has no .control block"
    }
    return [string range $text $first+1 $last+5]
}

# Runs the stand-in circuit $probe, with its @NAME@ fields filled from
# $fields, under the control block of $bench. Returns the exit code and
# the figures printed as "name = number", or the error lines.
proc run_probe {bench probe fields} {
    global cases
    set channel [open [file join $cases $probe.cir]]
    set circuit [string map $fields [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $circuit field]} {
        error "field $field of $probe.cir is not filled"
    }
    return [run_ngspice [join [list "* stand-in for $bench.sp" $circuit \
        [control_block $bench] ".end"] \n]]
}

# Figures rounded to 0.1, in the order given
proc rounded {figures names} {
    return [rounded_figures $figures $names 1]
}

set rise_1025 "pwl(0 0 1000p 0 1050p {vdd})"
set bl_names {dv_mv dv1_mv dv0_mv t_se_ps t_wl_ps t_wl_rwl_ps t_wl_off_ps}

# ------------------------------------------------------------------
# bl_diff
# ------------------------------------------------------------------

# 750 ps after the word line: 0.4 V/ns gives 300 mV, 0.2 V/ns 150 mV.
# T_SE runs from the replica word line to SAE_RD, 690 ps, and the word
# line is down to a tenth of VDD 365 ps after SAE_RD.
test bl-known-answer {differential at SAE_RD and the chain's delays} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ $rise_1025]] code figures
    list $code [rounded $figures $::bl_names]
} -result {0 {150.0 300.0 150.0 690.0 150.0 60.0 365.0}}

test bl-worst-other-order {the weaker stored value is picked either way} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.2 @R0@ 0.4 @SAE_RD@ $rise_1025]] code figures
    list $code [rounded $figures {dv_mv dv1_mv dv0_mv}]
} -result {0 {150.0 150.0 300.0}}

test bl-sign {a stored 0 that reads as a 1 gives a negative differential} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ -0.2 @SAE_RD@ $rise_1025]] code figures
    list $code [rounded $figures {dv_mv dv0_mv}]
} -result {0 {-150.0 -150.0}}

# SAE_RD starts high and falls at 425 ps, where the differential is 60
# and 30 mV, before it rises at 1025 ps
test bl-rising-edge {the differential is read on the rising edge} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ \
             "pwl(0 {vdd} 400p {vdd} 450p 0 1000p 0 1050p {vdd})"]] code figures
    list $code [rounded $figures {dv_mv dv1_mv}]
} -result {0 {150.0 300.0}}

test bl-no-fire {SAE_RD that never rises stops the run} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ "pwl(0 0 2n 0)"]] code figures errors
    list $code [dict exists $figures dv_mv] $errors
} -result {1 0 {{error: 1 of the five edges were not found in the read of a stored 1}}}

test bl-no-fire-zero {SAE_RD that rises only for a stored 1 stops the run} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ \
             "pwl(0 0 1000p 0 1050p {stored*vdd})"]] code figures errors
    list $code [dict exists $figures dv_mv] $errors
} -result {1 0 {{error: SAE_RD did not rise in the read of a stored 0}}}

# the word line's rise and its fall
test bl-missing-net {a circuit without the word line stops the run} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ $rise_1025 "vwl    wl5" "vwl    wl_other"]] \
        code figures errors
    list $code [dict exists $figures dv_mv] $errors
} -result {1 0 {{error: 2 of the five edges were not found in the read of a stored 1}}}

test bl-word-line-stays {a word line that never falls stops the run} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ $rise_1025 " 1300p {vdd} 1400p 0)" ")"]] \
        code figures errors
    list $code [dict exists $figures dv_mv] $errors
} -result {1 0 {{error: 1 of the five edges were not found in the read of a stored 1}}}

test bl-missing-input {an amplifier input that is not in the circuit stops the run} -body {
    lassign [run_probe bl_diff bl_diff_probe \
        [list @R1@ 0.4 @R0@ 0.2 @SAE_RD@ $rise_1025 "bsbl   sbl" "bsbl   sbl_other"]] \
        code figures errors
    list $code [dict exists $figures dv_mv] $errors
} -result {1 0 {{error: the differential was not read for a stored 1}}}

# ------------------------------------------------------------------
# offset
# ------------------------------------------------------------------

# Eleven halvings of 160 mV leave 0.08 mV
test offset-known-answer {offsets of both amplifiers, each its own} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 1}] code figures
    list $code [rounded $figures {vos_mv vos_plain_mv}]
} -result {0 {7.0 -23.0}}

test offset-other-order {the amplifiers are not swapped} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ -0.031 @VOS_P@ 0.012 @SWING@ 1}] code figures
    list $code [rounded $figures {vos_mv vos_plain_mv}]
} -result {0 {-31.0 12.0}}

# all eleven decisions of both amplifiers
test offset-undecided {an output short of 0.8 VDD stops the run} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 0.7}] code figures errors
    list $code [dict exists $figures vos_mv] $errors
} -result {1 0 {{error: 22 amplifier decisions below 0.8 VDD}}}

test offset-pinned-high {an offset above the range stops the run} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.1 @VOS_P@ -0.023 @SWING@ 1}] code figures errors
    list $code [dict exists $figures vos_mv] $errors
} -result {1 0 {{error: the search reached the end of the +/-80 mV range}}}

test offset-pinned-low {an offset below the range stops the run} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.007 @VOS_P@ -0.1 @SWING@ 1}] code figures errors
    list $code [dict exists $figures vos_mv] $errors
} -result {1 0 {{error: the search reached the end of the +/-80 mV range}}}

test offset-no-step {a line that the step does not reach stops the run} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 1 "0.25*v(kb_p)" "0*v(kb_p)"}] \
        code figures errors
    list $code [dict exists $figures vos_mv] $errors
} -result {1 0 {{error: coupling ratio outside 0.01 to 1}}}

# the eleven decisions of the plain amplifier
test offset-missing-output {an output that is not in the circuit stops the run} -body {
    lassign [run_probe offset offset_probe \
        {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 1 "bso_p  so_p" "bso_p  so_q"}] \
        code figures errors
    list $code [dict exists $figures vos_mv] $errors
} -result {1 0 {{error: 11 amplifier decisions below 0.8 VDD}}}

cleanupTests
