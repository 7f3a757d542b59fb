# ------------------------------------------------------------------
# bench_gen.tcl  stimulus and expected values of the macro benches
# ------------------------------------------------------------------

namespace eval bench {
    variable rows       16
    variable columns    16
    variable bits       4
    variable period     5e-9
    variable edge       50e-12
    variable first_edge 5e-9
    variable hold_end   1.5e-9
    variable reset_end  2e-9
    variable patterns   {checkerboard inverse address}
}

# ------------------------------------------------------------------
# Address map and stored pattern
# ------------------------------------------------------------------

# Word w sits in row w[5:2]; bit b in column 4b + w[1:0]
proc bench::cell_of {word bit} {
    if {![string is integer -strict $word] || $word < 0 || $word > 63} {
        error "word address out of range: $word"
    }
    if {![string is integer -strict $bit] || $bit < 0 || $bit > 3} {
        error "bit out of range: $bit"
    }
    return [list [expr {$word >> 2}] [expr {4 * $bit + ($word & 3)}]]
}

# Fixed start pattern, neither checkerboard nor solid, so that a write
# which does not take effect leaves a visible difference
proc bench::start_bit {row column} {
    return [expr {(($row * 3 + $column * 5) >> 1) & 1}]
}

proc bench::start_memory {} {
    variable rows
    variable columns
    set memory [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set memory $row,$column [start_bit $row $column]
        }
    }
    return $memory
}

proc bench::check_data {data} {
    if {![regexp {^[01]{4}$} $data]} {
        error "data must be four binary digits, D3 first: $data"
    }
}

# Data strings are written D3 first, so bit b is character 3 - b
proc bench::data_bit {data bit} {
    return [string index $data [expr {3 - $bit}]]
}

proc bench::write_word {memoryName word data} {
    upvar 1 $memoryName memory
    check_data $data
    for {set bit 0} {$bit < 4} {incr bit} {
        lassign [cell_of $word $bit] row column
        dict set memory $row,$column [data_bit $data $bit]
    }
}

proc bench::read_word {memory word} {
    set data ""
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lassign [cell_of $word $bit] row column
        append data [dict get $memory $row,$column]
    }
    return $data
}

# ------------------------------------------------------------------
# Cycle list
# ------------------------------------------------------------------

# A cycle is {kind word data}: kind is read, write or idle. The result
# adds the expected Q after each cycle; Q starts at 0000.
proc bench::expect {cycles} {
    set memory [start_memory]
    set q 0000
    set result {}
    foreach cycle $cycles {
        lassign $cycle kind word data
        switch -- $kind {
            write { write_word memory $word $data }
            read  { set q [read_word $memory $word] }
            idle  {}
            default { error "unknown cycle kind: $kind" }
        }
        lappend result [list $kind $word $data $q]
    }
    return [list $result $memory]
}

proc bench::edge_time {index} {
    variable first_edge
    variable period
    return [expr {$first_edge + $index * $period}]
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

proc bench::format_time {seconds} {
    return [format "%.3fn" [expr {$seconds * 1e9}]]
}

# Piecewise-linear source for one input. Values are 0 or 1 per cycle and
# change half a period before the clock edge of that cycle.
proc bench::pwl {values} {
    variable period
    variable edge
    set level [lindex $values 0]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set next [lindex $values $index]
        if {$next == $level} continue
        set start [expr {[edge_time $index] - $period / 2 - $edge / 2}]
        lappend points [format_time $start] [expr {$level ? "{vdd}" : 0}]
        lappend points [format_time [expr {$start + $edge}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Per-pin value lists over the cycles. An idle cycle keeps the address and
# data of the cycle before, so that only CE moves.
proc bench::pin_values {cycles} {
    set pins [dict create]
    set word 0
    set data 0000
    foreach cycle $cycles {
        lassign $cycle kind cycle_word cycle_data
        if {$kind ne "idle"} { set word $cycle_word }
        if {$kind eq "write"} { set data $cycle_data }
        dict lappend pins CE [expr {$kind ne "idle"}]
        dict lappend pins WE [expr {$kind eq "write"}]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict lappend pins A$bit [expr {($word >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            dict lappend pins D$bit [data_bit $data $bit]
        }
    }
    return $pins
}

proc bench::stimulus {cycles} {
    variable period
    variable edge
    variable first_edge
    variable reset_end
    set lines {}
    lappend lines "* clock, reset and inputs through kit buffers"
    set delay [format_time [expr {$first_edge - $edge / 2}]]
    set width [format_time [expr {$period / 2 - $edge}]]
    lappend lines "vclk clk_source 0 pulse(0 {vdd} $delay [format_time $edge] [format_time $edge] $width [format_time $period])"
    lappend lines "* CLK carries 27 fF of clock pins (eight flops at 2.8 fF and the data"
    lappend lines "* clock gate at 4.9 fF, typ Liberty) against 1.4 fF on a data pin, so"
    lappend lines "* it has a 4x buffer for its 50 ps edge and the data pins 1x. RST_N"
    lappend lines "* changes once, 3 ns before the first edge, so its 1x buffer serves."
    lappend lines "xbuf_clk CLK clk_source vddb 0 sg13g2_buf_4"
    lappend lines "vrst rst_source 0 pwl(0 0 [format_time $reset_end] 0 [format_time [expr {$reset_end + $edge}]] {vdd})"
    lappend lines "xbuf_rst RST_N rst_source vddb 0 sg13g2_buf_1"
    dict for {pin values} [pin_values $cycles] {
        set source [string tolower $pin]_source
        lappend lines "v$source $source 0 [pwl $values]"
        lappend lines "xbuf_[string tolower $pin] $pin $source vddb 0 sg13g2_buf_1"
    }
    return $lines
}

# ------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------

proc bench::cell_node {row column} {
    return xdut.xarray.xcol$column.xcell$row
}

# Both supplies rise from 0 V, so the operating point at 0 s is all zeros
# and takes no search. While they rise, a switch ties each cell and output
# latch node to its start level, and the switches open after the ramp and
# before RST_N rises, so the whole macro starts from the fixed pattern.
proc bench::start_state {} {
    variable rows
    variable columns
    variable hold_end
    variable edge
    set open [format_time [expr {$hold_end - $edge}]]
    set lines {}
    lappend lines "* cells and output latches held at full level until [format_time $hold_end]"
    lappend lines "vhold hold 0 pwl(0 1 $open 1 [format_time $hold_end] 0)"
    lappend lines ".model start_hold sw vt=0.5 vh=0.1 ron=100 roff=1e12"
    set memory [start_memory]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set node [cell_node $row $column]
            set high [expr {[dict get $memory $row,$column] ? "q" : "qb"}]
            set low [expr {$high eq "q" ? "qb" : "q"}]
            lappend lines "shold_${row}_${column}_$high $node.$high vdd hold 0 start_hold"
            lappend lines "shold_${row}_${column}_$low $node.$low 0 hold 0 start_hold"
        }
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "shold_dout${bit}_l xdut.xdout$bit.l 0 hold 0 start_hold"
        lappend lines "shold_dout${bit}_lb xdut.xdout$bit.lb vdd hold 0 start_hold"
    }
    return $lines
}

# ------------------------------------------------------------------
# Expected values
# ------------------------------------------------------------------

# Reads in which a bit of Q must move; each needs an access time
proc bench::moving_reads {expected} {
    set count 0
    set q 0000
    foreach cycle $expected {
        lassign $cycle kind word data next
        if {$kind eq "read"} {
            for {set bit 0} {$bit < 4} {incr bit} {
                if {[data_bit $next $bit] ne [data_bit $q $bit]} { incr count }
            }
            set q $next
        }
    }
    return $count
}

proc bench::kind_code {kind} {
    return [dict get {idle 0 write 1 read 2} $kind]
}

# A compose line, wrapped with continuation lines of $width values
proc bench::compose {name values {width 16}} {
    set lines {}
    for {set index 0} {$index < [llength $values]} {incr index $width} {
        set chunk [join [lrange $values $index [expr {$index + $width - 1}]]]
        lappend lines [expr {$index == 0 ? "compose $name values $chunk" : "+ $chunk"}]
    }
    return $lines
}

# Cell levels, 16 a row, column 0 first
proc bench::memory_values {memory} {
    variable rows
    variable columns
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend values [dict get $memory $row,$column]
        }
    }
    return $values
}

proc bench::cycle_vectors {cycles bits} {
    variable period
    lassign [expect $cycles] expected memory
    set kinds {}
    set q_values {}
    foreach cycle $expected {
        lassign $cycle kind word data q
        lappend kinds [kind_code $kind]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend q_values [data_bit $q $bit]
        }
    }
    set lines [list \
        "let period       = $period" \
        "let cycles       = [llength $cycles]" \
        "let bits_total   = $bits" \
        "let moving_reads = [moving_reads $expected]" \
        "" \
        "* cycle kinds: 0 idle, 1 write, 2 read"]
    lappend lines {*}[compose cycle_kind $kinds 20]
    lappend lines "" "* Q after each cycle, bit 0 first"
    lappend lines {*}[compose q_expected $q_values 20]
    lappend lines "" "* cells after the last cycle, 16 a row, from row 0"
    lappend lines {*}[compose memory_end [memory_values $memory]]
    return $lines
}

proc bench::start_vectors {} {
    variable first_edge
    variable hold_end
    set lines [list \
        "let first_edge = $first_edge" \
        "let hold_end   = $hold_end" \
        "" \
        "* cells as held until hold_end, 16 a row, from row 0"]
    lappend lines {*}[compose memory_start [memory_values [start_memory]]]
    return $lines
}

# ------------------------------------------------------------------
# Cycle lists
# ------------------------------------------------------------------

proc bench::rw_cycles {} {
    set cycles {idle}

    # Checkerboard at mux position 0 is 0000 and 1111 by alternate rows
    foreach inverse {0 1} {
        for {set row 0} {$row < 16} {incr row} {
            set value [lindex {0000 1111} [expr {($row + $inverse) % 2}]]
            lappend cycles [list write [expr {$row * 4}] $value]
        }
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list read [expr {$row * 4}]]
        }
    }

    # Writes that move A[1:0] and the row address on the clock edge, with
    # data unlike the words beside them, so a disturbed word shows in the
    # cell check
    lappend cycles {write 1 1010} {write 2 0101} {write 5 0110} {write 6 1001}
    lappend cycles idle
    return $cycles
}

proc bench::walk_cycles {} {
    set words {0 1 2 4 8 16 32 63}
    set values {0101 1010 0011 1100 0110 1001 1111 0000}
    set cycles {idle}
    foreach word $words value $values {
        lappend cycles [list write $word $value]
    }

    # The first read follows the write of word 63, so six address bits and
    # WE change together: the costliest read
    foreach word $words {
        lappend cycles [list read $word]
    }
    lappend cycles {read 2} {write 21 0110} {idle} {idle}
    return $cycles
}

proc bench::costliest_read {cycles} {
    set index 0
    set previous {}
    foreach cycle $cycles {
        lassign $cycle kind word
        if {$kind eq "read" && [llength $previous]} {
            lassign $previous last_kind last_word
            if {$last_kind eq "write" && ($word ^ $last_word) == 63} {
                return $index
            }
        }
        set previous $cycle
        incr index
    }
    error "no read in which all six address bits and WE change"
}

# Data of word $word in a test pattern. The checkerboard alternates by
# row and by column, so a word is 0000 or 1111. Address-as-data takes
# A[3:0] and folds A5 and A4 onto D1 and D0, so that two words that
# differ in any one address bit hold different data.
proc bench::pattern_data {pattern word} {
    set row [expr {$word >> 2}]
    switch -- $pattern {
        checkerboard { set value [expr {($row + $word) % 2 ? 15 : 0}] }
        inverse      { set value [expr {($row + $word) % 2 ? 0 : 15}] }
        address      { set value [expr {($word & 15) ^ ($word >> 4)}] }
        default      { error "unknown pattern: $pattern" }
    }
    return [format %04b $value]
}

# All 64 words written in address order, then read in the same order
proc bench::pattern_cycles {pattern} {
    set cycles {idle}
    for {set word 0} {$word < 64} {incr word} {
        lappend cycles [list write $word [pattern_data $pattern $word]]
    }
    for {set word 0} {$word < 64} {incr word} {
        lappend cycles [list read $word]
    }
    lappend cycles idle
    return $cycles
}

# ------------------------------------------------------------------
# Include files
# ------------------------------------------------------------------

proc bench::banner {name text} {
    set rule "* [string repeat - 66]"
    return [list \
        "* Generated by scripts/bench_gen.tcl; edit the generator, not this file." \
        $rule "* $name  $text" $rule ""]
}

proc bench::stim_file {name cycles} {
    set lines [banner $name.stim "clock, reset and inputs, [llength $cycles] cycles"]
    lappend lines {*}[stimulus $cycles]
    return $lines
}

proc bench::vec_file {name cycles bits} {
    set lines [banner $name.vec "expected cycle by cycle"]
    lappend lines {*}[cycle_vectors $cycles $bits]
    return $lines
}

proc bench::reads {cycles} {
    set count 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} { incr count }
    }
    return [expr {4 * $count}]
}

# File name and text of every generated include
proc bench::includes {} {
    set files [dict create]
    dict set files start.hold [concat [banner start.hold "cells and output latches held at start"] [start_state]]
    dict set files start.vec [concat [banner start.vec "start pattern of the cells"] [start_vectors]]

    set walk [walk_cycles]
    set walk_vectors [vec_file walk $walk 32]
    lappend walk_vectors "" "* the read after the write of the complement address" \
        "let costliest_cycle = [costliest_read $walk]"
    dict set files rw.stim [stim_file rw [rw_cycles]]
    dict set files rw.vec [vec_file rw [rw_cycles] [reads [rw_cycles]]]
    dict set files walk.stim [stim_file walk $walk]
    dict set files walk.vec $walk_vectors

    variable patterns
    foreach pattern $patterns {
        set cycles [pattern_cycles $pattern]
        dict set files patterns_$pattern.stim [stim_file patterns_$pattern $cycles]
        dict set files patterns_$pattern.vec [vec_file patterns_$pattern $cycles [reads $cycles]]
    }
    return $files
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench_gen.tcl FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    file mkdir $folder
    dict for {name lines} [bench::includes] {
        bench::write_file [file join $folder $name] [join $lines \n]\n
    }
}
