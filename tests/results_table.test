# ------------------------------------------------------------------
# results_table.test  README results from a spec table
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts results_table.tcl]
set table [results::read_file [file join $here cases spec_table.md]]

test parse-rows {two rows of eight cells, in order} -body {
    set rows [results::parse $table]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows 1 2] [lindex $rows 1 4]
} -result {2 checkerboard 13.4 typ}

test source-marks {each figure is marked with its netlist} -body {
    list [results::source "met on the schematic"] [results::source "met after extraction (extracted)"] \
        [results::source "no value"]
} -result {schematic extracted {not measured}}

test source-slice {rows of benches with the drawn slice are marked so} -body {
    list [results::source "met on the schematic" "Eight words at address 0"] \
        [results::source "missed on the schematic" "Bit-line differential at sense enable"] \
        [results::source "no value" "Sense offset sigma over 40 samples"] \
        [results::source "met on the schematic (stretch)" "Offset sigma of the stabilized amplifier"]
} -result {{extracted slice, schematic periphery} schematic {not measured} {extracted slice, schematic periphery}}

# The model's row begins as the access-time row of the macro does, and
# the logic and flow rows carry no netlist word in their status
test source-own {model, logic and flow rows are marked by their text} -body {
    list [results::source "met on the schematic" "Read access time of the real-number model against"] \
        [results::source "met on the schematic" "Read access time, clock to data out"] \
        [results::source "met on the schematic" "Macro access-failure probability (model"] \
        [results::source "met" "Self-checking bench of the control logic"] \
        [results::source "met" "Worst hold slack at the fast corner"] \
        [results::source "not measured" "Routing and DRC violations"]
} -result {{model against the extracted slice} {extracted slice, schematic periphery} {model, parameters from transistor runs} {logic simulation} {OpenROAD flow} {not measured}}

test table-row {a row keeps its worst value and corner} -body {
    set block [results::table [results::parse $table] "run X"]
    lsearch -inline [split $block \n] "| offset_sigma *"
} -result {| offset_sigma | at most 12 | 13.4 | mV | typ | schematic | missed on the schematic |}

test parse-garbled {a line that is not a table row fails} -body {
    results::parse "[string trim $table]\nSIGNOFF FAIL"
} -returnCodes error -match glob -result "unparsed line*"

test parse-wrong-header {a table of another kind fails} -body {
    results::parse "| Name | Value |\n|---|---|\n| a | 1 |"
} -returnCodes error -match glob -result "not a sign-off spec table*"

test parse-empty {a table without rows fails} -body {
    results::parse [join [lrange [split $table \n] 0 1] \n]
} -returnCodes error -result "the spec table has no rows"

test replace-markers {the block replaces what lies between the markers} -body {
    set readme "A\n$results::begin\nold\n$results::end\nB\n"
    results::replace $readme "NEW"
} -result "A\nNEW\nB\n"

test replace-missing {a README without markers fails} -body {
    results::replace "A\nB\n" "NEW"
} -returnCodes error -result "the README has no results markers"

cleanupTests
