# ------------------------------------------------------------------
# bench_gen.test  address map, stimulus and expected values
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
# Expected values
# ------------------------------------------------------------------

# The value list of a compose line and its continuation lines
proc composed {lines name} {
    set values {}
    set inside 0
    foreach line $lines {
        if {[regexp "^compose $name values (.*)\$" $line -> rest]} {
            set inside 1
            lappend values {*}$rest
        } elseif {$inside && [regexp {^\+ (.*)$} $line -> rest]} {
            lappend values {*}$rest
        } else {
            set inside 0
        }
    }
    return $values
}

proc let_value {lines name} {
    foreach line $lines {
        if {[regexp "^let $name += (\\S+)\$" $line -> value]} { return $value }
    }
    error "no let of $name"
}

test vectors-kinds {idle, write and read are 0, 1 and 2, one a cycle} -body {
    composed [bench::cycle_vectors {idle {write 0 0001} {read 0}} 4] cycle_kind
} -result {0 1 2}

test vectors-q-order {Q is listed bit 0 first, four values a cycle} -body {
    set lines [bench::cycle_vectors {{write 0 0001} {read 0} {write 1 0110} {read 1}} 8]
    composed $lines q_expected
} -result {0 0 0 0 1 0 0 0 1 0 0 0 0 1 1 0}

test vectors-wrap {a long list is wrapped on continuation lines and read back whole} -body {
    set values {}
    for {set index 0} {$index < 40} {incr index} { lappend values $index }
    set lines [bench::compose numbers $values 16]
    list [llength $lines] [string range [lindex $lines 1] 0 4] [expr {[composed $lines numbers] eq $values}]
} -result {3 {+ 16 } 1}

# Row 0: columns 0 and 4 hold the written 1 and 0 of word 0's bits 0 and 1
test vectors-memory-order {cells are listed 16 a row, column 0 first} -body {
    set lines [bench::cycle_vectors {{write 0 0001} {write 4 1000}} 4]
    set memory [composed $lines memory_end]
    list [llength $memory] [lindex $memory 0] [lindex $memory 4] [lindex $memory 16] \
        [lindex $memory 28] [bench::start_bit 0 4]
} -result {256 1 0 0 1 0}

test vectors-start {the start pattern and times as the generator holds them} -body {
    set lines [bench::start_vectors]
    set memory [composed $lines memory_start]
    list [let_value $lines first_edge] [let_value $lines hold_end] [llength $memory] \
        [lindex $memory [expr {16 * 3 + 7}]] [bench::start_bit 3 7]
} -result {5e-9 1.5e-9 256 0 0}

test access-count {only reads that move Q need an access time} -body {
    lassign [bench::expect {{write 0 1111} {write 4 1111} {read 0} {read 4}}] expected
    bench::moving_reads $expected
} -result 4

test access-count-down {a bit that falls needs one too} -body {
    lassign [bench::expect {{write 0 1111} {write 4 0011} {read 0} {read 4}}] expected
    bench::moving_reads $expected
} -result 6

test rw-bits {the rw list reads 128 bits at mux position 0} -body {
    set reads 0
    foreach cycle [bench::rw_cycles] {
        lassign $cycle kind word
        if {$kind eq "read"} {
            incr reads
            if {$word & 3} { error "read off mux position 0" }
        }
    }
    list [expr {$reads * 4}] [bench::reads [bench::rw_cycles]]
} -result {128 128}

# ------------------------------------------------------------------
# Test patterns
# ------------------------------------------------------------------

test pattern-checkerboard {neighbours differ along a row and down a column} -body {
    lassign [bench::expect [bench::pattern_cycles checkerboard]] expected memory
    list [dict get $memory 0,0] [dict get $memory 0,1] [dict get $memory 1,0] \
        [dict get $memory 1,1] [dict get $memory 15,15] [dict get $memory 7,12]
} -result {0 1 1 0 0 1}

test pattern-inverse {the inverse is the complement in every cell} -body {
    lassign [bench::expect [bench::pattern_cycles checkerboard]] expected plain
    lassign [bench::expect [bench::pattern_cycles inverse]] expected inverse
    set same 0
    dict for {cell level} $plain {
        if {[dict get $inverse $cell] == $level} { incr same }
    }
    set same
} -result 0

test pattern-address {address as data: A[3:0] with A5 and A4 folded onto D1 and D0} -body {
    lmap word {0 5 15 16 32 63} { bench::pattern_data address $word }
} -result {0000 0101 1111 0001 0010 1100}

test pattern-address-alias {words one address bit apart hold different data} -body {
    set same {}
    for {set word 0} {$word < 64} {incr word} {
        for {set bit 0} {$bit < 6} {incr bit} {
            set other [expr {$word ^ (1 << $bit)}]
            if {[bench::pattern_data address $word] eq [bench::pattern_data address $other]} {
                lappend same $word $other
            }
        }
    }
    set same
} -result {}

test pattern-every-bit {each pattern writes and reads all 64 words, every mux position} -body {
    set found {}
    foreach pattern {checkerboard inverse address} {
        set written {}
        set read {}
        foreach cycle [bench::pattern_cycles $pattern] {
            lassign $cycle kind word
            if {$kind eq "write"} { lappend written $word }
            if {$kind eq "read"} { lappend read $word }
        }
        lappend found [llength [lsort -unique $written]] [llength [lsort -unique $read]] \
            [bench::reads [bench::pattern_cycles $pattern]]
    }
    set found
} -result {64 64 256 64 64 256 64 64 256}

test pattern-unknown {an unknown pattern fails} -body {
    bench::pattern_data march 3
} -returnCodes error -match glob -result "unknown pattern*"

# ------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The pwl times of a source line, in seconds
proc pwl_times {line} {
    regexp {pwl\(([^)]*)\)} $line -> points
    set times {}
    foreach {time value} $points {
        lappend times [expr {[string map {n e-9} $time] * 1.0}]
    }
    return $times
}

# The first line of $text that matches $pattern, with its spaces closed up
proc deck_line {text pattern} {
    foreach line [split $text \n] {
        set line [regsub -all {\s+} $line " "]
        if {[string match $pattern $line]} { return $line }
    }
    error "no line matches $pattern"
}

set bench_folder [file join $here .. bench]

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
    set deck [read_text [file join $bench_folder rw.sp]]
    set stimulus [join [bench::stimulus [bench::rw_cycles]] \n]
    set hold [join [bench::start_state] \n]
    set ramp [lindex [pwl_times [deck_line $deck "vdd vdd 0 *"]] end]
    set bench_ramp [lindex [pwl_times [deck_line $deck "vbench vddb 0 *"]] end]
    lassign [pwl_times [deck_line $hold "vhold hold 0 *"]] -> opening open
    lassign [pwl_times [deck_line $stimulus "vrst rst_source 0 *"]] -> reset
    list [expr {$ramp == $bench_ramp}] [expr {$ramp < $opening}] [expr {$open < $reset}] \
        [expr {$reset < [bench::edge_time 0]}] [format %.2e $ramp] [format %.2e $open]
} -result {1 1 1 1 1.00e-09 1.50e-09}

test start-ramp-steps {the supply ramp has a corner at each quarter, rising to vdd} -body {
    set line [deck_line [read_text [file join $bench_folder standby.sp]] "vdd vdd 0 *"]
    regexp {pwl\(([^)]*)\)} $line -> points
    set values {}
    foreach {time value} $points { lappend values $value }
    list [pwl_times $line] $values
} -result {{0.0 2.5e-10 5e-10 7.5e-10 1e-9} {0 0.25*vdd 0.5*vdd 0.75*vdd vdd}}

test start-no-search {no deck or include sets an initial condition, and every supply starts at 0 V} -body {
    set found {}
    foreach deck {rw walk standby patterns_checkerboard patterns_inverse patterns_address} {
        set text [read_text [file join $bench_folder $deck.sp]]
        foreach include [regexp -all -inline -line {^\.include \$ROOT/bench/(\S+)$} $text] {
            if {[string match .include* $include]} continue
            append text \n [read_text [file join $bench_folder $include]]
        }
        lappend found [regexp -line -nocase {^\.ic|\muic\M} $text] \
            [llength [regexp -all -line -inline {^v\S+ +vddb? +0 pwl\(0 0 } $text]]
    }
    set found
} -result {0 2 0 2 0 2 0 2 0 2 0 2}

# ------------------------------------------------------------------
# Committed includes
# ------------------------------------------------------------------

dict for {name lines} [bench::includes] {
    test include-$name-current "bench/include/$name is what the generator writes" -body {
        set committed [read_text [file join $bench_folder include $name]]
        list [expr {$committed eq "[join $lines \n]\n"}] \
            [string match "* Generated by scripts/bench_gen.tcl*" [lindex $lines 0]]
    } -result {1 1}
}

test include-every-file {the include folder holds only generated files} -body {
    set names [lsort [lmap path [glob -directory [file join $bench_folder include] *] {file tail $path}]]
    expr {$names eq [lsort [dict keys [bench::includes]]]}
} -result 1

cleanupTests
