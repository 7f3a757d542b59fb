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

# ------------------------------------------------------------------
# Offset sigma from device shifts
# ------------------------------------------------------------------

set amplifier_text {* cells
.subckt sense_amp SBL SBLB SAE PRE_N SO SOB VDD VSS
XMN1 INT1 SBL TAIL VSS sg13_lv_nmos w=6.0u l=0.4u ng=1 m=1
XMPL1 O1 O2 VDD VDD sg13_lv_pmos w=3.0u l=0.3u ng=1 m=1
.ends
.subckt other A
.ends}

test amplifier-block {the amplifier's subcircuit is cut from the netlist} -body {
    set block [model::amplifier $amplifier_text]
    list [llength [split [string trim $block] \n]] [lindex [split $block \n] 0]
} -result {3 {.subckt sense_amp SBL SBLB SAE PRE_N SO SOB VDD VSS}}

test amplifier-missing {a netlist without the amplifier fails} -body {
    model::amplifier ".subckt other A\n.ends"
} -returnCodes error -result {no subcircuit sense_amp in the netlist}

test shift-vth {a threshold shift is a source in series with the gate} -body {
    set text [model::shifted_amplifier [model::amplifier $amplifier_text] XMN1 vth 0.02]
    lrange [split $text \n] 0 2
} -result {{.subckt sense_amp_model SBL SBLB SAE PRE_N SO SOB VDD VSS} {vshift shifted_gate SBL 0.02} {XMN1 INT1 shifted_gate TAIL VSS sg13_lv_nmos w=6.0u l=0.4u ng=1 m=1}}

test shift-beta {a current-factor shift scales the width} -body {
    set text [model::shifted_amplifier [model::amplifier $amplifier_text] XMPL1 beta 0.10]
    lindex [split $text \n] 2
} -result {XMPL1 O1 O2 VDD VDD sg13_lv_pmos w=3.3u l=0.3u ng=1 m=1}

test shift-unknown-device {a shift of a device that is not there fails} -body {
    model::shifted_amplifier [model::amplifier $amplifier_text] XMN9 vth 0.02
} -returnCodes error -result {no device XMN9 in the amplifier}

# 3.9 mV um over sqrt(2.4 um2) is 2.517 mV; the current factor takes
# 0.5% um over sqrt(2.4), 4 nm over 6 um and 2 nm over 0.4 um, 0.599%
test device-sigmas {threshold and current-factor sigma of the input device} -body {
    lmap value [model::device_sigmas [model::amplifier $amplifier_text] XMN1] {format %.4g $value}
} -result {0.002517 0.005988}

# 2.2 mV um over sqrt(0.9 um2) is 2.319 mV
test device-sigmas-pmos {a PMOS takes the PMOS terms} -body {
    format %.4g [lindex [model::device_sigmas [model::amplifier $amplifier_text] XMPL1] 0]
} -result 0.002319

# 10 mV of offset for 20 mV of threshold, times 2 mV of sigma, is 1 mV;
# 3 mV for 10% of current factor, times 1%, is 0.3 mV. Each counts
# twice for the mirror: sqrt(2 (1 + 0.09)) = 1.4765 mV.
test offset-sigma-known {the sigma of two shifts and their mirrors} -body {
    format %.4f [model::offset_sigma 0.5 {{XMN1 vth 0.02 10.5 0.002} {XMN1 beta 0.10 3.5 0.01}}]
} -result 1.4765

test offset-sigma-sign {a shift that lowers the offset counts the same} -body {
    format %.4f [model::offset_sigma 0.5 {{XMN1 vth 0.02 -9.5 0.002} {XMN1 beta 0.10 -2.5 0.01}}]
} -result 1.4765

test offset-sigma-unmoved {shifts that leave the offset at its nominal fail} -body {
    model::offset_sigma 0.5 {{XMN1 vth 0.02 0.5 0.002} {XMN1 beta 0.10 0.5 0.01}}
} -returnCodes error -result {no device shift moved the offset}

test offset-sigma-none {no shifts fail} -body {
    model::offset_sigma 0.5 {}
} -returnCodes error -result {no device shifts}

cleanupTests
