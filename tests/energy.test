# ------------------------------------------------------------------
# energy.test  read energy split by sensed supplies
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts energy.tcl]
source [file join $here ngspice_run.tcl]

# ------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------

set netlist {.subckt top IN OUT VDD VSS
xa IN mid vdd VSS inverter
+ W=1
xb mid OUT VSS VSS cap_only
.ends top
.subckt sg13g2_inv_1 Y A VDD VSS
xm Y A VDD VDD sg13_lv_pmos w=1u
.ends sg13g2_inv_1}

test rewrite-sensed {an instance on VDD gets its own node and source} -body {
    lassign [energy::sense_supplies $netlist VDD] text sources
    list [lsearch -inline -all [split $text \n] {*_s_xa*}] $sources
} -result {{{v_s_xa VDD VDD_s_xa 0} {xa IN mid VDD_s_xa VSS inverter W=1}} {{top v_s_xa xa}}}

test rewrite-untouched {no VDD and kit cells are left as they are} -body {
    lassign [energy::sense_supplies $netlist VDD] text sources
    list [lsearch -inline [split $text \n] {xb *}] [lsearch -inline [split $text \n] {xm *}]
} -result {{xb mid OUT VSS VSS cap_only} {xm Y A VDD VDD sg13_lv_pmos w=1u}}

test rewrite-leaves {a leaf of kit devices is one driver, the amplifier is split} -body {
    set text {.subckt inverter Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1u
.ends inverter
.subckt sense_amp O VDD
xpo O O VDD VDD sg13_lv_pmos w=1u
.ends sense_amp}
    lindex [energy::sense_supplies $text VDD] 1
} -result {{sense_amp v_s_xpo xpo}}

test tree-paths {sources are named down the hierarchy} -body {
    set text {.subckt outer VDD
xin VDD inner
.ends outer
.subckt inner VDD
xdev VDD load
.ends inner}
    lassign [energy::sense_supplies $text VDD] rewritten sources
    energy::sensed_tree $sources [energy::instance_cells $rewritten] xdut outer
} -result {{xdut.xin v.xdut.v_s_xin} {xdut.xin.xdev v.xdut.xin.v_s_xdev}}

test tree-twice {a subcircuit defined twice is sensed once} -body {
    set text {.subckt outer VDD
xin VDD inner
.ends outer
.subckt inner VDD
xdev VDD load
.ends inner
.subckt inner VDD
xdev VDD load
.ends inner}
    lassign [energy::sense_supplies $text VDD] rewritten sources
    energy::sensed_tree $sources [energy::instance_cells $rewritten] xdut outer
} -result {{xdut.xin v.xdut.v_s_xin} {xdut.xin.xdev v.xdut.xin.v_s_xdev}}

# ------------------------------------------------------------------
# Known answer in ngspice
# ------------------------------------------------------------------

# Two resistive loads of 1 and 2 kohm on 1.2 V for 1 ns draw 1.44 and
# 0.72 pJ, and a 100 fF capacitor charged once draws C VDD^2 = 0.144 pJ
# from its supply, half of it left on the capacitor
proc standin_split {first second} {
    set cells ".subckt rload A B R=1k\nr1 A B {R}\n.ends rload\n"
    append cells ".subckt cload VDD\nr1 VDD top 100\nc1 top 0 100f\n.ends cload\n"
    append cells ".subckt macro VDD\n"
    append cells "x$first VDD 0 rload R=[dict get {one 1k two 2k} $first]\n"
    append cells "x$second VDD 0 rload R=[dict get {one 1k two 2k} $second]\n"
    append cells "xcap VDD cload\n.ends macro\n"
    lassign [energy::sense_supplies $cells VDD] text sources
    set tree [energy::sensed_tree $sources [energy::instance_cells $text] xdut macro]
    lassign [energy::probe_lines $tree] saves measures
    set deck "* stand-in\n$text\n"
    append deck "vdd vdd 0 pwl(0 0 10p 1.2)\nxdut vdd macro\n.tran 1p 2n\n.control\n"
    append deck "save i(vdd) v(vdd)\n[join $saves \n]\nrun\nlet missing = 0\nlet from = 0\nlet to = 1n\n"
    append deck "meas tran supply_charge integ i(vdd) from=0 to=1n\n"
    append deck "let vdd_level = v(vdd)\[length(v(vdd)) - 1\]\n"
    append deck "[join $measures \n]\n.endc\n.end\n"
    set dir [file join [::tcltest::temporaryDirectory] energy_[pid]_[incr ::energy_count]]
    file mkdir $dir
    set path [file join $dir standin.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    file delete -force $dir
    lassign [energy::read_supplies $output] supplies total vdd
    return [energy::report $supplies $total $vdd 0.0]
}

# The report's names and energies, to 0.01 pJ
proc split_figures {lines} {
    set figures {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "block"} {
            lappend figures [lindex $words 1] [format %.2f [lindex $words 2]]
        } else {
            lappend figures [format %.2f [lindex $words end]]
        }
    }
    return $figures
}

test known-split {each load's energy, the largest first} -body {
    split_figures [standin_split one two]
} -result {2.29 2.29 xone 1.43 xtwo 0.72 xcap 0.14}

test known-split-order {the same split with the loads in the other order} -body {
    split_figures [standin_split two one]
} -result {2.29 2.29 xone 1.43 xtwo 0.72 xcap 0.14}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc fake_root {walk_vec} {
    set root [file join [::tcltest::temporaryDirectory] energy_root_[pid]_[incr ::energy_count]]
    file mkdir [file join $root bench include] [file join $root netlist]
    foreach {name text} [list start.vec "let first_edge = 5e-9" walk.vec $walk_vec] {
        set channel [open [file join $root bench include $name] w]
        puts $channel $text
        close $channel
    }
    set channel [open [file join $root netlist macro.spice] w]
    puts $channel ".subckt zapsen A VDD VSS\nxinv A B VDD VSS sg13g2_inv_1\n.ends zapsen"
    close $channel
    set channel [open [file join $root cells.spice] w]
    puts $channel "* cells"
    close $channel
    return $root
}

# Cycle 9 of 5 ns after the first edge at 5 ns: 50 to 55 ns
test read-window {the costliest read's cycle from the vector files} -body {
    set root [fake_root "let period       = 5e-9\nlet costliest_cycle = 9"]
    set window [energy::read_window $root]
    file delete -force $root
    set window
} -result {5e-08 5.5e-08}

test read-window-missing {vector files without the costliest cycle fail} -body {
    set root [fake_root "let period       = 5e-9"]
    catch {energy::read_window $root} message
    file delete -force $root
    set message
} -result {no costliest_cycle in the walk's vector files}

test deck-cut {the deck runs to the end of the cycle and integrates each driver} -body {
    set root [fake_root "let period       = 5e-9\nlet costliest_cycle = 9"]
    set template "* walk\n.include \$ROOT/netlist/macro.spice\nxdut a vdd 0 zapsen\n.options method=gear klu\n.tran 10p 110n 0 50p\n.control\nrun\n.endc\n.end"
    set text [energy::deck $template header.spice [file join $root cells.spice] $root $root]
    file delete -force $root
    set lines [split $text \n]
    list [lsearch -inline $lines ".tran *"] [lsearch -inline $lines "save i(*"] \
        [lsearch -inline $lines "let from = *"] [lsearch -inline $lines "let to = *"] \
        [lsearch -inline $lines ".options *"]
} -result {{.tran 10p 55.1n 0 50p} {save i(v.xdut.v_s_xinv)} {let from = 5e-08} {let to = 5.5e-08} {.options method=gear}}

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

test no-supplies {a run without supply lines fails} -body {
    energy::read_supplies "supply_charge_c = -1e-12\nvdd_v = 1.2"
} -returnCodes error -result {no supply lines in the run}

test garbled-supply {a supply line that is not a number fails} -body {
    energy::read_supplies "supply xdut.xa = 1.2e-1x\nsupply_charge_c = -1e-12\nvdd_v = 1.2"
} -returnCodes error -result {unreadable supply line: supply xdut.xa = 1.2e-1x}

test no-total {a run without the supply's charge fails} -body {
    energy::read_supplies "supply xdut.xa = 1e-12\nvdd_v = 1.2"
} -returnCodes error -result {no supply_charge_c in the run}

test short-sum {sensed supplies that miss part of the supply fail} -body {
    energy::report {{xdut.xa 1e-12} {xdut.xb 0.5e-12}} -2e-12 1.0 0.0
} -returnCodes error -result {sensed supplies sum to 1.5000 pJ against the supply's 2.0000 pJ}

test wrong-sign {a supply that took charge back fails} -body {
    energy::report {{xdut.xa -1e-12}} 1e-12 1.0 0.0
} -returnCodes error -result {the supply delivered no charge over the cycle}

test deck-error {an error line of the run fails} -body {
    energy::read_supplies "error: 3 supply integrals failed"
} -returnCodes error -result {error: 3 supply integrals failed}

cleanupTests
