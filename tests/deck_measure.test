# ------------------------------------------------------------------
# deck_measure.test  measurements inside the rw, walk and standby decks
# ------------------------------------------------------------------

# Each test runs the .tran line and the .control block of a deck, as
# committed with its includes, on a stand-in circuit of sources. The clock
# is taken from the deck's stimulus include. The stand-in gives
# the nets that the deck reads (CLK, Q0 to Q3, the 256 cells, the word
# lines, PRE_N, the supply and, for walk, BL0 and BLB0) known levels and
# edges, with one thing changed per test, and the test reads the figures
# that the deck prints.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts bench_gen.tcl]
set ::env(ROOT) $root
source [file join $here ngspice_run.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The .tran line and the .control block of a deck, and the clock source
# of its stimulus include, if it has one
proc deck_parts {name} {
    global root
    set text [read_text [file join $root bench $name.sp]]
    if {![regexp -line {^\.tran .*$} $text tran]} {
        error "$name.sp has no .tran line"
    }
    set clock ""
    set stimulus [file join $root bench include $name.stim]
    if {[file exists $stimulus]} {
        if {![regexp -line {^vclk clk_source 0 (.*)$} [read_text $stimulus] -> clock]} {
            error "$name.stim has no clock source"
        }
    }
    set first [string first "\n.control\n" $text]
    set last  [string first "\n.endc\n" $text]
    if {$first < 0 || $last < $first} {
        error "$name.sp has no .control block"
    }
    return [list $tran $clock [string range $text $first+1 $last+5]]
}

# ------------------------------------------------------------------
# Stand-in circuit
# ------------------------------------------------------------------

proc volts {level} {
    return [expr {$level ? 1.2 : 0}]
}

# Q of every bit over the cycles, from the expected Q of each cycle.
# Options: delay (CLK to Q of every read), slow {cycle bit delay ...},
# wrong {cycle bit ...} (that read gives the other value), glitch
# {cycle bit ...} (a 200 ps pulse 2 ns into that cycle), stuck (Q stays 0),
# high_start {bit ...} (Q starts high and falls 50 ps before the first edge).
proc q_sources {expected options} {
    set delay [dict get $options delay]
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level 0
        set points [list 0 0]
        if {$bit in [dict get $options high_start]} {
            set fall [expr {[bench::edge_time 0] - 50e-12}]
            set points [list 0 1.2 [expr {$fall - 25e-12}] 1.2 $fall 0]
        }
        set index 0
        foreach cycle $expected {
            lassign $cycle kind word data q
            set edge [bench::edge_time $index]
            if {$kind eq "read" && ![dict exists $options stuck]} {
                set next [bench::data_bit $q $bit]
                foreach {wrong_cycle wrong_bit} [dict get $options wrong] {
                    if {$wrong_cycle == $index && $wrong_bit == $bit} {
                        set next [expr {!$next}]
                    }
                }
                if {$next != $level} {
                    set at [expr {$edge + $delay}]
                    foreach {slow_cycle slow_bit slow_delay} [dict get $options slow] {
                        if {$slow_cycle == $index && $slow_bit == $bit} {
                            set at [expr {$edge + $slow_delay}]
                        }
                    }
                    lappend points [expr {$at - 25e-12}] [volts $level] \
                        [expr {$at + 25e-12}] [volts $next]
                    set level $next
                }
            }
            foreach {glitch_cycle glitch_bit} [dict get $options glitch] {
                if {$glitch_cycle == $index && $glitch_bit == $bit} {
                    set at [expr {$edge + 2e-9}]
                    lappend points $at [volts $level] \
                        [expr {$at + 25e-12}] [volts [expr {!$level}]] \
                        [expr {$at + 225e-12}] [volts [expr {!$level}]] \
                        [expr {$at + 250e-12}] [volts $level]
                }
            }
            incr index
        }
        lappend lines "vq$bit Q$bit 0 pwl([join $points { }])"
    }
    return $lines
}

# Every cell at the start pattern until the first clock edge and at the
# contents that the cycles leave after it, full level, unless start_cells
# or cells {row column q qb ...} sets it otherwise
proc cell_sources {memory options} {
    set start [bench::start_memory]
    set edge [bench::edge_time 0]
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            set levels {}
            foreach {contents key} [list $start start_cells $memory cells] {
                set q [volts [dict get $contents $row,$column]]
                set qb [expr {1.2 - $q}]
                foreach {cell_row cell_column cell_q cell_qb} [dict get $options $key] {
                    if {$cell_row == $row && $cell_column == $column} {
                        set q $cell_q
                        set qb $cell_qb
                    }
                }
                lappend levels $q $qb
            }
            lassign $levels start_q start_qb q qb
            set node [bench::cell_node $row $column]
            set after [expr {$edge + 50e-12}]
            foreach name {q qb} {
                set from [set start_$name]
                set to [set $name]
                set source [expr {$from == $to ? $to : "pwl(0 $from $edge $from $after $to)"}]
                lappend lines "vc${row}_${column}$name $node.$name 0 $source"
            }
        }
    }
    return $lines
}

# Word lines and PRE_N held low, except those that the extra lines drive
proc control_sources {extra} {
    set nets {xdut.PRE_N}
    for {set row 0} {$row < 16} {incr row} { lappend nets xdut.WL$row }
    set lines {}
    foreach net $nets {
        set driven 0
        foreach line $extra {
            if {[lindex $line 1] eq $net} { set driven 1 }
        }
        if {!$driven} {
            lappend lines "v_[string map {. _} $net] $net 0 0"
        }
    }
    return $lines
}

# Options as for q_sources and cell_sources, and: load (lines that draw
# from vdd), extra (more lines), rename {from to ...} (string map over the
# stand-in, to take a net away)
proc standin {memory expected clock options} {
    set options [dict merge \
        {delay 1e-9 slow {} wrong {} glitch {} high_start {} cells {} start_cells {} load {} extra {} rename {}} \
        $options]
    set lines [list ".param vdd=1.2" "vdd vdd 0 {vdd}"]
    lappend lines {*}[dict get $options load]
    if {$clock ne ""} {
        lappend lines "vclk CLK 0 $clock"
    }
    lappend lines {*}[q_sources $expected $options]
    lappend lines {*}[cell_sources $memory $options]
    lappend lines {*}[control_sources [dict get $options extra]]
    lappend lines {*}[dict get $options extra]
    return [string map [dict get $options rename] [join $lines \n]]
}

# Runs deck $name on its stand-in. Returns the exit code, the figures
# printed as "name = number" and the error lines.
proc run_deck {name options} {
    lassign [deck_parts $name] tran clock control
    switch -- $name {
        rw      { lassign [bench::expect [bench::rw_cycles]] expected memory }
        walk    { lassign [bench::expect [bench::walk_cycles]] expected memory }
        patterns_checkerboard - patterns_inverse - patterns_address {
            set pattern [string range $name 9 end]
            lassign [bench::expect [bench::pattern_cycles $pattern]] expected memory
        }
        standby { set expected {}; set memory [bench::start_memory] }
    }
    set circuit [standin $memory $expected $clock $options]
    return [run_ngspice [join [list "* stand-in for $name.sp" $circuit \
        $tran $control ".end"] \n]]
}

# Figures to two decimals, in the order given
proc rounded {figures names} {
    return [rounded_figures $figures $names 2]
}

# Cycle index of the first and the last read in a cycle list
proc read_cycles {cycles} {
    set reads {}
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} { lappend reads $index }
        incr index
    }
    return [list [lindex $reads 0] [lindex $reads end]]
}

# A read cycle in which bit $bit of Q changes, first or last
proc moving_read {cycles bit which} {
    lassign [bench::expect $cycles] expected
    set q 0000
    set found {}
    set index 0
    foreach cycle $expected {
        lassign $cycle kind word data next
        if {$kind eq "read"} {
            if {[bench::data_bit $next $bit] ne [bench::data_bit $q $bit]} {
                lappend found $index
            }
            set q $next
        }
        incr index
    }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

# A cell that the rw cycles never address (mux positions 3), holding 1 or 0
proc idle_cell {level} {
    lassign [bench::expect [bench::rw_cycles]] expected memory
    for {set row 0} {$row < 16} {incr row} {
        set column 7
        if {[dict get $memory $row,$column] == $level} {
            return [list $row $column]
        }
    }
    error "no cell at $level in column 7"
}

set rw_names {bits_correct t_access_ns read_errors q_changes cell_errors}

# ------------------------------------------------------------------
# rw
# ------------------------------------------------------------------

test rw-known-answer {all reads right 1 ns after the clock} -body {
    lassign [run_deck rw {}] code figures errors
    list $code [rounded $figures $::rw_names] $errors
} -result {0 {128.00 1.00 0.00 0.00 0.00} {}}

test rw-slowest-first {the slowest read is found when it comes first} -body {
    set cycle [moving_read [bench::rw_cycles] 2 first]
    lassign [run_deck rw [list delay 1.2e-9 slow [list $cycle 2 1.7e-9]]] code figures
    list $code [rounded $figures {bits_correct t_access_ns}]
} -result {0 {128.00 1.70}}

test rw-slowest-last {the slowest read is found when it comes last} -body {
    set cycle [moving_read [bench::rw_cycles] 1 last]
    lassign [run_deck rw [list delay 1.2e-9 slow [list $cycle 1 1.7e-9]]] code figures
    list $code [rounded $figures {bits_correct t_access_ns}]
} -result {0 {128.00 1.70}}

test rw-wrong-bit {a read that gives the other value is one error} -body {
    lassign [read_cycles [bench::rw_cycles]] first
    lassign [run_deck rw [list wrong [list $first 3]]] code figures
    list $code [rounded $figures {bits_correct read_errors}]
} -result {0 {127.00 1.00}}

test rw-write-glitch {Q that pulses in a write cycle is one error} -body {
    lassign [run_deck rw {glitch {3 0}}] code figures
    list $code [rounded $figures {bits_correct q_changes}]
} -result {0 {127.00 1.00}}

test rw-idle-glitch {Q that pulses in the last idle cycle is one error} -body {
    set last [expr {[llength [bench::rw_cycles]] - 1}]
    lassign [run_deck rw [list glitch [list $last 2]]] code figures
    list $code [rounded $figures {bits_correct q_changes}]
} -result {0 {127.00 1.00}}

test rw-flipped-one {a cell that should hold 1 and holds 0 at full level} -body {
    lassign [idle_cell 1] row column
    lassign [run_deck rw [list cells [list $row $column 0 1.2]]] code figures
    list $code [rounded $figures {bits_correct cell_errors}]
} -result {0 {127.00 1.00}}

test rw-flipped-zero {a cell that should hold 0 and holds 1 at full level} -body {
    lassign [idle_cell 0] row column
    lassign [run_deck rw [list cells [list $row $column 1.2 0]]] code figures
    list $code [rounded $figures {bits_correct cell_errors}]
} -result {0 {127.00 1.00}}

# 0.9 V across the cell, below 0.8 VDD = 0.96 V
test rw-weak-cell {a cell short of 0.8 VDD across it is one error} -body {
    lassign [idle_cell 1] row column
    lassign [run_deck rw [list cells [list $row $column 1.05 0.15]]] code figures
    list $code [rounded $figures {bits_correct cell_errors}]
} -result {0 {127.00 1.00}}

# Half of the 128 bits read are 1 at mux position 0
test rw-stuck {Q that never moves fails half the bits and has no access time} -body {
    lassign [run_deck rw {stuck 1}] code figures
    list $code [rounded $figures $::rw_names]
} -result {0 {64.00 5.00 64.00 0.00 0.00}}

test rw-missing-q {a Q that is not in the circuit stops the run} -body {
    lassign [run_deck rw {rename {Q2 Q2_other}}] code figures errors
    list $code [dict exists $figures bits_correct] [llength $errors]
} -result {1 0 1}

test rw-missing-cell {a cell node that is not in the circuit stops the run} -body {
    lassign [run_deck rw {rename {xdut.xarray.xcol9.xcell4.qb xdut.xarray.xcol9.xcell4.qx}}] \
        code figures errors
    list $code [dict exists $figures bits_correct] $errors
} -result {1 0 {{error: 2 measurements failed}}}

# ------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------

# A cell that starts at 1 and one that starts at 0, both in column 7,
# which the rw cycles never write
proc start_cell {level} {
    for {set row 0} {$row < 16} {incr row} {
        if {[bench::start_bit $row 7] == $level} {
            return [list $row 7]
        }
    }
    error "no cell starts at $level in column 7"
}

set start_names {bits_correct start_errors cell_errors}

test rw-start-lost-one {a cell that starts at 0 instead of 1 is one start error} -body {
    lassign [start_cell 1] row column
    lassign [run_deck rw [list start_cells [list $row $column 0 1.2]]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {127.00 1.00 0.00}}

test rw-start-lost-zero {a cell that starts at 1 instead of 0 is one start error} -body {
    lassign [start_cell 0] row column
    lassign [run_deck rw [list start_cells [list $row $column 1.2 0]]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {127.00 1.00 0.00}}

test rw-start-weak {a cell short of 0.8 VDD at the first edge is one start error} -body {
    lassign [start_cell 1] row column
    lassign [run_deck rw [list start_cells [list $row $column 1.05 0.15]]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {127.00 1.00 0.00}}

# The switches open at 1.5 ns; a word line may float up before, not after
test rw-start-word-line {a word line up after the switches open is one start error} -body {
    set extra {"vwl7 xdut.WL7 0 pwl(0 0 2n 0 2.05n 1.2 2.2n 1.2 2.25n 0)"}
    lassign [run_deck rw [list extra $extra]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {127.00 1.00 0.00}}

test rw-start-ramp {a word line up during the ramp, with the cells held, is no error} -body {
    set extra {"vwl7 xdut.WL7 0 pwl(0 0 0.5n 0 0.55n 1.2 1.2n 1.2 1.25n 0)"}
    lassign [run_deck rw [list extra $extra]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {128.00 0.00 0.00}}

test rw-start-precharge {precharge off at the first edge is one start error} -body {
    set extra {"vpre xdut.PRE_N 0 pwl(0 0 4n 0 4.05n 1.2)"}
    lassign [run_deck rw [list extra $extra]] code figures
    list $code [rounded $figures $::start_names]
} -result {0 {127.00 1.00 0.00}}

test rw-start-q {Q high at the first edge is one start error} -body {
    lassign [run_deck rw {high_start 2}] code figures
    list $code [rounded $figures {bits_correct start_errors q_changes}]
} -result {0 {127.00 1.00 0.00}}

test rw-missing-word-line {a word line that is not in the circuit stops the run} -body {
    lassign [run_deck rw {rename {xdut.WL9 xdut.WLx}}] code figures errors
    list $code [dict exists $figures bits_correct] $errors
} -result {1 0 {{error: 1 measurements failed}}}

# ------------------------------------------------------------------
# walk
# ------------------------------------------------------------------

# The costliest read is cycle 9, 50 to 55 ns. 1 mA for 1 ns draws 1 pC,
# 1.2 pJ at 1.2 V; the same pulse in the cycle before is not counted.
set walk_load {
    "iread vdd 0 pwl(0 0 51n 0 51.01n 1m 52n 1m 52.01n 0)"
    "iwrite vdd 0 pwl(0 0 46n 0 46.01n 1m 47n 1m 47.01n 0)"
}

# WL0 pulses at 46 ns, before the read, and falls at 52 ns, when BLB0,
# falling 0.5 V/ns from 51 ns, is 0.5 V below BL0
set walk_lines {
    "vwl xdut.WL0 0 pwl(0 0 45n 0 45.05n 1.2 46.975n 1.2 47.025n 0 50.5n 0 50.55n 1.2 51.975n 1.2 52.025n 0)"
    "vbl xdut.BL0 0 1.2"
    "vblb xdut.BLB0 0 pwl(0 1.2 51n 1.2 53n 0.2)"
}

test walk-known-answer {costliest read energy and swing at word line off} -body {
    lassign [run_deck walk [list load $::walk_load extra $::walk_lines]] code figures errors
    list $code [rounded $figures {bits_correct e_read_pj bl_swing_mv read_errors q_changes cell_errors}] $errors
} -result {0 {32.00 1.20 500.00 0.00 0.00 0.00} {}}

test walk-swing-other-side {the swing is the same when BL0 falls instead} -body {
    set lines [string map {xdut.BL0 xdut.BLB0_ xdut.BLB0 xdut.BL0} $::walk_lines]
    set lines [string map {xdut.BLB0_ xdut.BLB0} $lines]
    lassign [run_deck walk [list load $::walk_load extra $lines]] code figures
    list $code [rounded $figures {bl_swing_mv}]
} -result {0 500.00}

test walk-energy-sign {current that flows back into the supply is negative energy} -body {
    set load {"iread 0 vdd pwl(0 0 51n 0 51.01n 1m 52n 1m 52.01n 0)"}
    lassign [run_deck walk [list load $load extra $::walk_lines]] code figures
    list $code [rounded $figures {e_read_pj}]
} -result {0 -1.20}

test walk-missing-wl {a word line that is not in the circuit stops the run} -body {
    set lines [string map {xdut.WL0 xdut.WL1} $::walk_lines]
    lassign [run_deck walk [list load $::walk_load extra $lines]] code figures errors
    list $code [dict exists $figures e_read_pj] $errors
} -result {1 0 {{error: 1 measurements failed}}}

# ------------------------------------------------------------------
# patterns
# ------------------------------------------------------------------

# The pattern decks share the checks of rw; these cases hold their lists
# and the reads at mux positions other than 0
test patterns-known-answer {every pattern reads 256 bits right} -body {
    set found {}
    foreach pattern {checkerboard inverse address} {
        lassign [run_deck patterns_$pattern {}] code figures errors
        lappend found $code [rounded $figures {bits_correct t_access_ns cell_errors}] $errors
    }
    set found
} -result {0 {256.00 1.00 0.00} {} 0 {256.00 1.00 0.00} {} 0 {256.00 1.00 0.00} {}}

# The last read is of word 63, at mux position 3
test patterns-wrong-bit {a wrong bit in the last read is one error} -body {
    lassign [read_cycles [bench::pattern_cycles address]] first last
    lassign [run_deck patterns_address [list wrong [list $last 1]]] code figures
    list $code [lindex [bench::pattern_cycles address] $last] \
        [rounded $figures {bits_correct read_errors}]
} -result {0 {read 63} {255.00 1.00}}

test patterns-slowest-last {the slowest read is found when it comes last} -body {
    set cycle [moving_read [bench::pattern_cycles inverse] 0 last]
    lassign [run_deck patterns_inverse [list delay 1.2e-9 slow [list $cycle 0 1.9e-9]]] code figures
    list $code [rounded $figures {bits_correct t_access_ns}]
} -result {0 {256.00 1.90}}

# Row 5, column 14 is bit 3 of word 22, which address as data writes 0
test patterns-flipped-cell {a cell that holds the other value at the end is one error} -body {
    lassign [bench::expect [bench::pattern_cycles address]] expected memory
    set level [dict get $memory 5,14]
    set q [expr {$level ? 0 : 1.2}]
    lassign [run_deck patterns_address [list cells [list 5 14 $q [expr {1.2 - $q}]]]] code figures
    list $level $code [rounded $figures {bits_correct cell_errors}]
} -result {0 0 {255.00 1.00}}

# ------------------------------------------------------------------
# standby
# ------------------------------------------------------------------

# 1.2 V on 400 kohm is 3 uA; a 1 pC pulse at 50 ns, before the window
# from 100 to 200 ns, is not counted
set standby_load {
    "rleak vdd 0 400k"
    "isettle vdd 0 pwl(0 0 50n 0 50.01n 1m 51n 1m 51.01n 0)"
}

test standby-known-answer {mean supply current over the window} -body {
    lassign [run_deck standby [list load $::standby_load]] code figures errors
    list $code [rounded $figures {i_leak_ua cell_errors}] $errors
} -result {0 {3.00 0.00} {}}

# 1 pC over 100 ns adds 10 uA
test standby-window {a pulse inside the window counts over 100 ns} -body {
    set load [list "rleak vdd 0 400k" \
        "ipulse vdd 0 pwl(0 0 150n 0 150.01n 1m 151n 1m 151.01n 0)"]
    lassign [run_deck standby [list load $load]] code figures
    list $code [rounded $figures {i_leak_ua}]
} -result {0 13.00}

test standby-flipped-cell {a cell that lost its value voids the figure} -body {
    lassign [bench::cell_of 0 0] row column
    set level [dict get [bench::start_memory] $row,$column]
    set q [expr {$level ? 0 : 1.2}]
    lassign [run_deck standby [list load $::standby_load \
        cells [list $row $column $q [expr {1.2 - $q}]]]] code figures
    list $code [rounded $figures {i_leak_ua cell_errors}]
} -result {0 {missing 1.00}}

test standby-missing-cell {a cell node that is not in the circuit stops the run} -body {
    lassign [run_deck standby [list load $::standby_load \
        rename {xdut.xarray.xcol15.xcell15.qb xdut.xarray.xcol15.xcell15.qx}]] \
        code figures errors
    list $code [dict exists $figures i_leak_ua] $errors
} -result {1 0 {{error: 2 measurements failed}}}

test standby-start {a word line up after the switches open voids the figure} -body {
    set extra {"vwl0 xdut.WL0 0 pwl(0 0 3n 0 3.05n 1.2 3.2n 1.2 3.25n 0)"}
    lassign [run_deck standby [list load $::standby_load extra $extra]] code figures
    list $code [rounded $figures {i_leak_ua start_errors cell_errors}]
} -result {0 {missing 1.00 0.00}}

cleanupTests
