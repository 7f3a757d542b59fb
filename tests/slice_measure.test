# ------------------------------------------------------------------
# slice_measure.test  resolve-time and loser measurements of the slice deck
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

set names {t_resolve_ns t_one_ns t_zero_ns loser_max loser_one loser_zero}

# SAE at 225 ps; outputs 100 and 150 ps later
test slice-known-answer {both delays, both losers and the worse of each} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER_ONE@ 0.2 @LOSER_ZERO@ 0.3}] code figures
    list $code [rounded_figures $figures $::names 3]
} -result {0 {0.150 0.100 0.150 0.300 0.200 0.300}}

test slice-other-order {the worse is taken whichever read it is} -body {
    lassign [run_slice {@SOB@ 375p @SO@ 325p @LOSER_ONE@ 0.3 @LOSER_ZERO@ 0.2}] code figures
    list $code [rounded_figures $figures $::names 3]
} -result {0 {0.150 0.150 0.100 0.300 0.300 0.200}}

test slice-loser-above-half {a losing output above half VDD is printed for its row to judge} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER_ONE@ 0.6 @LOSER_ZERO@ 0.1}] code figures
    list $code [rounded_figures $figures {t_resolve_ns loser_max} 3]
} -result {0 {0.150 0.600}}

test slice-no-output {an output that never rises stops the run} -body {
    lassign [run_slice {@SOB@ 2n @SO@ 375p @LOSER_ONE@ 0 @LOSER_ZERO@ 0}] code figures errors
    list $code [dict exists $figures t_resolve_ns] [dict exists $figures loser_max] $errors
} -result {1 0 0 {{error: SAE or SOB did not cross half VDD with BL0 lower}}}

test slice-no-second-output {an output that never rises in the second read stops the run} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 2n @LOSER_ONE@ 0 @LOSER_ZERO@ 0}] code figures errors
    list $code [dict exists $figures t_resolve_ns] $errors
} -result {1 0 {{error: SAE or SO did not cross half VDD with BLB0 lower}}}

test slice-no-sae {a circuit without SAE stops the run} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER_ONE@ 0 @LOSER_ZERO@ 0 "vsae sae" "vsae sae_other"}] \
        code figures errors
    list $code [dict exists $figures t_resolve_ns] $errors
} -result {1 0 {{error: SAE or SOB did not cross half VDD with BL0 lower}}}

test slice-no-loser {a circuit without SO stops the run} -body {
    lassign [run_slice {@SOB@ 325p @SO@ 375p @LOSER_ONE@ 0 @LOSER_ZERO@ 0 "vso  so " "vso  so_other "}] \
        code figures errors
    list $code [dict exists $figures loser_max] $errors
} -result {1 0 {{error: no excursion of SO with BL0 lower}}}

cleanupTests
