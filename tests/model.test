# ------------------------------------------------------------------
# model.test  parameters, resolution fit and agreement of the model
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]

# ------------------------------------------------------------------
# Resolution fit
# ------------------------------------------------------------------

# Points on t = 0.1 + 0.05 ln(1 V / input) give back 0.1 and 0.05, and
# the output delay is the mean of 0.12, 0.14 and 0.16
test fit-known {an exact logarithm is recovered} -body {
    set points {}
    foreach input {10 100 1000} output {0.12 0.14 0.16} {
        lappend points [list $input [expr {0.1 + 0.05 * log(1000.0 / $input)}] $output]
    }
    lmap value [model::fit_resolution $points] {format %.4f $value}
} -result {0.1000 0.0500 0.1400}

test fit-order {the order of the points does not matter} -body {
    set points {}
    foreach input {1000 10 100} {
        lappend points [list $input [expr {0.2 + 0.1 * log(1000.0 / $input)}] 0.1]
    }
    lmap value [lrange [model::fit_resolution $points] 0 1] {format %.4f $value}
} -result {0.2000 0.1000}

test fit-swapped {resolution that speeds up at small inputs fails} -body {
    model::fit_resolution {{10 0.1 0.1} {100 0.2 0.1} {1000 0.3 0.1}}
} -returnCodes error -match glob -result {resolution does not slow as the input falls*}

test fit-one-input {points at one input fail} -body {
    model::fit_resolution {{50 0.1 0.1} {50 0.2 0.1}}
} -returnCodes error -result {the resolution points have one input}

test fit-negative {an input of the wrong sign fails} -body {
    model::fit_resolution {{-50 0.1 0.1} {50 0.2 0.1}}
} -returnCodes error -match glob -result {a resolution point has no positive input*}

# ------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------

test error-both-ways {a model 10% slow or fast is 10% off} -body {
    list [format %.3f [model::error_pct 2.2 2.0]] [format %.3f [model::error_pct 1.8 2.0]]
} -result {10.000 10.000}

test error-not-swapped {the transistor time is the reference} -body {
    format %.3f [model::error_pct 1.0 2.0]
} -result 50.000

test error-zero {a transistor time of zero fails} -body {
    model::error_pct 1.0 0
} -returnCodes error -match glob -result {the transistor access time is not positive*}

# ------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------

test points-read {resolution lines are split from the figures} -body {
    lassign [model::resolution_points "resolve_0 = 20 0.6 0.14\nc_bl_ff = 35\nresolve_1 = 90 0.5 0.14"] \
        points rest
    list $points [spice_figures $rest {c_bl_ff}]
} -result {{{20 0.6 0.14} {90 0.5 0.14}} {c_bl_ff 35}}

test points-garbled {a resolution line with two values fails} -body {
    model::resolution_points "resolve_0 = 20 0.6"
} -returnCodes error -result {unreadable resolution point: resolve_0 = 20 0.6}

test points-text {a resolution line with a word fails} -body {
    model::resolution_points "resolve_0 = 20 fast 0.1"
} -returnCodes error -result {unreadable resolution point: resolve_0 = 20 fast 0.1}

test figures-missing {a block run without its figure fails} -body {
    spice_figures "i_cell0_ua = 50\ncpu_s = 1" {i_cell0_ua i_cell1_ua cpu_s}
} -returnCodes error -result {no i_cell1_ua in the run}

test figures-error {a deck's error line fails} -body {
    spice_figures "error: the amplifier outputs did not part\nc_bl_ff = 35" {c_bl_ff}
} -returnCodes error -result {error: the amplifier outputs did not part}

# ------------------------------------------------------------------
# Decks and start pattern
# ------------------------------------------------------------------

test deck-includes {header and cells follow the title line} -body {
    lrange [split [model::deck "* title\nx1 a b c" h.spice n.spice] \n] 0 2
} -result {{* title} {.include h.spice} {.include n.spice}}

# Word 2 (row 0, columns 2, 6, 10 and 14) holds 1111 and word 0 (columns
# 0, 4, 8 and 12) holds 0000, as the macro read expects
test start-rows {the model starts from the benches' pattern} -body {
    set row [lindex [model::start_rows] 0]
    set word2 ""
    set word0 ""
    foreach column {14 10 6 2} { append word2 [string index $row [expr {15 - $column}]] }
    foreach column {12 8 4 0} { append word0 [string index $row [expr {15 - $column}]] }
    list [llength [model::start_rows]] [string length $row] $word2 $word0
} -result {16 16 1111 0000}

cleanupTests
