# ------------------------------------------------------------------
# datasheet_plots.test  worst values by corner for the plots
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases plots]
source [file join $root scripts datasheet_plots.tcl]

# The weakest differential is the smallest, wherever it comes; the
# failure probability the largest
test worst-min {the smallest differential of each corner} -body {
    plots::worst_by_corner [file join $cases values.csv] bl_diff min
} -result {typ 120.0 slow 100.0}

test worst-max {the largest failure probability of each corner} -body {
    plots::worst_by_corner [file join $cases values.csv] access_failure max
} -result {typ 1e-12 slow 3e-9}

test csv-quoted {a quoted field keeps its comma} -body {
    plots::csv_fields {offset_sigma,"typ, sigma of 40 samples",6.5,mV,schematic}
} -result {offset_sigma {typ, sigma of 40 samples} 6.5 mV schematic}

test worst-garbled {an unreadable value fails} -body {
    plots::worst_by_corner [file join $cases garbled.csv] bl_diff min
} -returnCodes error -match glob -result {unreadable value of bl_diff*}

test inputs-fresh-clone {a folder without the sign-off's runs names the command to run first} -body {
    plots::inputs [file join $cases absent]
} -returnCodes error -match glob -result {the plots need the runs of a sign-off, and these are missing: *read_wave.txt*. Run 'make check' first*}

test worst-missing-row {a row with no values fails} -body {
    plots::worst_by_corner [file join $cases values.csv] model_agreement max
} -returnCodes error -match glob -result {no values of model_agreement in *}

test worst-missing-file {a missing file fails} -body {
    plots::worst_by_corner [file join $cases absent.csv] bl_diff min
} -returnCodes error -match glob -result {no values file *}

test margin-corner-missing {a corner without values fails} -body {
    plots::margin [file join $cases values.csv] [file join [temporaryDirectory] m.png] \
        [temporaryDirectory]
} -returnCodes error -match glob -result {no bl_diff value at fast in *}

cleanupTests
