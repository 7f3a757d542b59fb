# ------------------------------------------------------------------
# run.tcl  the control through the stock OpenROAD flow
# ------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir kept.tcl]
source [file join $flow_dir .. scripts cpu_seconds.tcl]

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

# Worst slack of each section of the endpoint report that report.tcl
# writes, as a dict keyed "corner max" or "corner min". Every section must
# be there with at least one endpoint.
proc flow_slacks {text} {
    set slacks [dict create]
    set section ""
    foreach line [split $text "\n"] {
        if {[regexp {^== (slow|fast) (max|min)$} $line -> corner delay]} {
            set section "$corner $delay"
            if {[dict exists $slacks $section]} {
                error "section $section twice in the timing report"
            }
            dict set slacks $section {}
            continue
        }
        if {![regexp {\((MET|VIOLATED)\)\s*$} $line]} {
            continue
        }
        if {$section eq ""} {
            error "endpoint before any section: $line"
        }
        if {![regexp {^\S+ \(.*\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$} \
                 $line -> required actual slack tag]} {
            error "unreadable endpoint: $line"
        }
        if {($tag eq "MET") != ($slack >= 0)} {
            error "slack and verdict disagree: $line"
        }
        dict lappend slacks $section $slack
    }
    set worst [dict create]
    foreach corner {slow fast} {
        foreach delay {max min} {
            set section "$corner $delay"
            if {![dict exists $slacks $section]} {
                error "no section $section in the timing report"
            }
            set values [dict get $slacks $section]
            if {[llength $values] == 0} {
                error "no endpoint in section $section"
            }
            dict set worst $section [tcl::mathfunc::min {*}$values]
        }
    }
    return $worst
}

# Violations left by detailed routing: the last count in its log, which the
# DRC report must list one by one, and the antenna nets found after it
proc flow_route_violations {log report} {
    set drc ""
    set antenna ""
    foreach line [split $log "\n"] {
        regexp {Number of violations = (\d+)\.} $line -> drc
        regexp {ANT-0002\] Found (\d+) net violations\.} $line -> antenna
    }
    if {$drc eq ""} {
        error "no violation count in the detailed routing log"
    }
    if {$antenna eq ""} {
        error "no antenna check in the detailed routing log"
    }
    set listed [llength [regexp -all -inline -line {^violation type:} $report]]
    if {$listed != $drc} {
        error "the DRC report lists $listed violations and the log counts $drc"
    }
    return [expr {$drc + $antenna}]
}

# The constraints that the final report reads must still hold the derate
proc flow_derate {sdc} {
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$edge (\\S+)\\s*\$" $sdc -> value]
                || abs($value - $factor) > 1e-6} {
            error "the final constraints have no $edge derate of $factor"
        }
    }
}

# Instances of a netlist written by the flow, as {name cell} pairs
proc flow_instances {text} {
    set instances {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(} $line -> cell name]} {
            lappend instances [list $name $cell]
        }
    }
    if {[llength $instances] == 0} {
        error "no kit cell in the netlist"
    }
    return $instances
}

proc read_text {path} {
    if {![file readable $path]} {
        error "missing [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

proc flow_run {root} {
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {[info exists ::env(FLOW_HOME)]} {
        set flow_home $::env(FLOW_HOME)
    } else {
        set flow_home /opt/orfs/flow
    }
    if {![file readable [file join $flow_home Makefile]]} {
        error "no ORFS Makefile in $flow_home"
    }

    # Every run starts afresh, since the flow does not track its settings
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set stage [file join $work logs ihp-sg13g2 ctrl base]
    set failed [catch {exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flow_home \
        WORK_HOME=$work [file join $stage 6_report.log] >& [file join $work flow.log]}]
    if {$failed} {
        set lines [split [read_text [file join $work flow.log]] \n]
        set said [lsearch -all -inline -regexp $lines {ERROR|Error}]
        error "the flow failed: [join [lrange $said 0 3] { / }]"
    }

    set reports [file join $work reports ihp-sg13g2 ctrl base]
    set results [file join $work results ihp-sg13g2 ctrl base]
    flow_derate [read_text [file join $results 6_1_fill.sdc]]
    set slacks [flow_slacks [read_text [file join $reports ctrl_timing.rpt]]]
    set violations [flow_route_violations [read_text [file join $stage 5_2_route.log]] \
                        [read_text [file join $reports 5_route_drc.rpt]]]

    set kept [kept_cells [read_text [file join $root rtl ctrl.sv]]]
    set missing [kept_missing $kept [flow_instances [read_text [file join $results 6_final.v]]]]
    if {[llength $missing] > 0} {
        error "kept cells missing from the routed netlist: $missing"
    }

    return [list route_violations $violations \
                setup_slack_slow_ns [dict get $slacks "slow max"] \
                hold_slack_slow_ns  [dict get $slacks "slow min"] \
                setup_slack_fast_ns [dict get $slacks "fast max"] \
                hold_slack_fast_ns  [dict get $slacks "fast min"] \
                kept_cells [llength $kept]]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set figures [flow_run [pwd]]
        set cpu [process_cpu_seconds /proc [pid] [exec getconf CLK_TCK]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.2f" $cpu]
}
