# ------------------------------------------------------------------
# net_caps.test  wiring capacitance per net of an extracted netlist
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts net_caps.tcl]
set cases [file join $here cases caps]

proc femto {totals net} {
    return [format %.3f [expr {[dict get $totals $net] * 1e15}]]
}

test caps-known-answer {each net sums its own and its coupling capacitors} -body {
    set totals [net_caps [file join $cases small.spice]]
    list [femto $totals a] [femto $totals b] [femto $totals VSS]
} -result {3.500 252.000 252.500}

test caps-scales {suffixes scale, not only the mantissa} -body {
    list [spice_farads 2f] [spice_farads 0.25p] [spice_farads 500a] [spice_farads 1.5e-15]
} -result {2e-15 2.5e-13 5e-16 1.5e-15}

test caps-garbled {a value that is no number fails} -body {
    net_caps [file join $cases garbled.spice]
} -returnCodes error -result {unreadable capacitance two}

test caps-none {a netlist without capacitors fails} -body {
    net_caps [file join $cases none.spice]
} -returnCodes error -match glob -result {no capacitor in *}

test caps-missing {a missing netlist fails} -body {
    net_caps [file join $cases absent.spice]
} -returnCodes error -match glob -result {*no such file*}

test caps-unknown-net {asking for a net that has no capacitor fails} -body {
    exec tclsh [file join $here .. scripts net_caps.tcl] [file join $cases small.spice] a nowhere
} -returnCodes error -match glob -result {*no capacitance on net nowhere*}

cleanupTests
