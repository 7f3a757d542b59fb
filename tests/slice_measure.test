# ------------------------------------------------------------------
# slice_measure.test  resolve-time measurement of the slice deck
# ------------------------------------------------------------------

# Each test runs the .control block of bench/slice.sp, as committed, on the
# stand-in circuit tests/cases/bench/slice_probe.cir, whose SAE, SO and SOB
# have known edges, and reads the figures that the deck prints.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::env(ROOT) $root
source [file join $here ngspice_run.tcl]

proc slice_control {} {
    global root
    set channel [open [file join $root bench slice.sp]]
    set text [read $channel]
    close $channel
    set first [string first "\n.control\n" $text]
    set last  [string first "\n.endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "slice.sp has no .control block"
    }
    return [string range $text $first+1 $last+5]
}

proc run_slice {fields} {
    global here
    set channel [open [file join $here cases bench slice_probe.cir]]
    set circuit [string map $fields [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $circuit field]} {
        error "field $field of slice_probe.cir is not filled"
    }
    return [run_ngspice [join [list "* stand-in for slice.sp" $circuit [slice_control] ".end"] \n]]
}

set names {t_resolve_ns t_one_ns t_zero_ns}

# SAE at 225 ps; outputs 100 and 150 ps later
test slice-known-answer {both delays and the worse of them} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER@ 0}] code figures
    list $code [rounded_figures $figures $::names 3]
} -result {0 {0.150 0.100 0.150}}

test slice-other-order {the worse delay is taken whichever read it is} -body {
    lassign [run_slice {@SOB@ 375p @SO@ 325p @LOSER@ 0}] code figures
    list $code [rounded_figures $figures $::names 3]
} -result {0 {0.150 0.150 0.100}}

test slice-loser-below-half {a losing output that stays under half VDD passes} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER@ 0.4}] code figures
    list $code [rounded_figures $figures {t_resolve_ns} 3]
} -result {0 0.150}

test slice-wrong-output {a losing output above half VDD stops the run} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER@ 0.6}] code figures errors
    list $code [dict exists $figures t_resolve_ns] $errors
} -result {1 0 {{error: SO rose with BL0 lower}}}

test slice-no-output {an output that never rises stops the run} -body {
    lassign [run_slice {@SOB@ 2n @SO@ 375p @LOSER@ 0}] code figures errors
    list $code [dict exists $figures t_resolve_ns] $errors
} -result {1 0 {{error: SAE or SOB did not cross half VDD with BL0 lower}}}

test slice-no-sae {a circuit without SAE stops the run} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER@ 0 "vsae sae" "vsae sae_other"}] \
        code figures errors
    list $code [dict exists $figures t_resolve_ns] $errors
} -result {1 0 {{error: SAE or SOB did not cross half VDD with BL0 lower}}}

cleanupTests
