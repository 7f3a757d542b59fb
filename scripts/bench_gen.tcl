# ------------------------------------------------------------------
# bench_gen.tcl  whole-macro bench decks from a cycle list
# ------------------------------------------------------------------

namespace eval bench {
    variable rows       16
    variable columns    16
    variable bits       4
    variable period     5e-9
    variable edge       50e-12
    variable first_edge 5e-9
    variable ramp_end   1e-9
    variable hold_end   1.5e-9
    variable reset_end  2e-9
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
# Checks in the control block
# ------------------------------------------------------------------

# A measure that fails leaves its vector as it was, so each one starts
# from a value that no measure returns, and a failure is counted. The
# decks stop on any failed measure before they print their figures.
proc bench::measure {name line} {
    return [list \
        "let $name = -99" \
        $line \
        "let missing = missing + ($name eq -99)"]
}

proc bench::missing_lines {} {
    return [list \
        "if missing gt 0" \
        "echo \"error: \$&missing measurements failed\"" \
        "quit 1" \
        "end"]
}

# Reads count a bit right when Q, late in the cycle, is on the expected
# side of half supply. A write or idle cycle in which Q moves by more than
# half supply counts one error per bit. The access time is taken only on
# reads whose Q differs at the clock edge and late in the cycle, so that
# its crossing exists and the measure cannot fail.
proc bench::checks {expected} {
    variable period
    set lines {}
    set index 0
    foreach cycle $expected {
        lassign $cycle kind word data q
        set edge [edge_time $index]
        set late [format_time [expr {$edge + 0.9 * $period}]]
        set start [format_time $edge]
        set stop [format_time [expr {$edge + $period}]]
        if {$kind eq "read"} {
            lappend lines "* cycle $index read word $word, Q $q"
        } elseif {$kind eq "write"} {
            lappend lines "* cycle $index write word $word, D $data"
        } else {
            lappend lines "* cycle $index idle"
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$kind eq "read"} {
                set want [data_bit $q $bit]
                lappend lines {*}[measure q_late "meas tran q_late find v(Q$bit) at=$late"]
                lappend lines "let read_errors = read_errors + [expr {$want ? "(q_late lt half)" : "(q_late gt half)"}]"
                lappend lines {*}[measure q_edge "meas tran q_edge find v(Q$bit) at=$start"]
                lappend lines "if (q_edge gt half) ne (q_late gt half)"
                lappend lines {*}[measure t_read "meas tran t_read trig v(CLK) val=\$&half rise=1 td=[format_time [expr {$edge - 0.2e-9}]] targ v(Q$bit) val=\$&half cross=1 td=$start"]
                lappend lines "let access_count = access_count + 1"
                lappend lines "if t_read gt t_access"
                lappend lines "let t_access = t_read"
                lappend lines "end"
                lappend lines "end"
            } else {
                lappend lines {*}[measure q_high "meas tran q_high max v(Q$bit) from=$start to=$stop"]
                lappend lines {*}[measure q_low "meas tran q_low min v(Q$bit) from=$start to=$stop"]
                lappend lines "let q_changes = q_changes + ((q_high - q_low) gt half)"
            }
        }
        incr index
    }
    return $lines
}

# Every cell is compared, with its sign, against the contents that the
# cycle list leaves, and must hold more than 0.8 VDD across its nodes
proc bench::cell_checks {memory time {counter cell_errors}} {
    variable rows
    variable columns
    set lines {}
    set at [format_time $time]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set node [cell_node $row $column]
            lappend lines {*}[measure cell_q "meas tran cell_q find v($node.q) at=$at"]
            lappend lines {*}[measure cell_qb "meas tran cell_qb find v($node.qb) at=$at"]
            set sign [expr {[dict get $memory $row,$column] ? "" : "-"}]
            lappend lines "let $counter = $counter + (${sign}(cell_q - cell_qb) lt 1.6 * half)"
        }
    }
    return $lines
}

# Just before the first clock edge every cell must still hold the start
# pattern, Q must be low and precharge on, and no word line may have risen
# since the switches opened. Word lines float up during the ramp itself,
# while the cells are held.
proc bench::start_checks {} {
    variable rows
    variable first_edge
    variable hold_end
    set time [expr {$first_edge - 0.1e-9}]
    set at [format_time $time]
    set lines [cell_checks [start_memory] $time start_errors]
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines {*}[measure word_line "meas tran word_line max v(xdut.WL$row) from=[format_time $hold_end] to=$at"]
        lappend lines "let start_errors = start_errors + (word_line gt half)"
    }
    lappend lines {*}[measure precharge_n "meas tran precharge_n find v(xdut.PRE_N) at=$at"]
    lappend lines "let start_errors = start_errors + (precharge_n gt half)"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines {*}[measure q_start "meas tran q_start find v(Q$bit) at=$at"]
        lappend lines "let start_errors = start_errors + (q_start gt half)"
    }
    return $lines
}

proc bench::start_saves {} {
    variable rows
    set nodes [list v(Q0) v(Q1) v(Q2) v(Q3) v(xdut.PRE_N)]
    for {set row 0} {$row < $rows} {incr row} {
        lappend nodes v(xdut.WL$row)
    }
    return $nodes
}

proc bench::cell_saves {} {
    variable rows
    variable columns
    set nodes {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set node [cell_node $row $column]
            lappend nodes v($node.q) v($node.qb)
        }
    }
    return $nodes
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The supply rises in four equal steps of slope. Each corner of the PWL is
# a breakpoint, where ngspice restarts with a short step; with one straight
# ramp, standby at fast stopped at 0.43 ns with "timestep too small" in the
# control while its nodes came up (design notes, section 8.10).
proc bench::supply_ramp {} {
    variable ramp_end
    set points [list 0 0]
    foreach quarter {1 2 3} {
        lappend points [format_time [expr {$ramp_end * $quarter / 4.0}]] \
            "{[expr {$quarter / 4.0}]*vdd}"
    }
    lappend points [format_time $ramp_end] {{vdd}}
    return "pwl([join $points])"
}

proc bench::header {title} {
    return [list \
        "* $title" \
        "* Generated by scripts/bench_gen.tcl; edit the generator, not this deck." \
        "" \
        ".include \$ROOT/netlist/column.spice" \
        ".include \$ROOT/netlist/array.spice" \
        ".include \$ROOT/netlist/rowdec.spice" \
        "* sense_slice is a cell of the configuration: signoff gives the" \
        "* extraction of its drawn layout in the cells file." \
        ".include \$ROOT/build/ctrl/ctrl.spice" \
        ".include \$ROOT/netlist/zapsen.spice" \
        "" \
        "* macro supply, kept apart from the bench buffers. Both rise from 0 V," \
        "* so the operating point is all zeros and needs no search." \
        "vdd vdd 0 [supply_ramp]" \
        "vbench vddb 0 [supply_ramp]" \
        "" \
        "xdut CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 vdd 0 zapsen" \
        "" \
        "* each Q drives a kit buffer and 10 fF of wire; the wire is on Q," \
        "* where the access time is read and whose charge the macro supplies" \
        "xload0 q_out0 Q0 vddb 0 sg13g2_buf_1" \
        "xload1 q_out1 Q1 vddb 0 sg13g2_buf_1" \
        "xload2 q_out2 Q2 vddb 0 sg13g2_buf_1" \
        "xload3 q_out3 Q3 vddb 0 sg13g2_buf_1" \
        "cwire0 Q0 0 10f" \
        "cwire1 Q1 0 10f" \
        "cwire2 Q2 0 10f" \
        "cwire3 Q3 0 10f" \
        "" \
        ".options method=gear"]
}

proc bench::counters {} {
    return [list \
        "let half = v(vdd)\[length(v(vdd)) - 1\] / 2" \
        "let read_errors = 0" \
        "let q_changes = 0" \
        "let cell_errors = 0" \
        "let start_errors = 0" \
        "let access_count = 0" \
        "let t_access = 0" \
        "let missing = 0"]
}

proc bench::access_lines {expected} {
    # Reads that must move Q; one whose Q never moves has no access time
    # within the cycle and is given the full period
    variable period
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
    return [list \
        "if access_count lt $count" \
        "let t_access = $period" \
        "end" \
        "let t_access_ns = t_access * 1e9"]
}

# Every error counts against the bits that the bench declares
proc bench::bits_lines {total} {
    return [list \
        "let bits_correct = $total - read_errors - q_changes - cell_errors - start_errors" \
        "if bits_correct lt 0" \
        "let bits_correct = 0" \
        "end"]
}

proc bench::tran_lines {cycles} {
    variable period
    set stop [edge_time [llength $cycles]]
    return [list ".tran 10p [format_time $stop] 0 50p"]
}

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

proc bench::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} { lappend result $item }
    }
    return $result
}

proc bench::deck {name title cycles total extra_saves extra_checks figures} {
    lassign [expect $cycles] expected memory
    set end [edge_time [llength $cycles]]
    set lines [header $title]
    lappend lines ""
    lappend lines {*}[stimulus $cycles]
    lappend lines ""
    lappend lines {*}[start_state]
    lappend lines ""
    lappend lines {*}[tran_lines $cycles]
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save [join [unique [list v(vdd) i(vdd) v(CLK) {*}[start_saves] {*}$extra_saves]]]"
    foreach node [cell_saves] { lappend lines "save $node" }
    lappend lines "run"
    lappend lines {*}[counters]
    lappend lines {*}[start_checks]
    lappend lines {*}[checks $expected]
    lappend lines {*}[cell_checks $memory [expr {$end - 0.1e-9}]]
    lappend lines {*}$extra_checks
    lappend lines {*}[missing_lines]
    lappend lines {*}[access_lines $expected]
    lappend lines {*}[bits_lines $total]
    foreach figure $figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines "shell tclsh \$ROOT/scripts/cpu_seconds.tcl"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc bench::rw_deck {} {
    return [deck rw "Zapsen rw: checkerboard and inverse over 16 rows, mux writes" \
        [rw_cycles] 128 "" {} \
        {bits_correct t_access_ns read_errors q_changes cell_errors start_errors}]
}

proc bench::walk_deck {} {
    variable period
    set cycles [walk_cycles]
    set index [costliest_read $cycles]
    set start [edge_time $index]
    set from [format_time $start]
    set to [format_time [expr {$start + $period}]]

    # Word 0 sits in row 0 at mux position 0: bit 0 is column 0
    set extra [list \
        "* The read's energy is taken over its cycle, from its clock edge to" \
        "* the next. Its own address and WE changes, half a period earlier," \
        "* fall in the write cycle before (seven falling D pins, about 0.06 pJ" \
        "* by the typ Liberty), and the next read's change of A0 falls inside." \
        {*}[measure supply_charge "meas tran supply_charge integ i(vdd) from=$from to=$to"] \
        "let e_read_pj = -supply_charge * 2 * half * 1e12" \
        "let bl_split = v(xdut.BL0) - v(xdut.BLB0)" \
        {*}[measure bl_swing "meas tran bl_swing find bl_split when v(xdut.WL0)=\$&half fall=1 td=$from"] \
        "let bl_swing_mv = abs(bl_swing) * 1e3"]
    return [deck walk "Zapsen walk: eight words, costliest read, Q hold" \
        $cycles 32 "v(xdut.BL0) v(xdut.BLB0) v(xdut.WL0)" $extra \
        {bits_correct e_read_pj bl_swing_mv read_errors q_changes cell_errors start_errors}]
}

# ------------------------------------------------------------------
# Standby deck
# ------------------------------------------------------------------

proc bench::standby_deck {} {
    set lines [header "Zapsen standby: clock stopped, CE low"]
    lappend lines ""
    lappend lines "* inputs held low through kit buffers, reset released at 2 ns"
    lappend lines "vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})"
    lappend lines "xbuf_rst RST_N rst_source vddb 0 sg13g2_buf_1"
    foreach pin {CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3} {
        lappend lines "xbuf_[string tolower $pin] $pin 0 vddb 0 sg13g2_buf_1"
    }
    lappend lines ""
    lappend lines {*}[start_state]
    lappend lines ""
    lappend lines "* mean current over the last 100 ns, after 100 ns to settle"
    lappend lines ".tran 100p 200n 0 1n"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "save [join [list v(vdd) i(vdd) {*}[start_saves]]]"
    foreach node [cell_saves] { lappend lines "save $node" }
    lappend lines "run"
    lappend lines "let half = v(vdd)\[length(v(vdd)) - 1\] / 2"
    lappend lines "let cell_errors = 0"
    lappend lines "let start_errors = 0"
    lappend lines "let missing = 0"
    lappend lines {*}[start_checks]
    lappend lines {*}[cell_checks [start_memory] 199.9e-9]
    lappend lines {*}[measure i_mean "meas tran i_mean avg i(vdd) from=100n to=200n"]
    lappend lines {*}[missing_lines]
    lappend lines "let i_leak_ua = -i_mean * 1e6"
    lappend lines "echo \"cell_errors = \$&cell_errors\""
    lappend lines "echo \"start_errors = \$&start_errors\""
    lappend lines "* a cell that lost its level, or a wrong start, voids the run"
    lappend lines "if cell_errors + start_errors eq 0"
    lappend lines "echo \"i_leak_ua = \$&i_leak_ua\""
    lappend lines "end"
    lappend lines "shell tclsh \$ROOT/scripts/cpu_seconds.tcl"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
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
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench_gen.tcl rw|walk|standby OUTPUT"
        exit 2
    }
    lassign $argv which output
    switch -- $which {
        rw      { bench::write_file $output [bench::rw_deck] }
        walk    { bench::write_file $output [bench::walk_deck] }
        standby { bench::write_file $output [bench::standby_deck] }
        default { puts stderr "unknown deck: $which"; exit 2 }
    }
}
