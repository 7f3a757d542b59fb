# ------------------------------------------------------------------
# budget.test  failure budget: erfc, integral, deck and parser
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases budget]
source [file join $root scripts budget.tcl]

# Relative difference, for known answers given to a few digits
proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

proc within {value expected tolerance} {
    return [expr {[relative $value $expected] < $tolerance}]
}

proc macro {one zero offset} {
    return [expr {exp([budget::log_macro_failure \
        [budget::log_group_failure $one $zero $offset 64] 4])}]
}

# Cells of spread s (sigma over mean) whose weakest of 64 has its median
# at 90 mV, both read polarities alike
proc plan_cells {spread} {
    set z [budget::median_minimum_z 64]
    set mean [expr {0.09 / (1.0 + $z * $spread)}]
    return [list $mean [expr {$spread * $mean}]]
}

set standin [budget::read_text [file join $cases standin.log]]

# ------------------------------------------------------------------
# erfc
# ------------------------------------------------------------------

test erfc-six {erfc(6) and the normal tail at z = 6} -body {
    list [within [budget::erfc 6.0] 2.1519736712498916e-17 1e-12] \
         [within [expr {exp([budget::log_upper 6.0])}] 9.865876450377012e-10 1e-12]
} -result {1 1}

test erfc-series {erfc on the series side and below zero} -body {
    list [within [budget::erfc 0.5] 0.4795001221869535 1e-12] \
         [within [budget::erfc -1.0] 1.842700792949715 1e-12] \
         [within [budget::erfc 1.9999] 0.004679802092970365 1e-9]
} -result {1 1 1}

# Far past where a double holds erfc itself
test erfc-far {log erfc at z = 40 from the asymptotic series} -body {
    set z 40.0
    set expected [expr {-$z * $z - log($z * sqrt(acos(-1))) + log(1 - 0.5 / ($z * $z))}]
    expr {abs([budget::log_erfc $z] - $expected) < 1e-6}
} -result 1

test erfc-garbled {erfc of a word fails} -body {
    budget::erfc abc
} -returnCodes error -match glob -result {log_erfc of a non-number*}

# ------------------------------------------------------------------
# Failure integral
# ------------------------------------------------------------------

# The plan's case: the median of the weakest of 64 cells at 90 mV for
# both read polarities, an offset of mean 0 and sigma 12 mV, four groups.
# Its figures are 1.7e-11, 7.7e-10, 2.2e-8 and 2.1e-6 for a cell spread
# of 7.5, 10, 12 and 15% of the mean.
test plan-case {the plan's four cell spreads} -body {
    set result {}
    foreach spread {0.075 0.10 0.12 0.15} expected {1.7e-11 7.7e-10 2.2e-8 2.1e-6} {
        set cells [plan_cells $spread]
        lappend result [within [macro $cells $cells {0 0.012}] $expected 0.04]
    }
    set result
} -result {1 1 1 1}

# Doubling the cell spread from 7.5 to 15% takes the figure from
# 1.66e-11 to 2.14e-6
test spread-factor-2 {a factor of 2 in the cell spread} -body {
    set narrow [plan_cells 0.075]
    set wide [plan_cells 0.15]
    set ratio [expr {[macro $wide $wide {0 0.012}] / [macro $narrow $narrow {0 0.012}]}]
    within $ratio 1.289e5 0.02
} -result 1

# Cells of almost no spread: the group fails where the offset passes
# 100 mV on either side, 2 Q(10), and the macro at four times that
test tiny-known {a tiny failure, 8 Q(10)} -body {
    within [macro {0.1 1e-5} {0.1 1e-5} {0 0.01}] [expr {8 * 7.619853024160593e-24}] 0.1
} -result 1

test tiny-integral {a tiny failure against a finer reference integral} -body {
    within [macro {0.15 0.012} {0.15 0.012} {0.002 0.008}] 1.411344651653927e-22 0.01
} -result 1

# Margins as at typ (200 mV, 12 mV spread) put the failure near 1e-47,
# where the offset's mass beyond its own 12 sigma (1.8e-33 a group) once
# stood in for the whole figure; two offset sigmas must give two figures,
# each as a four times finer integral gives it
test margin-not-floor {at large margins the figure follows the offset} -body {
    set figures {}
    foreach sigma {0.006 0.007} {
        set log_group [budget::log_group_failure {0.2 0.012} {0.2 0.012} [list 0 $sigma] 64]
        lappend figures [format %.3f [expr {[budget::log_macro_failure $log_group 4] / log(10)}]]
    }
    set figures
} -result {-47.120 -43.855}

test near-one {a failure near 1: an offset sigma twice the differential} -body {
    within [macro {0.1 0.01} {0.1 0.01} {0 0.2}] 0.9921063948907117 1e-4
} -result 1

# Read of 0 weaker (120 mV) than read of 1 (150 mV): a positive offset
# mean helps it, a negative one hurts it
test offset-sign {the sign of the offset mean} -body {
    list [within [macro {0.15 0.012} {0.12 0.012} {0.004 0.008}] 1.0396320603071869e-15 0.01] \
         [within [macro {0.15 0.012} {0.12 0.012} {-0.004 0.008}] 1.1207167794618994e-13 0.01]
} -result {1 1}

test polarity-mirror {swapping the polarities and the offset sign} -body {
    set one [macro {0.15 0.012} {0.12 0.010} {0.004 0.008}]
    set two [macro {0.12 0.010} {0.15 0.012} {-0.004 0.008}]
    expr {[relative $one $two] < 1e-9}
} -result 1

# The timing read is scaled by the read-1 mean, 8 mV per uA in both
test weakest-both-orders {the weakest median picks the lower polarity} -body {
    set first [budget::evaluate {3e-5 3.2e-5 2.8e-5} {2e-5 2.1e-5 1.9e-5} 4e-10 5e-14 0.24 3e-5 {0.001 -0.001 0.003}]
    set second [budget::evaluate {2e-5 2.1e-5 1.9e-5} {3e-5 3.2e-5 2.8e-5} 4e-10 5e-14 0.16 2e-5 {0.001 -0.001 0.003}]
    list [format %.2f [dict get $first dv_weakest_mv]] [format %.2f [dict get $second dv_weakest_mv]]
} -result {141.61 141.61}

test spread-zero {a zero spread fails} -body {
    budget::log_group_failure {0.1 0} {0.1 0.01} {0 0.01} 64
} -returnCodes error -match glob -result {a spread must be positive*}

test macro-of-tiny {four groups at a group failure below any double} -body {
    format %.6f [expr {[budget::log_macro_failure -2000.0 4] - (log(4) - 2000.0)}]
} -result 0.000000

test p-fail-text {p_fail printed from its log} -body {
    list [budget::p_fail_text -11.779] [budget::p_fail_text 0.0]
} -result {1.6634e-12 1.0000e+0}

test p-fail-underflow {a figure below a double stops the run} -body {
    budget::p_fail_text -400.5
} -returnCodes error -match glob -result {p_fail underflows a double*}

# ------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------

proc report_figures {text} {
    set figures [dict create]
    foreach line [budget::report [budget::parse $text]] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

# 27 and 33 uA alternate on each side and the timing read gives 168 mV:
# the differentials have a mean of 168 mV and a sigma of 16.8 mV (times
# sqrt(256/255)); the offsets +5 and -5 mV alternate. T_SE 400 ps and
# C_BL 50 fF would give 240 mV for the mean cell, so line_ratio is 0.7.
# The reference p_fail is the group integral at 60 digits (mpmath's
# quad over the offset, Python 3.11), 3.0920e-19.
test standin-report {figures of the stand-in output} -body {
    set figures [report_figures $standin]
    list [within [dict get $figures p_fail] 3.092030187447661e-19 0.01] \
         [dict get $figures i_read1_ua] [dict get $figures sigma_read1_ua] \
         [dict get $figures dv_mean0_mv] [dict get $figures vos_mean_mv] \
         [dict get $figures vos_sigma_mv] [dict get $figures t_se_ps] \
         [dict get $figures c_bl_ff] [dict get $figures dv_fire_mv] \
         [dict get $figures line_ratio]
} -result {1 30.000 3.006 168.00 0.000 5.064 400.0 50.00 168.00 0.700}

# The same cells spread by 3.006 uA over 30 uA on each side, 10.02% of
# the mean, and the timing read does not change that
test standin-spread {the cell spread that the budget takes, both polarities} -body {
    set figures [report_figures $standin]
    set twice [report_figures [string map {"dv_fire = 0.168" "dv_fire = 0.336"} $standin]]
    list [dict get $figures spread1_pct] [dict get $figures spread0_pct] [dict get $twice spread1_pct]
} -result {10.02 10.02 10.02}

# The differentials follow the timing read, not T_SE / C_BL: twice the
# read doubles them, and twice T_SE halves only line_ratio
test standin-dv-fire-factor-2 {a factor of 2 in the timing read} -body {
    set twice [report_figures [string map {"dv_fire = 0.168" "dv_fire = 0.336"} $standin]]
    set slow [report_figures [string map {"t_se = 4e-10" "t_se = 8e-10"} $standin]]
    list [dict get $twice dv_mean1_mv] [dict get $twice line_ratio] \
         [dict get $slow dv_mean1_mv] [dict get $slow line_ratio]
} -result {336.00 1.400 168.00 0.350}

# The timing cell at half the mean current doubles every differential:
# its own draw is taken out of the figure
test standin-timing-cell-factor-2 {a timing cell of half the mean current} -body {
    set weak [report_figures [string map {"i_timing = 3e-05" "i_timing = 1.5e-05"} $standin]]
    list [dict get $weak dv_mean1_mv] [dict get $weak dv_mean0_mv] [dict get $weak line_ratio] \
         [dict get $weak i_timing_ua]
} -result {336.00 336.00 1.400 15.000}

test standin-no-timing-cell {a missing timing cell current fails} -body {
    budget::parse [string map {"i_timing = 3e-05\n" ""} $standin]
} -returnCodes error -result {no i_timing in the output}

test standin-timing-cell-sign {a timing cell current that is not positive fails} -body {
    budget::report [budget::parse [string map {"i_timing = 3e-05" "i_timing = -3e-05"} $standin]]
} -returnCodes error -result {the timing cell's read current is -3e-05 A, not positive}

test standin-no-dv-fire {a missing timing read fails} -body {
    budget::parse [string map {"dv_fire = 0.168\n" ""} $standin]
} -returnCodes error -result {no dv_fire in the output}

# A stored 1 must leave SBL above SBLB; the deck's -99 for a differential
# it could not read ends here too
test standin-dv-fire-sign {a timing read of the wrong sign fails} -body {
    budget::report [budget::parse [string map {"dv_fire = 0.168" "dv_fire = -0.168"} $standin]]
} -returnCodes error -match glob -result {the timing read of a stored 1 gave -0.168 V*}

test standin-dv-fire-garbled {a garbled timing read fails} -body {
    budget::parse [string map {"dv_fire = 0.168" "dv_fire = 0.1.68"} $standin]
} -returnCodes error -result {unreadable dv_fire: 0.1.68}

test standin-missing-cell {a missing cell line fails} -body {
    budget::parse [string map {"cell 17 3.3e-5 2.7e-5\n" ""} $standin]
} -returnCodes error -result {cell 18 out of order}

test standin-missing-amplifier {a missing amplifier fails} -body {
    budget::parse [regsub -line {^amplifier 39 .*$} $standin ""]
} -returnCodes error -result {39 of 40 offsets in the output}

test standin-cut-line {a line cut by a note on stderr fails} -body {
    budget::parse [string map {"cell 5 3.3e-5 2.7e-5" "cell 5 3.3Note: Starting dynamic gmin stepping"} $standin]
} -returnCodes error -match glob -result {*cell 6 out of order*}

test standin-garbled-number {a garbled current fails} -body {
    budget::parse [string map {"cell 5 3.3e-5" "cell 5 3.3.e-5"} $standin]
} -returnCodes error -result {cell 5: unreadable read current 3.3.e-5}

test standin-no-t-se {a missing T_SE fails} -body {
    budget::parse [string map {"t_se = 4e-10\n" ""} $standin]
} -returnCodes error -result {no t_se in the output}

test standin-error-line {an error line of the deck fails} -body {
    budget::parse "error: an edge of the timing or C_BL run was not found\n$standin"
} -returnCodes error -result {error: an edge of the timing or C_BL run was not found}

test standin-undecided {an undecided amplifier fails} -body {
    budget::parse [string map {"undecided = 0" "undecided = 2"} $standin]
} -returnCodes error -result {2 amplifier decisions below 0.8 VDD}

test standin-crossed {lines read the wrong way across a decision fail} -body {
    budget::parse [string map {"amplifier 3 -0.008 -0.004 -0.006 -0.004" "amplifier 3 -0.008 -0.004 -0.004 -0.006"} $standin]
} -returnCodes error -match glob -result {amplifier 3: the lines read*}

# A search that decided high at every step keeps the lower bound of the
# range and no reading below the offset, which the deck leaves at 0;
# one that decided low at every step, the mirror
test standin-range-end {an offset beyond the search fails} -body {
    set below [catch {budget::parse [string map {"amplifier 3 -0.008 -0.004 -0.006 -0.004" \
        "amplifier 3 -0.128 -0.124 0 -0.121"} $standin]} first]
    set above [catch {budget::parse [string map {"amplifier 4 0.004 0.008 0.004 0.006" \
        "amplifier 4 0.124 0.128 0.121 0"} $standin]} second]
    list $below $first $above $second
} -result {1 {amplifier 3: its offset lies beyond the search of plus or minus 128 mV} 1 {amplifier 4: its offset lies beyond the search of plus or minus 128 mV}}

# The last steps just inside both ends of the search are readings
test standin-range-near-end {offsets near both ends of the search are read} -body {
    set figures [budget::parse [string map {"amplifier 3 -0.008 -0.004 -0.006 -0.004" \
        "amplifier 3 -0.124 -0.120 -0.123 -0.121" "amplifier 4 0.004 0.008 0.004 0.006" \
        "amplifier 4 0.120 0.124 0.121 0.123"} $standin]]
    lrange [dict get $figures offsets] 3 4
} -result {-0.122 0.122}

test standin-empty {an empty output fails} -body {
    budget::parse ""
} -returnCodes error -result {0 of 256 cell currents in the output}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

set bl_diff [budget::read_text [file join $root bench bl_diff.sp]]

test timing-part {bl_diff's circuit on VDDT, its word line from 1.25 ns} -body {
    set text [budget::timing_part $bl_diff]
    list [regexp -line {^vdd\s} $text] [regexp -line {^xchain rwl active rd sae_early_n sae sae_rd write_tap_n wdone vddt 0 sae_chain$} $text] \
         [regexp {vact act_src 0 pwl\(0 0 1250p 0 1300p \{vdd\}\)} $text] [regexp {\.nodeset|\.ic } $text]
} -result {0 1 1 0}

test timing-ic {the timing column's cell 5 holds 1 and the others 0} -body {
    set text [budget::timing_ic $bl_diff]
    list [llength [split $text "\n"]] \
         [regexp -line {^\.ic v\(xcol\.xcell5\.q\)=\{1\*vdd\}\s+v\(xcol\.xcell5\.qb\)=\{\(1-1\)\*vdd\}$} $text] \
         [regexp -all -line {^\.ic v\(xcol\.xcell\d+\.q\)=\{\(1-1\)\*vdd\}} $text] [string match "*stored*" $text]
} -result {16 1 15 0}

test timing-ic-cut {a bl_diff text short of its stored data fails} -body {
    budget::timing_ic [regsub -line {^\.ic v\(xcol\.xcell9\..*$} $bl_diff ""]
} -returnCodes error -result {bl_diff.sp holds 15 of the 16 .ic lines of its column}

# ------------------------------------------------------------------
# Failed analyses in the simulator's notes
# ------------------------------------------------------------------

# budget.err of a scratch run of the budget of 6898a97 at sf, sample 1,
# copied as it was written: the five steps of that version, each ended
# by its stop
set clean [budget::read_text [file join $cases clean.err]]

test notes-clean {the notes of five stopped steps hold no failure} -body {
    spice_analysis_failures $clean
} -result {}

# The same words right after a stop end a transient at its stop; after
# an operating point they end one that never ran
test notes-after-stop {a transient that ends at its stop does not fail} -body {
    spice_analysis_failures [string map {"doAnalyses: pause requested" \
        "doAnalyses: Too many iterations without convergence"} $clean]
} -result {}

test notes-no-convergence {a transient that did not converge fails} -body {
    spice_analysis_failures [string map {"Dynamic gmin stepping completed\n684" \
        "Dynamic gmin stepping completed\ndoAnalyses: Too many iterations without convergence\n684"} $clean]
} -result {{doAnalyses: Too many iterations without convergence}}

test notes-timestep {a time step too small and a missing vector fail} -body {
    spice_analysis_failures "$clean\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"abl3\"\nError: no such vector so3\n"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "abl3"} {Error: no such vector so3}}

test timing-part-cut {a bl_diff text without its sources fails} -body {
    budget::timing_part [regsub -line {^vhigh .*$} $bl_diff ""]
} -returnCodes error -result {bl_diff.sp lacks one of its sources vdd, vhigh and vact}

proc deck_texts {} {
    global root
    set netlist [file join [temporaryDirectory] budget_cells_[pid].spice]
    set channel [open $netlist w]
    puts $channel ".subckt sense_slice a b\n.ends"
    close $channel
    set header [file join [temporaryDirectory] budget_header_[pid].spice]
    set channel [open $header w]
    puts $channel ".option seed=12 \n.param vdd=1.2"
    close $channel
    set texts {}
    foreach name {read probe offset} {
        lappend texts [budget::${name}_deck $header $netlist $root]
    }
    file delete $netlist $header
    return $texts
}

test deck-instances {the read deck holds the cells, the offset deck the 40 slices} -body {
    lassign [deck_texts] read probe offset
    list [regexp -all -line {^xcell\d+ .* bitcell$} $read] \
         [regexp -all -line {^xamp\d+ .* sense_slice$} $read] \
         [regexp -all -line {^xcell\d+ .* bitcell$} $offset] \
         [regexp -all -line {^xamp\d+ .* sense_slice$} $offset] \
         [regexp -all -line {^reset} "$read$offset"] [regexp -all -line {^alter @vk\d+\[pwl\]} $offset] \
         [regexp -all -line {^\.include .*sense_slice\.spice$} "$read$offset"]
} -result {256 0 0 40 0 40 0}

# The probe must draw the read deck's mismatch device by device, so its
# devices are the read deck's in the same order; only sources differ
test deck-probe-same-devices {the probe deck's devices are the read deck's, in order} -body {
    lassign [deck_texts] read probe offset
    set devices {}
    foreach text [list $read $probe] {
        lappend devices [lsearch -all -inline -regexp [split $text \n] {^x}]
    }
    list [expr {[lindex $devices 0] eq [lindex $devices 1]}] [expr {[llength [lindex $devices 0]] > 256}] \
         [regexp -all -line {^vprobe_} $probe] [regexp -all -line {^vprobe_} $read] \
         [regexp -line {^vact act_src 0 0$} $probe]
} -result {1 1 3 0 1}

test deck-offset-seed {the amplifiers draw on another seed than the cells} -body {
    lassign [deck_texts] read probe offset
    list [regexp -all -line {^\.option seed=7931$} $offset] [regexp -all -line {^\.option seed} $offset] \
         [regexp -all -line {^\.param vdd=1.2$} $offset] [regexp -all -line {^\.include .*budget_header} $offset] \
         [regexp -all -line {^\.option seed} $read]
} -result {1 1 1 0 0}

cleanupTests
