# ------------------------------------------------------------------
# offset_run.test  paired offset runs of bench/offset.sp
# ------------------------------------------------------------------

# The committed deck runs through scripts/offset.tcl on stand-in cells
# whose slices are ideal comparators with known offsets.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bench]
set ::env(ROOT) $root
source [file join $root scripts offset.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set template [read_file [file join $root bench offset.sp]]

# Runs the pair on the stand-in cells with $fields filled in, and on the
# deck with $edits applied. Returns the offsets rounded to 1 mV (the
# search ends on a 0.5 mV interval) and the
# shares to 0.01, or the error.
proc run_pair {fields {edits {}}} {
    global root cases template
    set folder [file join [temporaryDirectory] offset_[pid]_[incr ::offset_count]]
    file mkdir $folder
    set cells [string map $fields [read_file [file join $cases offset_cells.spice]]]
    if {[regexp {@[A-Z_]+@} $cells field]} {
        error "field $field of offset_cells.spice is not filled"
    }
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    puts $channel $cells
    close $channel
    set failed [catch {offset_pair [string map $edits $template] \
        [file join $cases offset_header.spice] $netlist $root $folder} figures]
    file delete -force $folder
    if {$failed} {
        return [list error $figures]
    }
    set result {}
    foreach name {vos_mv share vos_plain_mv share_plain} digits {0 2 0 2} {
        lappend result [format %.${digits}f [dict get $figures $name]]
    }
    return $result
}

set known {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 1 @SHARE@ 0.6}

# ------------------------------------------------------------------
# Offsets and share
# ------------------------------------------------------------------

# Nine halvings of 256 mV leave 0.5 mV
test pair-known-answer {each twin's offset and share, each its own} -body {
    run_pair $known
} -result {7 0.60 -23 0.60}

test pair-other-order {the twins are not swapped} -body {
    run_pair {@VOS_S@ -0.031 @VOS_P@ 0.012 @SWING@ 1 @SHARE@ 0.25}
} -result {-31 0.25 12 0.25}

test pair-share-factor {a share of 0.5 is not read as 1} -body {
    lrange [run_pair {@VOS_S@ 0.002 @VOS_P@ 0.002 @SWING@ 1 @SHARE@ 0.5}] 1 1
} -result {0.50}

# ------------------------------------------------------------------
# Runs that must stop
# ------------------------------------------------------------------

test pair-undecided {an output short of 0.8 VDD stops the run} -body {
    run_pair {@VOS_S@ 0.007 @VOS_P@ -0.023 @SWING@ 0.7 @SHARE@ 0.6}
} -result {error {error: 9 amplifier decisions below 0.8 VDD}}

test pair-pinned-high {an offset above the range stops the run} -body {
    run_pair {@VOS_S@ 0.2 @VOS_P@ -0.023 @SWING@ 1 @SHARE@ 0.6}
} -result {error {error: the search reached the end of the +/-128 mV range}}

test pair-pinned-low {an offset below the range of the twin stops the run} -body {
    run_pair {@VOS_S@ 0.007 @VOS_P@ -0.2 @SWING@ 1 @SHARE@ 0.6}
} -result {error {error: the search reached the end of the +/-128 mV range}}

test pair-wide-offsets {offsets beyond 64 mV inside the range are measured, each its own} -body {
    run_pair {@VOS_S@ 0.105 @VOS_P@ -0.087 @SWING@ 1 @SHARE@ 0.6}
} -result {105 0.60 -87 0.60}

test pair-no-step {a line that the step does not reach stops the run} -body {
    run_pair $known {"xckb kb blb cparasitic" "xckb kb 0 cparasitic"}
} -result {error {error: coupling ratio outside 0.01 to 1}}

# With SO gone the output reads 0 V through its 1 Tohm, so only the steps
# that SOB wins are decided
test pair-missing-output {an output that is not in the circuit stops the run} -body {
    run_pair [concat $known {"bso   so " "bso   so_other "}]
} -result {error {error: 8 amplifier decisions below 0.8 VDD}}

test pair-missing-input {an amplifier input that cannot be read stops the share run} -body {
    run_pair [concat $known {"bsbl  sbl " "bsbl  sbl_other "}]
} -result {error {error: the input difference was not read in the share run}}

# ------------------------------------------------------------------
# Decks and figures
# ------------------------------------------------------------------

test deck-plain-instance {the plain deck differs only on the slice instance} -body {
    set netlist [file join $cases offset_cells.spice]
    set header [file join $cases offset_header.spice]
    set stabilized [split [offset_deck $template $header $netlist $root stabilized] \n]
    set plain [split [offset_deck $template $header $netlist $root plain] \n]
    set differ {}
    foreach one $stabilized other $plain {
        if {$one ne $other} {
            lappend differ [lindex $other end]
        }
    }
    list [llength $stabilized] [expr {[llength $plain] == [llength $stabilized]}] $differ
} -match glob -result {* 1 sense_slice_plain}

test deck-levels {the hand-written slice levels come in only where the cells lack them} -body {
    set folder [file join [temporaryDirectory] levels_[pid]]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    puts $channel ".subckt sense_slice a b\n.ends sense_slice"
    close $channel
    set deck [offset_deck $template header.spice $netlist $root stabilized]
    file delete -force $folder
    list [regexp {netlist/sense_slice\.spice} $deck] [regexp {netlist/sense_slice_plain\.spice} $deck] \
        [string range $deck 0 [string first \n $deck]]
} -result [list 0 1 "* offset\n"]

test deck-no-slice {a deck without the slice instance fails} -body {
    offset_deck "* t\nxother a b sense_slice_extra\n" h n $root plain
} -returnCodes error -result {the offset deck has no xslice instance of sense_slice}

test deck-unknown-twin {an unknown twin fails} -body {
    offset_deck "* t\nxslice a b sense_slice\n" h [file join $cases offset_cells.spice] $root other
} -returnCodes error -result {unknown twin other}

test figures-missing {a run without its figure fails} -body {
    offset_figures "vos_mv = 1.5\ncpu_s = 2" {vos_mv share cpu_s}
} -returnCodes error -result {no share in the run}

test figures-garbled {an unreadable figure fails} -body {
    offset_figures "vos_mv = 1.5x\nshare = 1\ncpu_s = 2" {vos_mv share cpu_s}
} -returnCodes error -result {unreadable figure: vos_mv = 1.5x}

test figures-error-line {an error line fails} -body {
    offset_figures "error: something\nvos_mv = 1.5" {vos_mv}
} -returnCodes error -result {error: something}

# A stop condition on a node that is not saved is ignored with a warning
# at every time point, and the transient runs to its end
test stop-node-saved {the node that ends each step is saved} -body {
    set channel [open [file join $root bench offset.sp]]
    set text [read $channel]
    close $channel
    regexp -line {^save (.*)$} $text -> saved
    set missing {}
    foreach {- node} [regexp -all -inline -line {^stop when v\((\w+)\)} $text] {
        if {$node ni $saved} { lappend missing $node }
    }
    list [llength [regexp -all -line {^stop when} $text]] $missing
} -result {1 {}}

# A control line that fails prints its error and ngspice goes on, so
# the runner reads the notes: a missing vector stops the run, a clean
# deck gives its figure
test runner-control-error {an error inside .control fails the run} -body {
    set folder [file join [temporaryDirectory] runner_[pid]]
    file mkdir $folder
    set deck "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nosuch)\necho \"a = 1\"\n.endc\n.end"
    set failed [catch {spice_run $folder missing $deck {a}} message]
    set deck "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)*2\necho \"a = \$&x\"\n.endc\n.end"
    set figures [spice_run $folder clean $deck {a}]
    file delete -force $folder
    list $failed $message [dict get $figures a]
} -result {1 {ngspice on missing.sp: Error: RHS "v(nosuch)" invalid} 2}

cleanupTests
