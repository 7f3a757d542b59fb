# ------------------------------------------------------------------
# cdl_to_spice.test  CDL to ngspice conversion of the control netlist
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cdl_to_spice.tcl]
set cases [file join $here cases cdl]

proc convert {name {ports {A0 A1 Y}}} {
    global cases
    cdl_to_spice [file join $cases $name.cdl] [file join $cases lib.cdl] \
        [file join $cases lib.spice] small $ports
}

# The nand's nets move from CDL order (Y A B) to SPICE order (A B Y), so
# a swapped or unmoved pin shows in the text.
test cdl-known-answer {pins reordered, buses and instance names flattened} -body {
    convert good
} -result [list [join {
    ".subckt small A0 A1 Y"
    "X_1_ A0 A1 n1 VDD VSS cell_nand"
    "Xd0_drv n1 Y VDD VSS cell_inv"
    ".ends small"
} "\n"] {cell_inv cell_nand} 2]

test cdl-port-order {the subcircuit line follows the fixed interface} -body {
    lindex [split [lindex [convert good {Y A1 A0}] 0] "\n"] 0
} -result ".subckt small Y A1 A0"

test cdl-unknown-cell {a cell without a SPICE view fails} -body {
    convert unknown
} -returnCodes error -result "X_1_: cell_nor is not a kit cell with a SPICE view"

test cdl-pin-count {an instance with a net missing fails} -body {
    convert count
} -returnCodes error -result "X_1_: cell_nand has 5 pins, 4 nets given"

test cdl-pin-names {views that name different pins fail} -body {
    convert pins
} -returnCodes error -result "X_1_: the CDL and SPICE views of cell_odd name different pins"

test cdl-collision {two nets that flatten to one node fail} -body {
    convert collide
} -returnCodes error -match glob -result "nets * both become A1"

test cdl-ports {a port outside the interface fails} -body {
    convert ports
} -returnCodes error -result "ports differ from the fixed interface: Y Z"

test cdl-garbled {a net name that is not a node name fails} -body {
    convert garbled
} -returnCodes error -result "net name n-1 is not a plain node name"

test cdl-other-top {a netlist of another subcircuit fails} -body {
    convert other
} -returnCodes error -match glob -result "*subcircuit big, not small"

test cdl-empty {a netlist without a subcircuit fails} -body {
    convert empty
} -returnCodes error -match glob -result "*no subcircuit line"

test cdl-missing {a missing netlist fails} -body {
    convert absent
} -returnCodes error -match glob -result "*no such file*"

test cdl-card-lines {long cards break before 78 characters} -body {
    set words [lrepeat 20 node_abc]
    set lines [split [card_lines $words] "\n"]
    list [llength $lines] [string length [lindex $lines 0]] [lindex $lines 1 0]
} -result {3 71 +}

cleanupTests
