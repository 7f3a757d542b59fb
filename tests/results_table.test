# ------------------------------------------------------------------
# results_table.test  README results from a spec table
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts results_table.tcl]
set table [results::read_file [file join $here cases spec_table.md]]
set values [results::parse_values [results::read_file [file join $here cases spec_values.csv]]]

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

test table-row {a row takes its figure nearest the limit and its corner} -body {
    set block [results::table [results::parse $table] $values "run X"]
    lsearch -inline [split $block \n] "| offset_sigma *"
} -result {| offset_sigma | at most 12 | 13.4 | mV | typ | schematic | missed on the schematic |}

# ------------------------------------------------------------------
# Figure nearest the limit
# ------------------------------------------------------------------

# Tied margins make signoff's Worst column name the first figure, here
# 1e-60 at typ, while 7e-30 at slow lies nearest the limit
test nearest-at-most {the greatest figure of an at-most row, in both orders} -body {
    list [results::nearest "at most 1e-06" {{typ 1.04e-60} {slow 6.99e-30}}] \
        [results::nearest "at most 1e-06" {{slow 6.99e-30} {typ 1.04e-60}}]
} -result {{slow 6.99e-30} {slow 6.99e-30}}

test nearest-at-least {the least figure of an at-least row, in both orders} -body {
    list [results::nearest "at least 90" {{sf 125.0} {fast 199.5}}] \
        [results::nearest "at least 90" {{fast 199.5} {sf 125.0}}]
} -result {{sf 125.0} {sf 125.0}}

test nearest-kind {a limit of neither kind fails} -body {
    results::nearest "between 1 and 2" {{typ 1.5}}
} -returnCodes error -result {limit of neither kind: between 1 and 2}

test table-worst-column {the figure and corner come from the values, not the Worst column} -body {
    set rows [results::parse "$results::header\n|---|\n| access_failure | at most 1e-06 | 1.0417e-60 |  | typ sample 1 | 1.0417e-60 | 6.9904e-30 | met on the schematic |"]
    set block [results::table $rows {{access_failure {typ sample 1} 1.0417e-60} {access_failure {slow sample 2} 6.9904e-30}} "run X"]
    lsearch -inline [split $block \n] "| access_failure *"
} -result {| access_failure | at most 1e-06 | 6.9904e-30 |  | slow sample 2 | schematic | met on the schematic |}

test values-mismatch {values that are not the row's fail} -body {
    results::table [results::parse $table] {{checkerboard typ 128.0} {offset_sigma typ 13.4} {offset_sigma slow 9.0}} "run X"
} -returnCodes error -result {the values of offset_sigma (9 to 13.4) are not those of the row offset_sigma (9.1 to 13.4)}

test values-missing {a row without values fails} -body {
    results::table [results::parse $table] {{checkerboard typ 128.0}} "run X"
} -returnCodes error -result {no values for the row offset_sigma}

test values-garbled {a values line that is not a number fails} -body {
    results::parse_values "row,where,value,unit,netlist\ncheckerboard,typ,12x,bit,schematic"
} -returnCodes error -result {unreadable value: checkerboard,typ,12x,bit,schematic}

test values-quoted {a quoted corner with a comma is one field} -body {
    results::parse_values "row,where,value,unit,netlist\noffset_sigma,\"typ, sigma of 40 samples\",7.18,mV,schematic"
} -result {{offset_sigma {typ, sigma of 40 samples} 7.18}}

test values-header {a file of another kind fails} -body {
    results::parse_values "name,value\na,1"
} -returnCodes error -result {not a sign-off values file: name,value}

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
