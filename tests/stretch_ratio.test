# ------------------------------------------------------------------
# stretch_ratio.test  paired offset ratio and scatter from sample logs
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases stretch]
source [file join $root scripts stretch_ratio.tcl]

proc report_of {name} {
    stretch::report [file join $::cases $name]
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

# Stabilized offsets twice the plain ones at typ, and half at slow: the
# ratio is 2 or 0.5 with no scatter, so neither a factor of 2 nor the
# order of the twins can pass unseen
test ratio-double {a twin twice the other, each way round} -body {
    report_of double
} -result [list \
    {slow ratio = 0.500 scatter = 0.000 pairs = 4} \
    {typ ratio = 2.000 scatter = 0.000 pairs = 4}]

# Five unequal pairs; the answer was worked out apart from this script
test ratio-known {ratio and jackknife scatter of unequal pairs} -body {
    report_of known
} -result {{typ ratio = 1.562 scatter = 0.465 pairs = 5}}

test ratio-swapped {the plain twin's sigma is the denominator} -body {
    lassign [stretch::jackknife {1 -1 2 -2} {2 -2 4 -4}] ratio scatter
    format %.3f $ratio
} -result 0.500

# Pairs 1, -2, 3, -4 against twice those: sigma sqrt(29/3) = 3.11 and 6.22
test table-double {the table lists each pair and both sigmas} -body {
    set lines [stretch::table [file join $cases double]]
    list [lindex $lines 0] [lsearch -inline -glob $lines Sigma*] \
        [lsearch -inline -glob $lines "Paired*"] [llength [lsearch -all -glob $lines {[0-9]*}]]
} -result [list {Corner slow, offset at the bit-line (mV)} \
    {Sigma            3.11         6.22} \
    {Paired ratio 0.500, jackknife scatter 0.000 over 4 pairs} 8]

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

test ratio-garbled {an unreadable offset fails} -body {
    report_of garbled
} -returnCodes error -match glob -result {unreadable vos_plain_mv in *typ_sample_2/command.log: 2.0x}

test ratio-no-plain {a sample without the plain offset fails} -body {
    report_of noplain
} -returnCodes error -match glob -result {no vos_plain_mv in *typ_sample_3/command.log}

test ratio-no-log {a sample folder without its log fails} -body {
    report_of nolog
} -returnCodes error -match glob -result {no command.log in *typ_sample_1}

test ratio-no-samples {a folder without samples fails} -body {
    report_of empty
} -returnCodes error -match glob -result {no offset samples under *}

test ratio-no-folder {a missing folder fails} -body {
    report_of absent
} -returnCodes error -match glob -result {no offset samples under *}

test ratio-too-few {two pairs give no scatter} -body {
    stretch::jackknife {1 2} {2 1}
} -returnCodes error -result {a scatter needs three pairs or more}

test ratio-unequal-lists {pairs must pair} -body {
    stretch::jackknife {1 2 3} {2 1}
} -returnCodes error -result {2 plain values for 3 stabilized ones}

test ratio-flat-plain {a plain sigma of zero fails} -body {
    stretch::jackknife {1 2 3} {1 1 1}
} -returnCodes error -result {the plain twin's sigma is zero}

cleanupTests
