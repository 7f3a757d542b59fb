# ------------------------------------------------------------------
# bench_gen.test  address map, stimulus and checks of the decks
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench_gen.tcl]

# ------------------------------------------------------------------
# Address map
# ------------------------------------------------------------------

test map-word-5 {row from A[5:2], column 4b + A[1:0]} -body {
    bench::cell_of 5 2
} -result {1 9}

test map-order {word and bit are not interchangeable} -body {
    list [bench::cell_of 2 1] [bench::cell_of 1 2]
} -result {{0 6} {0 9}}

test map-corner {last word, last bit} -body {
    bench::cell_of 63 3
} -result {15 15}

test map-range {address 64 fails} -body {
    bench::cell_of 64 0
} -returnCodes error -match glob -result "word address out of range*"

test map-garbled {a non-numeric address fails} -body {
    bench::cell_of x1 0
} -returnCodes error -match glob -result "word address out of range*"

# ------------------------------------------------------------------
# Memory model
# ------------------------------------------------------------------

test data-order {data strings are D3 first} -body {
    set memory [bench::start_memory]
    bench::write_word memory 0 0001
    list [dict get $memory 0,0] [dict get $memory 0,4] [dict get $memory 0,12]
} -result {1 0 0}

test data-round-trip {a word reads back as written} -body {
    set memory [bench::start_memory]
    bench::write_word memory 5 1010
    bench::write_word memory 6 0110
    list [bench::read_word $memory 5] [bench::read_word $memory 6]
} -result {1010 0110}

test data-garbled {data that is not four binary digits fails} -body {
    set memory [bench::start_memory]
    bench::write_word memory 5 10x1
} -returnCodes error -match glob -result "data must be four binary digits*"

test expect-q-holds {Q holds through writes and idle cycles} -body {
    lassign [bench::expect {{write 3 1100} {read 3} {write 7 0011} idle}] expected
    lmap cycle $expected {lindex $cycle 3}
} -result {0000 1100 1100 1100}

test expect-unknown {an unknown cycle kind fails} -body {
    bench::expect {{erase 3}}
} -returnCodes error -match glob -result "unknown cycle kind*"

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

test pwl-edges {a change lands half a period before its clock edge, 50 ps wide} -body {
    bench::pwl {0 1 1 0}
} -result "pwl(0 0 7.475n 0 7.525n {vdd} 17.475n {vdd} 17.525n 0)"

test pwl-start-high {a pin that starts high} -body {
    bench::pwl {1 1}
} -result "pwl(0 {vdd})"

test pins-idle-keeps-address {an idle cycle moves only CE} -body {
    set pins [bench::pin_values {{write 5 1010} idle}]
    list [dict get $pins CE] [dict get $pins A0] [dict get $pins A2] [dict get $pins D1]
} -result {{1 0} {1 1} {1 1} {1 1}}

test costliest {the read after writing the complement address} -body {
    bench::costliest_read {idle {write 63 0000} {read 0} {read 63}}
} -result 2

test costliest-order {a read of the same address does not count} -body {
    bench::costliest_read {{write 0 0000} {read 0} {write 63 0000} {read 0}}
} -result 3

test costliest-missing {a list without such a read fails} -body {
    bench::costliest_read {{write 1 0000} {read 2}}
} -returnCodes error -match glob -result "no read*"

# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

test check-read-sign {an expected 1 counts an error when Q is low} -body {
    lassign [bench::expect {{write 0 0001} {read 0}}] expected
    set lines [bench::checks $expected]
    list [lsearch -inline $lines "*read_errors*(q_late lt half)*"] \
         [llength [lsearch -all $lines "*read_errors*(q_late gt half)*"]]
} -result {{let read_errors = read_errors + (q_late lt half)} 3}

test check-write-holds {write cycles look for a change of Q} -body {
    lassign [bench::expect {{write 0 0001}}] expected
    llength [lsearch -all [bench::checks $expected] "*q_changes*"]
} -result 4

test check-cell-sign {a stored 0 is compared with the opposite sign} -body {
    set memory [bench::start_memory]
    set lines [bench::cell_checks $memory 1e-9]
    set zero [lsearch -inline $lines "*-(cell_q - cell_qb)*"]
    set one [lsearch -inline $lines "*+ ((cell_q - cell_qb)*"]
    list [bench::start_bit 0 0] [bench::start_bit 0 2] [expr {$zero ne ""}] [expr {$one ne ""}] \
        [llength [lsearch -all $lines "*cell_errors*"]]
} -result {0 1 1 1 256}

test access-count {only reads that move Q need an access time} -body {
    lassign [bench::expect {{write 0 1111} {write 4 1111} {read 0} {read 4}}] expected
    lindex [bench::access_lines $expected] 0
} -result {if access_count lt 4}

test rw-bits {the rw list reads 128 bits at mux position 0} -body {
    set reads 0
    foreach cycle [bench::rw_cycles] {
        lassign $cycle kind word
        if {$kind eq "read"} {
            incr reads
            if {$word & 3} { error "read off mux position 0" }
        }
    }
    expr {$reads * 4}
} -result 128


# ------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------

# The pwl times of a source line, in seconds
proc pwl_times {line} {
    regexp {pwl\(([^)]*)\)} $line -> points
    set times {}
    foreach {time value} $points {
        lappend times [expr {[string map {n e-9} $time] * 1.0}]
    }
    return $times
}

proc deck_line {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} { return $line }
    }
    error "no line matches $pattern"
}

test start-hold-one {a cell that starts at 1 is held with q at VDD and qb at ground} -body {
    set lines [bench::start_state]
    list [bench::start_bit 0 2] \
        [lsearch -inline $lines "shold_0_2_q *"] [lsearch -inline $lines "shold_0_2_qb *"]
} -result {1 {shold_0_2_q xdut.xarray.xcol2.xcell0.q vdd hold 0 start_hold} {shold_0_2_qb xdut.xarray.xcol2.xcell0.qb 0 hold 0 start_hold}}

test start-hold-zero {a cell that starts at 0 is held the other way round} -body {
    set lines [bench::start_state]
    list [bench::start_bit 0 0] \
        [lsearch -inline $lines "shold_0_0_q *"] [lsearch -inline $lines "shold_0_0_qb *"]
} -result {0 {shold_0_0_q xdut.xarray.xcol0.xcell0.q 0 hold 0 start_hold} {shold_0_0_qb xdut.xarray.xcol0.xcell0.qb vdd hold 0 start_hold}}

test start-hold-every-node {both nodes of all 256 cells and four latches, once each} -body {
    set nodes {}
    foreach line [lsearch -all -inline [bench::start_state] "shold_*"] {
        lappend nodes [lindex $line 1]
    }
    list [llength $nodes] [llength [lsort -unique $nodes]] \
        [lsearch -inline [bench::start_state] "shold_dout3_lb *"]
} -result {520 520 {shold_dout3_lb xdut.xdout3.lb vdd hold 0 start_hold}}

# Supply up, then switches open, then reset released, then the first edge
test start-order {the supply is up before the switches open, and both before reset ends} -body {
    set text [bench::rw_deck]
    set ramp [lindex [pwl_times [deck_line $text "vdd vdd 0 *"]] end]
    set bench_ramp [lindex [pwl_times [deck_line $text "vbench vddb 0 *"]] end]
    lassign [pwl_times [deck_line $text "vhold hold 0 *"]] -> opening open
    lassign [pwl_times [deck_line $text "vrst rst_source 0 *"]] -> reset
    list [expr {$ramp == $bench_ramp}] [expr {$ramp < $opening}] [expr {$open < $reset}] \
        [expr {$reset < [bench::edge_time 0]}] [format %.2e $ramp] [format %.2e $open]
} -result {1 1 1 1 1.00e-09 1.50e-09}

test start-ramp-steps {the supply ramp has a corner at each quarter, rising to vdd} -body {
    set line [deck_line [bench::standby_deck] "vdd vdd 0 *"]
    regexp {pwl\(([^)]*)\)} $line -> points
    set values {}
    foreach {time value} $points { lappend values $value }
    list [pwl_times $line] $values
} -result {{0.0 2.5e-10 5e-10 7.5e-10 1e-9} {0 0.25*vdd 0.5*vdd 0.75*vdd vdd}}

test start-no-search {no deck sets an initial condition, and every supply starts at 0 V} -body {
    set found {}
    foreach maker {rw_deck walk_deck standby_deck} {
        set text [bench::$maker]
        lappend found [regexp -line -nocase {^\.ic|\muic\M} $text] \
            [llength [regexp -all -line -inline {^v\S+ vddb? 0 pwl\(0 0 } $text]]
    }
    set found
} -result {0 2 0 2 0 2}

test start-checks {word lines are watched from the switches opening to the first edge} -body {
    set lines [bench::start_checks]
    list [lsearch -inline $lines "meas tran word_line max v(xdut.WL15) *"] \
        [llength [lsearch -all $lines "let start_errors = *"]]
} -result {{meas tran word_line max v(xdut.WL15) from=1.500n to=4.900n} 277}

# ------------------------------------------------------------------
# Committed decks
# ------------------------------------------------------------------

foreach {name maker} {rw rw_deck walk walk_deck standby standby_deck} {
    test deck-$name-current "bench/$name.sp is what the generator writes" -body {
        set channel [open [file join $here .. bench $name.sp] r]
        set committed [read $channel]
        close $channel
        expr {$committed eq [bench::$maker]}
    } -result 1
}

cleanupTests
