# ------------------------------------------------------------------
# sense_slice.tcl  Magic drawing of the sense slice and its twin
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------

set size(precharge_w)   0.4
set size(equalizer_w)   0.4
set size(read_w)        1.0
set size(write_w)       1.5
set size(column_l)      0.13

set size(input_precharge_w)  0.5
set size(input_precharge_l)  0.13
set size(stabilizer_w)       1.0
set size(stabilizer_l)       0.13
set size(latch_p_w)          3.0
set size(latch_p_l)          0.3
set size(latch_n_w)          4.0
set size(latch_n_l)          0.5
set size(output_precharge_w) 0.8  ;# also recharges INT and the tail; 0.5 was too slow at ss 105 C
set size(output_precharge_l) 0.13
set size(inverter_p_w)       0.4
set size(inverter_n_w)       1.0
set size(inverter_l)         0.13
set size(input_w)            6.0
set size(input_l)            0.4
set size(tail_w)             3.0
set size(tail_start_w)       0.3
set size(tail_l)             0.13
set size(delay_p_w)          0.3
set size(delay_n_w)          0.15
set size(delay_l)            0.13
set size(delay_edge_l)       0.4

# ------------------------------------------------------------------
# Slice frame and kit rules (um)
# ------------------------------------------------------------------

set pitch        2.6
set columns      4
set width        [expr {$pitch * $columns}]
set bl_x         0.5
set blb_x        2.1
set track        0.41

# Metal2 and Metal4 columns of the nets that leave their rows
set riser_x(VSS_TOP)     1.3
set riser_x(VSS)         0.5
set riser_x(SAE_LEFT)    1.0
set riser_x(PRE_N)       2.6
set riser_x(SBL)         2.0
set riser_x(INT1)        2.9
set riser_x(INT2)        7.5
set riser_x(SBLB)        8.4
set riser_x(VDD_LINK)    7.8
set riser_x(SAE_RIGHT)   9.4
set riser_x(VDD)         9.9

# Gate contacts sit this far off their diffusion, so that their Metal1
# clears the Metal1 of the contact strips beside the gate by 0.18 um.
set pad_offset   0.33

# ------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc strip_length {contacts gates length} {
    return [expr {0.14 + 0.16 * $contacts + ($length + 0.22) * $gates}]
}

# Diffusion strip: contact, gate, contact ... from left to right; returns centres
proc strip {kind left bottom width length nets} {
    set top [expr {$bottom + $width}]
    set contacts [expr {([llength $nets] + 1) / 2}]
    set gates [expr {[llength $nets] / 2}]
    set right [expr {$left + [strip_length $contacts $gates $length]}]
    rect ${kind}diff $left $bottom $right $top
    set x [expr {$left + 0.07}]
    # Narrow devices get wider contact Metal1 to reach the minimum area (M1.d)
    set half [expr {max(0.08, ceil(0.045 / ($width - 0.04) * 200.0) / 200.0)}]
    set centres {}
    set index 0
    foreach net $nets {
        if {$index % 2 == 0} {
            rect ${kind}dc $x [expr {$bottom + 0.07}] [expr {$x + 0.16}] [expr {$top - 0.07}]
            rect m1 [expr {$x + 0.08 - $half}] [expr {$bottom + 0.02}] [expr {$x + 0.08 + $half}] [expr {$top - 0.02}]
            lappend centres [expr {$x + 0.08}]
            set x [expr {$x + 0.16 + 0.11}]
        } else {
            rect ${kind}fet $x $bottom [expr {$x + $length}] $top
            rect poly $x [expr {$bottom - 0.18}] [expr {$x + $length}] $bottom
            rect poly $x $top [expr {$x + $length}] [expr {$top + 0.18}]
            lappend centres [expr {$x + $length / 2.0}]
            set x [expr {$x + $length + 0.11}]
        }
        incr index
    }
    return $centres
}

# length is one value for every gate, or a list of one value a gate
proc gate_length {length index} {
    if {[llength $length] == 1} { return $length }
    return [lindex $length $index]
}

proc narrow_width {length nets} {
    set contacts [expr {([llength $nets] + 1) / 2}]
    set total [expr {0.14 + 0.16 * $contacts}]
    for {set gate 0} {$gate < [llength $nets] / 2} {incr gate} {
        set total [expr {$total + [gate_length $length $gate] + 0.3}]
    }
    return $total
}

# Strip of devices too narrow for the contact strips above: each contact
# sits on a 0.3 um pad of diffusion 0.15 um from its gate, so that the pad
# clears the poly by 0.08 um (Gat.d). Returns centres.
proc narrow_strip {kind left centre width lengths nets} {
    set half [expr {$width / 2.0}]
    set x [expr {$left + 0.07}]
    set centres {}
    set index 0
    foreach net $nets {
        if {$index % 2 == 0} {
            rect ${kind}diff [expr {$x - 0.07}] [expr {$centre - 0.15}] [expr {$x + 0.23}] [expr {$centre + 0.15}]
            rect ${kind}dc $x [expr {$centre - 0.08}] [expr {$x + 0.16}] [expr {$centre + 0.08}]
            rect m1 $x [expr {$centre - 0.13}] [expr {$x + 0.16}] [expr {$centre + 0.13}]
            lappend centres [expr {$x + 0.08}]
            set x [expr {$x + 0.16 + 0.15}]
        } else {
            set length [gate_length $lengths [expr {$index / 2}]]
            rect ${kind}diff [expr {$x - 0.15}] [expr {$centre - $half}] $x [expr {$centre + $half}]
            rect ${kind}diff [expr {$x + $length}] [expr {$centre - $half}] [expr {$x + $length + 0.15}] [expr {$centre + $half}]
            rect ${kind}fet $x [expr {$centre - $half}] [expr {$x + $length}] [expr {$centre + $half}]
            rect poly $x [expr {$centre - $half - 0.18}] [expr {$x + $length}] [expr {$centre - $half}]
            rect poly $x [expr {$centre + $half}] [expr {$x + $length}] [expr {$centre + $half + 0.18}]
            lappend centres [expr {$x + $length / 2.0}]
            set x [expr {$x + $length + 0.15}]
        }
        incr index
    }
    return $centres
}

# Poly from a gate to a contact row above or below its strip
proc gate_to {x length from to} {
    rect poly [expr {$x - $length / 2.0}] [expr {min($from, $to)}] \
        [expr {$x + $length / 2.0}] [expr {max($from, $to)}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# From a gate contact up to Metal3, with Metal2 enough for its minimum area
proc gate_via {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
}

# Vertical Metal2 between two via centres
proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc track {y x1 x2} {
    set grow [expr {max(0.0, (0.72 - abs($x2 - $x1)) / 2.0)}]
    rect m3 [expr {min($x1, $x2) - $grow}] [expr {$y - 0.1}] [expr {max($x1, $x2) + $grow}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vertical Metal4 between two via centres
proc riser {x y1 y2} {
    rect m4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# Supply rail on Metal1 over a row of taps
proc rail {kind y} {
    global width
    rect m1 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    rect ${kind}sd 0.3 [expr {$y - 0.15}] [expr {$width - 0.3}] [expr {$y + 0.15}]
    rect ${kind}sc 0.37 [expr {$y - 0.08}] [expr {$width - 0.37}] [expr {$y + 0.08}]
}

# From a rail up to Metal4
proc stack {x y {long h}} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    set dx [expr {$long eq "h" ? 0.36 : 0.1}]
    set dy [expr {$long eq "h" ? 0.1 : 0.36}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# One column's pair of pass devices (write or read mux): both strips,
# their shared gate bar at pad with its contact and select stub, and the
# inner drains dropped to their tracks. Gates run from gate_from to pad.
proc column_pass {kind cx bottom width gate_from pad y_mid left_nets right_nets \
                  y_inner y_innerb y_select} {
    global size bl_x blb_x pitch
    set l $size(column_l)
    set gate_left  [expr {$bl_x + 0.255}]
    set gate_right [expr {$blb_x - 0.255}]
    set middle     [expr {$pitch / 2.0}]
    strip $kind [expr {$cx + $bl_x - 0.15}] $bottom $width $l $left_nets
    strip $kind [expr {$cx + $blb_x - 0.66}] $bottom $width $l $right_nets
    rect poly [expr {$cx + $gate_left - $l / 2.0}] [expr {$pad - 0.15}] \
        [expr {$cx + $gate_right + $l / 2.0}] [expr {$pad + 0.15}]
    gate_to [expr {$cx + $gate_left}] $l $gate_from $pad
    gate_to [expr {$cx + $gate_right}] $l $gate_from $pad
    poly_contact [expr {$cx + $middle}] $pad
    via1 [expr {$cx + $middle}] $pad
    stub [expr {$cx + $middle}] $pad $y_select
    via2 [expr {$cx + $middle}] $y_select
    foreach x [list $bl_x $blb_x [expr {$bl_x + 0.51}] [expr {$blb_x - 0.51}]] {
        via1 [expr {$cx + $x}] $y_mid
    }
    stub [expr {$cx + $bl_x + 0.51}] $y_mid $y_inner
    stub [expr {$cx + $blb_x - 0.51}] $y_mid $y_innerb
    via2 [expr {$cx + $bl_x + 0.51}] $y_inner
    via2 [expr {$cx + $blb_x - 0.51}] $y_innerb
}

# ------------------------------------------------------------------
# Columns: write mux, precharge, equalizer, read mux
# ------------------------------------------------------------------

proc draw_columns {} {
    global size pitch columns width bl_x blb_x track pad_offset y riser_x
    set l $size(column_l)
    set gate_left  [expr {$bl_x + 0.255}]
    set gate_right [expr {$blb_x - 0.255}]
    set middle     [expr {$pitch / 2.0}]

    # substrate ties and VSS rail
    rail p -0.35
    port_label VSS m1 0.2 -0.35
    stack $riser_x(VSS_TOP) -0.35
    set y(vss_top) -0.35

    # write data tracks
    set y_wbl  -0.9
    set y_wblb -1.31
    set inner [expr {$bl_x + 0.36}]
    track $y_wbl  $inner [expr {$width - $inner}]
    track $y_wblb $inner [expr {$width - $inner}]
    port_label WBL  m3 [expr {$inner + 0.1}] $y_wbl
    port_label WBLB m3 [expr {$inner + 0.1}] $y_wblb

    # write mux
    set top -1.0
    set bottom [expr {$top - $size(write_w)}]
    set pad [expr {$bottom - $pad_offset}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        set y_mid [expr {($top + $bottom) / 2.0}]
        column_pass n $cx $bottom $size(write_w) $bottom $pad $y_mid {BL g WBL} {WBLB g BLB} \
            $y_wbl $y_wblb [expr {$pad - 0.62 - $track * $i}]
    }
    for {set i 0} {$i < $columns} {incr i} {
        set y_select [expr {$pad - 0.62 - $track * $i}]
        track $y_select 0 $width
        port_label WSEL$i m3 0.2 $y_select
    }

    # n-well ties and VDD rail
    set well_top [expr {$bottom - 0.35}]
    set rail_top [expr {$bottom - 0.7}]
    rail n [expr {$rail_top - 0.2}]
    port_label VDD m1 0.2 [expr {$rail_top - 0.2}]

    # precharge
    set top [expr {$rail_top - 0.7}]
    set bottom [expr {$top - $size(precharge_w)}]
    set bar_top [expr {$bottom - 0.18}]
    set bar_bottom [expr {$bottom - 0.36}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        strip p [expr {$cx + $bl_x - 0.15}] $bottom $size(precharge_w) $l {BL g VDD}
        strip p [expr {$cx + $blb_x - 0.66}] $bottom $size(precharge_w) $l {VDD g BLB}
        foreach x [list [expr {$cx + $bl_x + 0.51}] [expr {$cx + $blb_x - 0.51}]] {
            rect m1 [expr {$x - 0.08}] [expr {$top - 0.1}] [expr {$x + 0.08}] $rail_top
        }
        rect poly [expr {$cx + $gate_left - $l / 2.0}] $bar_bottom \
            [expr {$cx + $gate_right + $l / 2.0}] $bar_top
        gate_to [expr {$cx + $gate_left}] $l $bottom $bar_top
        gate_to [expr {$cx + $gate_right}] $l $bottom $bar_top
        set y_mid [expr {($top + $bottom) / 2.0}]
        via1 [expr {$cx + $bl_x}] $y_mid
        via1 [expr {$cx + $blb_x}] $y_mid
    }

    # equalizer
    set top [expr {$bottom - 0.45}]
    set bottom [expr {$top - $size(equalizer_w)}]
    set pad [expr {$bottom - $pad_offset}]
    set y_precharge [expr {$pad - 0.6}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        strip p [expr {$cx + $middle - 0.405}] $bottom $size(equalizer_w) $l {BL g BLB}
        gate_to [expr {$cx + $middle}] $l $bar_bottom $top
        gate_to [expr {$cx + $middle}] $l $bottom $pad
        poly_contact [expr {$cx + $middle}] $pad
        via1 [expr {$cx + $middle}] $pad
        stub [expr {$cx + $middle}] $pad $y_precharge
        via2 [expr {$cx + $middle}] $y_precharge
        rect m1 [expr {$cx + $bl_x - 0.105}] [expr {$bottom + 0.02}] \
            [expr {$cx + $middle - 0.175}] [expr {$top - 0.02}]
        rect m1 [expr {$cx + $middle + 0.175}] [expr {$bottom + 0.02}] \
            [expr {$cx + $blb_x + 0.105}] [expr {$top - 0.02}]
        set y_mid [expr {($top + $bottom) / 2.0}]
        via1 [expr {$cx + $bl_x}] $y_mid
        via1 [expr {$cx + $blb_x}] $y_mid
    }
    track $y_precharge 0 $width
    port_label PRE_N m3 0.2 $y_precharge

    # read mux
    set y_first [expr {$y_precharge - 0.62}]
    set pad [expr {$y_first - $track * ($columns - 1) - 0.6}]
    set top [expr {$pad - $pad_offset}]
    set bottom [expr {$top - $size(read_w)}]
    set y_mid [expr {($top + $bottom) / 2.0}]
    set y_sbl  [expr {$bottom - 0.6}]
    set y_sblb [expr {$y_sbl - $track}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        column_pass p $cx $bottom $size(read_w) $top $pad $y_mid {BL g SBL} {SBLB g BLB} \
            $y_sbl $y_sblb [expr {$y_first - $track * $i}]
    }
    for {set i 0} {$i < $columns} {incr i} {
        set y_select [expr {$y_first - $track * $i}]
        track $y_select 0 $width
        port_label RSEL_N$i m3 0.2 $y_select
    }

    # bit-lines, from the top edge down to the read mux
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        rect m2 [expr {$cx + $bl_x - 0.1}] [expr {$y_mid - 0.15}] [expr {$cx + $bl_x + 0.1}] 0
        rect m2 [expr {$cx + $blb_x - 0.1}] [expr {$y_mid - 0.15}] [expr {$cx + $blb_x + 0.1}] 0
        port_label BL$i  m2 [expr {$cx + $bl_x}]  -0.1
        port_label BLB$i m2 [expr {$cx + $blb_x}] -0.1
    }

    track $y_sbl  $inner [expr {$width - $inner}]
    track $y_sblb $inner [expr {$width - $inner}]
    set y(sbl)       $y_sbl
    set y(sblb)      $y_sblb
    set y(precharge) $y_precharge
    set y(well_top)  $well_top
    set y(vdd_top)   [expr {$rail_top - 0.2}]
}

# ------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------

proc island_width {length nets} {
    set contacts [expr {([llength $nets] + 1) / 2}]
    return [strip_length $contacts [expr {[llength $nets] / 2}] $length]
}

# Left edges of islands {length nets} placed side by side about a centre.
# Islands whose facing contacts carry the two nets of a pair stand wider
# apart, since their stubs would otherwise couple the pair.
proc lefts {centre islands {gaps {}}} {
    set count [llength $islands]
    for {set index [llength $gaps]} {$index < $count - 1} {incr index} {
        lappend gaps 0.21
    }
    set total 0
    foreach one $islands gap [concat 0 $gaps] {
        set total [expr {$total + [island_width {*}$one] + $gap}]
    }
    set x [expr {$centre - $total / 2.0}]
    set found {}
    foreach one $islands gap [concat $gaps 0] {
        lappend found $x
        set x [expr {$x + [island_width {*}$one] + $gap}]
    }
    return $found
}

proc island {kind left top width length nets} {
    return [strip $kind $left [expr {$top - $width}] $width $length $nets]
}

# Contact strip of a net carried up or down to a pad level
proc extend {x from to} {
    rect m1 [expr {$x - 0.08}] [expr {min($from, $to)}] [expr {$x + 0.08}] [expr {max($from, $to)}]
}

# Metal2 from a via at y_from to the channel track of the net
proc drop {channel net x y_from {landing 1}} {
    upvar #0 tracks_$channel tracks spans_$channel spans
    via1 $x $y_from
    stub $x $y_from $tracks($net)
    if {$landing} { via2 $x $tracks($net) }
    lappend spans($net) $x
}

proc lay_tracks {channel} {
    upvar #0 tracks_$channel tracks spans_$channel spans
    foreach net [array names spans] {
        set xs [lsort -real $spans($net)]
        track $tracks($net) [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

proc draw_amplifier {plain} {
    global size width y riser_x pad_offset
    set x0 [expr {$width / 2.0}]
    foreach channel {c1 c2 c5 c6} {
        global tracks_$channel spans_$channel
        array unset tracks_$channel
        array unset spans_$channel
    }

    # VDD rail under the column tracks
    set v1 [expr {$y(sblb) - 0.7}]
    rail n $v1
    via1 $riser_x(VDD_LINK) $y(vdd_top)
    stub $riser_x(VDD_LINK) $y(vdd_top) $v1
    via1 $riser_x(VDD_LINK) $v1
    stack $riser_x(VDD) $v1

    # input precharge
    set l $size(input_precharge_l)
    set nets {VDD g SBL g SBLB g VDD}
    set top [expr {$v1 - 0.55}]
    set bottom [expr {$top - $size(input_precharge_w)}]
    set mid [expr {($top + $bottom) / 2.0}]
    set c [strip p [expr {$x0 - [island_width $l $nets] / 2.0}] $bottom $size(input_precharge_w) $l $nets]
    foreach index {0 6} { extend [lindex $c $index] [expr {$top - 0.1}] $v1 }
    foreach index {2 4} net {sbl sblb} {
        via1 [lindex $c $index] $mid
        stub [lindex $c $index] $mid $y($net)
        via2 [lindex $c $index] $y($net)
    }
    set pad [expr {$bottom - $pad_offset}]
    rect poly [expr {$riser_x(PRE_N) - 0.15}] [expr {$pad - 0.15}] [expr {[lindex $c 5] + $l / 2.0}] [expr {$pad + 0.15}]
    foreach index {1 3 5} { gate_to [lindex $c $index] $l $bottom $pad }
    poly_contact $riser_x(PRE_N) $pad
    via1 $riser_x(PRE_N) $pad
    stub $riser_x(PRE_N) $pad $y(precharge)
    via2 $riser_x(PRE_N) $y(precharge)

    # stabilizers, ABBA with dummies, gates strapped up
    # The plain twin lands the same gate stubs on the VDD track instead.
    set l $size(stabilizer_l)
    set w [expr {$size(stabilizer_w) / 2.0}]
    set stabilizers [list {VDD g VDD} {SBLB g INT1} {INT2 g SBL} {SBL g INT2} {INT1 g SBLB} {VDD g VDD}]
    set gate_nets {VDD SBL SBLB SBLB SBL VDD}
    set islands {}
    foreach nets $stabilizers { lappend islands [list $l $nets] }
    set gates {}
    set top [expr {$bottom - 2.03}]
    set bottom [expr {$top - $w}]
    set mid [expr {($top + $bottom) / 2.0}]
    set pad [expr {$top + $pad_offset}]
    array set tracks_c1 [list SBL [expr {$pad + 0.6}] VDD [expr {$pad + 1.01}] SBLB [expr {$pad + 1.42}]]
    array set tracks_c2 [list INT1 [expr {$bottom - 0.45}] SBL [expr {$bottom - 0.86}] \
        SBLB [expr {$bottom - 1.27}] INT2 [expr {$bottom - 1.68}]]
    set v2 [expr {$bottom - 0.7}]
    rail n $v2
    stack $riser_x(VDD) $v2
    foreach left [lefts $x0 $islands {0.21 0.62 0.21 0.62 0.21}] nets $stabilizers gate $gate_nets {
        set c [island p $left $top $w $l $nets]
        if {$gate eq "VDD"} {
            gate_to [lindex $c 1] $l $top $pad
            poly_contact [lindex $c 1] $pad
            rect m1 [expr {[lindex $c 0] - 0.08}] [expr {$top - 0.1}] \
                [expr {[lindex $c 2] + 0.08}] [expr {$pad + 0.155}]
            foreach index {0 2} { extend [lindex $c $index] [expr {$bottom + 0.1}] $v2 }
            continue
        }
        gate_to [lindex $c 1] $l $top $pad
        poly_contact [lindex $c 1] $pad
        set strap [expr {$plain ? "VDD" : $gate}]
        via1 [lindex $c 1] $pad
        stub [lindex $c 1] $pad $tracks_c1($strap)
        via2 [lindex $c 1] $tracks_c1($strap)
        foreach index {0 2} { drop c2 [lindex $nets $index] [lindex $c $index] $mid }
        lappend gates [lindex $c 1]
    }
    foreach net {SBL SBLB VDD} {
        set xs [lsort -real [concat $gates $riser_x($net)]]
        track $tracks_c1($net) [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
    lappend spans_c2(SBL) $riser_x(SBL)
    lappend spans_c2(SBLB) $riser_x(SBLB)
    lappend spans_c2(INT1) $riser_x(INT1)
    lappend spans_c2(INT2) $riser_x(INT2)
    lay_tracks c2

    # ------------------------------------------------------------------
    # Latch, output precharge and output inverters
    # ------------------------------------------------------------------

    # Each latch finger is a column: PMOS above, NMOS below, one poly gate
    # through the well edge and one Metal1 drain line between the rows.
    # The columns run O1 g S, S g O2, O1 g S, S g O2, so every gate reaches
    # its cross-coupled drain on Metal1 without crossing the other drain.
    # The two gate rows swap nets from the left pair to the right one, so
    # that O1 and O2 each pass the NMOS sources once and the PMOS sources
    # once; unequal neighbours there offset the latch by several mV.
    set lp $size(latch_p_l)
    set ln $size(latch_n_l)
    set wp [expr {$size(latch_p_w) / 2.0}]
    set wn [expr {$size(latch_n_w) / 2.0}]
    set n_island [island_width $ln {O1 g INT1}]
    set p_island [island_width $lp {O1 g VDD}]
    set narrow [island_width $size(inverter_l) {SO g VDD}]
    set pair_gap   0.21
    set middle_gap 0.49
    set a1 [expr {$x0 - $middle_gap / 2.0 - $pair_gap - 2 * $n_island}]
    set b1 [expr {$a1 + $n_island + $pair_gap}]
    set a2 [expr {$x0 + $middle_gap / 2.0}]
    set b2 [expr {$a2 + $n_island + $pair_gap}]
    set precharge_left  [expr {$a1 - 0.21 - $narrow}]
    set precharge_right [expr {$b2 + $n_island + 0.21}]
    set inverter_left   [expr {$precharge_left - 0.21 - $narrow}]
    set inverter_right  [expr {$precharge_right + $narrow + 0.21}]

    # rows
    set y_sae_top [expr {$tracks_c2(INT2) - 0.41}]
    set p_top     [expr {$y_sae_top - $pad_offset}]
    set p_bottom  [expr {$p_top - $wp}]
    set y_o2      [expr {$p_bottom - $pad_offset}]
    set y_o1      [expr {$y_o2 - 0.9}]
    set n_top     [expr {$y_o1 - $pad_offset}]
    set n_bottom  [expr {$n_top - $wn}]
    set y(well_bottom) [expr {($p_bottom + $n_top) / 2.0}]
    set r5 [expr {$n_bottom - 0.6}]
    # INT2 above INT1, so that the drops of the latch's INT2 and of the
    # input pair's INT1, which nearly line up, never overlap in height
    array set tracks_c5 [list INT2 [expr {$n_bottom - 0.25}] INT1 [expr {$n_bottom - 0.86}]]

    # latch columns
    set drains(O1) {}
    set drains(O2) {}
    set row(O2,$a1) $y_o2
    set row(O2,$a2) $y_o1
    set row(O1,$b1) $y_o1
    set row(O1,$b2) $y_o2
    foreach left [list $a1 $a2] {
        lassign [island p $left $p_top $wp $lp {O1 g VDD}] - - vdd
        lassign [island n $left $n_top $wn $ln {O1 g INT1}] o1 gate int1
        rect poly [expr {$left + 0.34}] $n_top [expr {$left + 0.34 + $lp}] $p_bottom
        poly_contact $gate $row(O2,$left)
        extend $o1 [expr {$n_top - 0.1}] [expr {$p_bottom + 0.1}]
        extend $vdd [expr {$p_top - 0.1}] $v2
        drop c5 INT1 $int1 [expr {$n_bottom + 0.3}]
        lappend drains(O1) $o1
        set gate_o2($left) $gate
    }
    foreach left [list $b1 $b2] {
        set shift [expr {$n_island - $p_island}]
        lassign [island p [expr {$left + $shift}] $p_top $wp $lp {VDD g O2}] vdd
        lassign [island n $left $n_top $wn $ln {INT2 g O2}] int2 gate o2
        rect poly [expr {$left + $shift + 0.34}] $n_top [expr {$left + $shift + 0.34 + $lp}] $p_bottom
        poly_contact $gate $row(O1,$left)
        extend $o2 [expr {$n_top - 0.1}] [expr {$p_bottom + 0.1}]
        extend $vdd [expr {$p_top - 0.1}] $v2
        drop c5 INT2 $int2 [expr {$n_bottom + 0.3}]
        lappend drains(O2) $o2
        set gate_o1($left) $gate
    }
    lassign $drains(O1) o1_left o1_right
    lassign $drains(O2) o2_left o2_right
    # The two halves of each drain meet on Metal2 over the NMOS fingers,
    # where both lines cross the same sources and gates.
    # On narrow fingers the lower line rises to clear the INT drops.
    set lower [expr {max($n_top - 1.5, $n_bottom + 0.8)}]
    foreach net {O1 O2} level [list [expr {$lower + 0.6}] $lower] {
        lassign $drains($net) first second
        via1 $first $level
        via1 $second $level
        rect m2 [expr {$first - 0.1}] [expr {$level - 0.1}] [expr {$second + 0.1}] [expr {$level + 0.1}]
    }

    # output precharge, gates reached from SAE risers at both edges
    # A track across the slice here would lie beside the INT2 track alone.
    set w $size(output_precharge_w)
    set l $size(output_precharge_l)
    lassign [island p $precharge_left $p_top $w $l {VDD g O1}] vdd gate o1
    extend $vdd [expr {$p_top - 0.1}] $v2
    rect m1 [expr {$o1 - 0.08}] [expr {$p_top - 0.32}] [expr {$o1_left + 0.08}] [expr {$p_top - 0.02}]
    set sae_left [expr {$gate + 0.2}]
    rect poly [expr {$gate - $l / 2.0}] $p_top [expr {$gate + $l / 2.0}] $y_sae_top
    rect poly [expr {$gate - $l / 2.0}] [expr {$y_sae_top - 0.15}] [expr {$sae_left + 0.15}] [expr {$y_sae_top + 0.15}]
    lassign [island p $precharge_right $p_top $w $l {O2 g VDD}] o2 gate vdd
    extend $vdd [expr {$p_top - 0.1}] $v2
    rect m1 [expr {$o2_right - 0.08}] [expr {$p_top - 0.32}] [expr {$o2 + 0.08}] [expr {$p_top - 0.02}]
    set sae_right [expr {$gate - 0.2}]
    rect poly [expr {$gate - $l / 2.0}] $p_top [expr {$gate + $l / 2.0}] $y_sae_top
    rect poly [expr {$sae_right - 0.15}] [expr {$y_sae_top - 0.15}] [expr {$gate + $l / 2.0}] [expr {$y_sae_top + 0.15}]
    foreach x [list $sae_left $sae_right] {
        poly_contact $x $y_sae_top
        gate_via $x $y_sae_top
    }
    track $y_sae_top $riser_x(SAE_LEFT) $sae_left
    track $y_sae_top $sae_right $riser_x(SAE_RIGHT)
    foreach side {LEFT RIGHT} {
        via3 $riser_x(SAE_$side) $y_sae_top
    }

    # output inverters, gates on the O1 and O2 rows beside their drains
    set l $size(inverter_l)
    lassign [island p $inverter_left $p_top $size(inverter_p_w) $l {SO g VDD}] so gate vdd
    island n $inverter_left $n_top $size(inverter_n_w) $l {SO g VSS}
    set vss_left [expr {$inverter_left + 0.66}]
    extend $vdd [expr {$p_top - 0.1}] $v2
    extend $so [expr {$n_top - 0.1}] [expr {$p_top - $size(inverter_p_w) + 0.1}]
    rect poly [expr {$gate - $l / 2.0}] $n_top [expr {$gate + $l / 2.0}] [expr {$p_top - $size(inverter_p_w)}]
    set so_gate [expr {$inverter_left + 0.6}]
    rect poly [expr {$gate - $l / 2.0}] [expr {$y_o1 - 0.15}] [expr {$so_gate + 0.15}] [expr {$y_o1 + 0.15}]
    poly_contact $so_gate $y_o1
    port_label SO m1 $so $y_o2
    lassign [island p $inverter_right $p_top $size(inverter_p_w) $l {VDD g SOB}] vdd gate sob
    island n $inverter_right $n_top $size(inverter_n_w) $l {VSS g SOB}
    set vss_right [expr {$inverter_right + 0.15}]
    extend $vdd [expr {$p_top - 0.1}] $v2
    extend $sob [expr {$n_top - 0.1}] [expr {$p_top - $size(inverter_p_w) + 0.1}]
    rect poly [expr {$gate - $l / 2.0}] $n_top [expr {$gate + $l / 2.0}] [expr {$p_top - $size(inverter_p_w)}]
    set sob_gate [expr {$inverter_right + 0.21}]
    rect poly [expr {$sob_gate - 0.15}] [expr {$y_o1 - 0.15}] [expr {$gate + $l / 2.0}] [expr {$y_o1 + 0.15}]
    poly_contact $sob_gate $y_o1
    port_label SOB m1 $sob $y_o2

    # gate rows: each pad to the nearest drain of the other side
    rect m1 [expr {$so_gate - 0.15}] [expr {$y_o1 - 0.1}] [expr {$gate_o1($b1) + 0.15}] [expr {$y_o1 + 0.1}]
    rect m1 [expr {$gate_o2($a1) - 0.15}] [expr {$y_o2 - 0.1}] [expr {$o2_left + 0.08}] [expr {$y_o2 + 0.1}]
    rect m1 [expr {$o1_right - 0.08}] [expr {$y_o2 - 0.1}] [expr {$gate_o1($b2) + 0.15}] [expr {$y_o2 + 0.1}]
    rect m1 [expr {$gate_o2($a2) - 0.15}] [expr {$y_o1 - 0.1}] [expr {$sob_gate + 0.15}] [expr {$y_o1 + 0.1}]

    # ------------------------------------------------------------------
    # Input pair and tail
    # ------------------------------------------------------------------

    # VSS rail between latch and input pair
    rail p $r5
    stack $riser_x(VSS) $r5 v
    # The VSS riser steps out to the edge below the bit-lines, as far from
    # SBL as the VDD riser is from SBLB.
    riser $riser_x(VSS_TOP) $y(vss_top) $y(precharge)
    rect m4 [expr {$riser_x(VSS) - 0.1}] [expr {$y(precharge) - 0.1}] \
        [expr {$riser_x(VSS_TOP) + 0.1}] [expr {$y(precharge) + 0.1}]
    riser $riser_x(VSS) $y(precharge) $r5
    foreach x [list $vss_left $vss_right] { extend $x [expr {$n_top - $size(inverter_n_w) + 0.1}] $r5 }

    # input pair, ABBA with shorted dummies
    set l $size(input_l)
    set w [expr {$size(input_w) / 2.0}]
    set inputs [list {TAIL g TAIL g INT1} {INT2 g TAIL g INT2} {INT1 g TAIL g TAIL}]
    set islands {}
    foreach nets $inputs { lappend islands [list $l $nets] }
    set top [expr {$tracks_c5(INT1) - 0.96}]
    set bottom [expr {$top - $w}]
    set mid [expr {($top + $bottom) / 2.0}]
    set pair {}
    foreach left [lefts $x0 $islands {0.62 0.62}] nets $inputs {
        lappend pair [island n $left $top $w $l $nets]
    }
    set r6 [expr {$bottom - 0.95}]
    array set tracks_c6 [list SBLB [expr {$bottom - 0.93}] TAIL [expr {$bottom - 1.95}]]
    rail p $r6
    rect m1 0.1 $r6 0.5 $r5
    rect m1 [expr {$width - 0.5}] $r6 [expr {$width - 0.1}] $r5
    foreach c $pair nets $inputs {
        foreach index {0 2 4} {
            set net [lindex $nets $index]
            if {$net eq "TAIL"} {
                if {abs([lindex $c $index] - $x0) > 0.01} { drop c6 TAIL [lindex $c $index] $mid }
            } else {
                drop c5 $net [lindex $c $index] $mid
            }
        }
    }
    lassign [lindex $pair 0] tail dummy_left tail a_left int1
    lassign [lindex $pair 1] int2 b_left tail b_right int2
    lassign [lindex $pair 2] int1 a_right tail dummy_right tail
    set up [expr {$top + 0.51}]
    # SBL lands straight from its riser, so that no SBL track runs beside
    # the INT tracks
    rect poly [expr {$riser_x(SBL) - 0.15}] [expr {$up - 0.15}] [expr {$a_right + $l / 2.0}] [expr {$up + 0.15}]
    foreach x [list $a_left $a_right] { gate_to $x $l $top $up }
    poly_contact $riser_x(SBL) $up
    stack $riser_x(SBL) $up
    set down [expr {$bottom - $pad_offset}]
    set sblb_x [expr {$x0 - 0.8}]
    rect poly [expr {$sblb_x - 0.15}] [expr {$down - 0.15}] [expr {$b_right + $l / 2.0}] [expr {$down + 0.15}]
    foreach x [list $b_left $b_right] { gate_to $x $l $bottom $down }
    poly_contact $sblb_x $down
    drop c6 SBLB $sblb_x $down
    # Dummy straps stay 0.3 um high: a taller strap is wide metal and
    # would need 0.22 um to the rail below.
    foreach c [list [lindex $pair 0] [lindex $pair 2]] x [list $dummy_left $dummy_right] {
        set ends [expr {$x == $dummy_left ? [lrange $c 0 2] : [lrange $c 2 4]}]
        gate_to $x $l $bottom $down
        poly_contact $x $down
        rect m1 [expr {[lindex $ends 0] - 0.08}] [expr {$down - 0.145}] \
            [expr {[lindex $ends 2] + 0.08}] [expr {$down + 0.155}]
        foreach end [list [lindex $ends 0] [lindex $ends 2]] { extend $end [expr {$bottom + 0.1}] $down }
    }
    lappend spans_c5(INT1) $riser_x(INT1)
    lappend spans_c5(INT2) $riser_x(INT2)
    lay_tracks c5

    # split tail: the wide half on sae_d, the narrow one on SAE
    set l $size(tail_l)
    set w [expr {$size(tail_w) / 2.0}]
    set tail_bottom [expr {$bottom - 1.5 - $w}]
    set nets {VSS g TAIL g VSS}
    set c [strip n [expr {$x0 - [island_width $l $nets] / 2.0}] $tail_bottom $w $l $nets]
    lassign $c vss_a a tail b vss_b
    foreach x [list $vss_a $vss_b] { extend $x [expr {$tail_bottom + $w - 0.1}] $r6 }
    via1 $x0 $mid
    via1 $x0 [expr {$tail_bottom + $w / 2.0}]
    stub $x0 $mid [expr {$tail_bottom + $w / 2.0}]
    via2 $x0 $tracks_c6(TAIL)
    lappend spans_c6(TAIL) $x0
    set y_sae [expr {$tail_bottom - $pad_offset}]
    set y_delay [expr {$y_sae - 0.52}]
    rect poly [expr {$a - $l / 2.0}] [expr {$y_delay - 0.15}] [expr {$b + $l / 2.0}] [expr {$y_delay + 0.15}]
    foreach x [list $a $b] { gate_to $x $l $tail_bottom $y_delay }
    poly_contact $x0 $y_delay
    set sae_d_end [expr {$x0 + 0.15}]

    set w $size(tail_start_w)
    lassign [narrow_strip n [expr {$x0 + 0.66 + 0.21}] [expr {$tail_bottom + 0.15}] $w $l {VSS g TAIL}] \
        vss gate tail
    extend $vss [expr {$tail_bottom + 0.1}] $r6
    rect m1 [expr {$tail - 0.105}] [expr {$tail_bottom + 0.02}] [expr {$tail + 0.105}] [expr {$tail_bottom + 0.5}]
    via1 $tail [expr {$tail_bottom + 0.3}]
    stub $tail [expr {$tail_bottom + 0.3}] $tracks_c6(TAIL)
    via2 $tail $tracks_c6(TAIL)
    lappend spans_c6(TAIL) $tail
    gate_to $gate $l $tail_bottom $y_sae
    poly_contact $gate $y_sae
    set sae_gates [list $gate]

    lappend spans_c6(SBLB) $riser_x(SBLB)
    lay_tracks c6

    # delay pair: NMOS beside the tail, PMOS below it in a well of its own.
    # The devices of the firing edges (MID1N, MID2P) are 0.4 um long, so
    # the NMOS strip runs long-short and the PMOS strip short-long; the
    # PMOS strip moves right by the difference, so that both gates of a
    # column share its centre, and the poly between them is drawn at the
    # shorter length.
    set l $size(delay_l)
    set le $size(delay_edge_l)
    set nets {sae_n g VSS g sae_d}
    set left [expr {$x0 - 0.66 - 0.21 - [narrow_width [list $le $l] $nets]}]
    lassign [narrow_strip n $left [expr {$tail_bottom + 0.15}] $size(delay_n_w) [list $le $l] $nets] \
        sae_n first vss second sae_d
    extend $vss [expr {$tail_bottom + 0.1}] $r6
    set p_top [expr {$tail_bottom - 1.25}]
    set p_mid [expr {$p_top - $size(delay_p_w) / 2.0}]
    set p_left [expr {$left + ($le - $l) / 2.0}]
    lassign [narrow_strip p $p_left $p_mid $size(delay_p_w) [list $l $le] {sae_n g VDD g sae_d}] \
        p_sae_n - vdd - p_sae_d
    set v4 [expr {$p_top - $size(delay_p_w) - 0.55}]
    rail n $v4
    stack $riser_x(VDD) $v4
    extend $vdd [expr {$p_mid - 0.1}] $v4
    foreach {x p} [list $sae_n $p_sae_n $sae_d $p_sae_d] {
        extend $x [expr {$p_mid - 0.1}] [expr {$tail_bottom + 0.2}]
        if {abs($x - $p) > 1e-6} {
            rect m1 [expr {min($x, $p) - 0.08}] [expr {$p_mid - 0.13}] [expr {max($x, $p) + 0.08}] [expr {$p_mid + 0.13}]
        }
    }
    set n_edge [expr {$tail_bottom + 0.15 - $size(delay_n_w) / 2.0}]
    foreach x [list $first $second] {
        gate_to $x $l $n_edge $p_top
    }
    set first_pad [expr {$first + 0.15}]
    rect poly [expr {$first - $l / 2.0}] [expr {$y_sae - 0.15}] [expr {$first_pad + 0.15}] [expr {$y_sae + 0.15}]
    poly_contact $first_pad $y_sae
    lappend sae_gates $first_pad
    set second_pad [expr {$second - 0.15}]
    rect poly [expr {$second_pad - 0.15}] [expr {$y_delay - 0.15}] [expr {$second + $l / 2.0}] [expr {$y_delay + 0.15}]
    poly_contact $second_pad $y_delay
    # Fill between each pad and the 0.4 um gate's end beside it, which
    # would otherwise leave a poly notch under 0.18 um (Gat.b)
    rect poly [expr {$first - $l / 2.0}] [expr {$y_sae + 0.15}] \
        [expr {$first + $le / 2.0}] [expr {$n_edge - 0.18}]
    rect poly [expr {$second - $le / 2.0}] [expr {$p_top + 0.18}] \
        [expr {$second + $l / 2.0}] [expr {$y_delay - 0.15}]
    rect m1 [expr {$sae_n - 0.08}] [expr {$y_delay - 0.1}] [expr {$second_pad + 0.15}] [expr {$y_delay + 0.1}]
    rect m1 [expr {$sae_d - 0.08}] [expr {$y_delay - 0.1}] $sae_d_end [expr {$y_delay + 0.1}]
    rect nwell 0 [expr {$v4 - 0.45}] $width [expr {$tail_bottom - 0.5}]

    # SAE across the slice
    foreach x $sae_gates { gate_via $x $y_sae }
    track $y_sae 0 $width
    port_label SAE m3 0.2 $y_sae

    # risers between channels
    # The SBL riser runs on to the level of the SBLB track below the pair,
    # so that both see the same length of the SAE risers beside them.
    riser $riser_x(SBL)  $y(sbl)  $tracks_c6(SBLB)
    riser $riser_x(SBLB) $y(sblb) $tracks_c6(SBLB)
    foreach level [list $y(sbl) $tracks_c1(SBL) $tracks_c2(SBL)] { via3 $riser_x(SBL) $level }
    foreach level [list $y(sblb) $tracks_c1(SBLB) $tracks_c2(SBLB) $tracks_c6(SBLB)] { via3 $riser_x(SBLB) $level }
    foreach net {INT1 INT2} {
        riser $riser_x($net) $tracks_c2($net) $tracks_c5($net)
        via3 $riser_x($net) $tracks_c2($net)
        via3 $riser_x($net) $tracks_c5($net)
    }
    foreach side {LEFT RIGHT} {
        riser $riser_x(SAE_$side) $y_sae_top $y_sae
        via3 $riser_x(SAE_$side) $y_sae
    }
    riser $riser_x(VDD) $v1 $v4
    via3 $riser_x(VDD) $tracks_c1(VDD)
    set y(bottom) [expr {$v4 - 0.45}]
}

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

proc draw_slice {cell plain} {
    global width y
    load $cell
    draw_columns
    draw_amplifier $plain
    rect nwell 0 $y(well_bottom) $width $y(well_top)
    box 0 [snap $y(bottom)]um ${width}um 0
    select area
    move to 0 0
    file mkdir build/slice
    gds write build/slice/$cell.gds
}

drc off
if {[catch {
    draw_slice sense_slice 0
    draw_slice sense_slice_plain 1
} problem]} {
    puts stderr "sense_slice: $problem"
    exit 1
}
quit -noprompt
