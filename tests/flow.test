# ------------------------------------------------------------------
# flow.test  reports of the control's OpenROAD flow
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow run.tcl]
set cases [file join $here cases flow]

proc case {name} {
    read_text [file join $::cases $name]
}

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

# Worst of each section: a violated output among met ones, and a violated
# hold beside met ones
test slack-known {worst slack of each corner and check} -body {
    dict get [flow_slacks [case worst_first.rpt]] "slow max"
} -result -0.0223

test slack-order {the worst wins whether it comes first or last} -body {
    set first [flow_slacks [case worst_first.rpt]]
    set last  [flow_slacks [case worst_last.rpt]]
    list [dict get $first "slow max"] [dict get $last "slow max"]
} -result {-0.0223 -0.0223}

test slack-sections {each section keeps its own worst} -body {
    set worst [flow_slacks [case worst_first.rpt]]
    lmap section {"slow max" "slow min" "fast max" "fast min"} {dict get $worst $section}
} -result {-0.0223 0.2478 0.3460 -0.0300}

test slack-garbled {an endpoint line without its three columns fails} -body {
    flow_slacks [case garbled.rpt]
} -returnCodes error -match glob -result {unreadable endpoint: WLEN*}

test slack-sign {a negative slack marked met fails} -body {
    flow_slacks [case disagree.rpt]
} -returnCodes error -match glob -result {slack and verdict disagree*}

test slack-section-missing {a report without the fast hold section fails} -body {
    flow_slacks [case no_section.rpt]
} -returnCodes error -result {no section fast min in the timing report}

test slack-no-paths {a section without endpoints fails} -body {
    flow_slacks [case no_paths.rpt]
} -returnCodes error -result {no endpoint in section fast max}

test slack-empty {an empty report fails} -body {
    flow_slacks ""
} -returnCodes error -result {no section slow max in the timing report}

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

test route-clean {the last count of the log, with an empty report} -body {
    flow_route_violations [case route_clean.log] [case drc_none.rpt]
} -result 0

test route-known {DRC violations and antenna nets add up} -body {
    flow_route_violations [case route_dirty.log] [case drc_two.rpt]
} -result 3

test route-mismatch {a report that lists fewer violations than the log fails} -body {
    flow_route_violations [case route_dirty.log] [case drc_none.rpt]
} -returnCodes error -result {the DRC report lists 0 violations and the log counts 2}

test route-uncounted {a log without a violation count fails} -body {
    flow_route_violations [case route_uncounted.log] [case drc_two.rpt]
} -returnCodes error -result {no violation count in the detailed routing log}

test derate-known {both derates in the final constraints} -body {
    flow_derate [case derated.sdc]
} -result {}

test derate-missing {constraints without the late derate fail} -body {
    flow_derate [case early_only.sdc]
} -returnCodes error -result {the final constraints have no late derate of 1.05}

test derate-wrong {a late derate of 10% fails} -body {
    flow_derate [case wrong_late.sdc]
} -returnCodes error -result {the final constraints have no late derate of 1.05}

# ------------------------------------------------------------------
# Kept cells
# ------------------------------------------------------------------

test kept-known {kept instances, with the generate loop unrolled} -body {
    lmap pair [kept_cells [case kept.sv]] {join $pair " "}
} -result {{top_driver sg13g2_inv_4} {lanes[0].lane_driver sg13g2_buf_2} {lanes[1].lane_driver sg13g2_buf_2} {last_gate sg13g2_nand2_1}}

test kept-survive {every kept cell in the routed netlist} -body {
    kept_missing [kept_cells [case kept.sv]] [flow_instances [case kept_final.v]]
} -result {}

test kept-removed {a kept gate removed by the flow is found} -body {
    kept_missing [kept_cells [case kept.sv]] [flow_instances [case kept_removed.v]]
} -result last_gate

test kept-resized {a kept driver of another size is found} -body {
    kept_missing [kept_cells [case kept.sv]] [flow_instances [case kept_resized.v]]
} -result {{lanes[1].lane_driver}}

test kept-none {RTL without kept cells fails} -body {
    kept_cells "module empty; endmodule"
} -returnCodes error -result {no kept kit cell in the RTL}

# ------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------

test run-stage-fails {a failing stage fails the run} -setup {
    set root [makeDirectory flow_root]
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file join $cases broken]
} -body {
    flow_run $root
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
    removeDirectory flow_root
} -returnCodes error -match glob -result {the flow failed: *GPL-0301*}

test run-no-report {a flow that writes no report fails} -setup {
    set root [makeDirectory flow_root]
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file join $cases silent]
} -body {
    flow_run $root
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
    removeDirectory flow_root
} -returnCodes error -result {missing 6_1_fill.sdc}

cleanupTests
