# ------------------------------------------------------------------
# sense_slice.tcl  Magic drawing of the sense slice and its twin
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------

set size(precharge_w)   1.0
set size(equalizer_w)   0.5
set size(read_w)        1.0
set size(write_w)       1.5
set size(column_l)      0.13

# ------------------------------------------------------------------
# Slice frame and kit rules (um)
# ------------------------------------------------------------------

set pitch        2.6
set columns      4
set width        [expr {$pitch * $columns}]
set bl_x         0.5
set blb_x        2.1
set track        0.41

set rule(contact)      0.16
set rule(contact_diff) 0.07
set rule(contact_gate) 0.11
set rule(endcap)       0.18
set rule(pad_offset)   0.33

# ------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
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
    set centres {}
    set index 0
    foreach net $nets {
        if {$index % 2 == 0} {
            rect ${kind}dc $x [expr {$bottom + 0.07}] [expr {$x + 0.16}] [expr {$top - 0.07}]
            rect m1 $x [expr {$bottom + 0.02}] [expr {$x + 0.16}] [expr {$top - 0.02}]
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

# Vertical Metal2 between two via centres
proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# ------------------------------------------------------------------
# Columns: write mux, precharge, equalizer, read mux
# ------------------------------------------------------------------

proc draw_columns {} {
    global size pitch columns width bl_x blb_x track rule y
    set l $size(column_l)
    set gate_left  [expr {$bl_x + 0.255}]
    set gate_right [expr {$blb_x - 0.255}]
    set middle     [expr {$pitch / 2.0}]

    # substrate ties and VSS rail
    rect m1 0 -0.55 $width -0.15
    rect psd 0.2 -0.5 [expr {$width - 0.2}] -0.2
    rect psc 0.27 -0.43 [expr {$width - 0.27}] -0.27
    port_label VSS m1 0.2 -0.35

    # write data tracks
    set y_wbl  -0.35
    set y_wblb -0.76
    track $y_wbl  0.3 [expr {$width - 0.3}]
    track $y_wblb 0.3 [expr {$width - 0.3}]
    port_label WBL  m3 0.4 $y_wbl
    port_label WBLB m3 0.4 $y_wblb

    # write mux
    set top -1.0
    set bottom [expr {$top - $size(write_w)}]
    set pad [expr {$bottom - $rule(pad_offset)}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        strip n [expr {$cx + $bl_x - 0.15}] $bottom $size(write_w) $l {BL g WBL}
        strip n [expr {$cx + $blb_x - 0.66}] $bottom $size(write_w) $l {WBLB g BLB}
        rect poly [expr {$cx + $gate_left - $l / 2.0}] [expr {$pad - 0.15}] \
            [expr {$cx + $gate_right + $l / 2.0}] [expr {$pad + 0.15}]
        gate_to [expr {$cx + $gate_left}] $l $bottom $pad
        gate_to [expr {$cx + $gate_right}] $l $bottom $pad
        poly_contact [expr {$cx + $middle}] $pad
        via1 [expr {$cx + $middle}] $pad
        set y_mid [expr {($top + $bottom) / 2.0}]
        via1 [expr {$cx + $bl_x}] $y_mid
        via1 [expr {$cx + $blb_x}] $y_mid
        via1 [expr {$cx + $bl_x + 0.51}] $y_mid
        via1 [expr {$cx + $blb_x - 0.51}] $y_mid
        stub [expr {$cx + $bl_x + 0.51}] $y_mid $y_wbl
        stub [expr {$cx + $blb_x - 0.51}] $y_mid $y_wblb
        via2 [expr {$cx + $bl_x + 0.51}] $y_wbl
        via2 [expr {$cx + $blb_x - 0.51}] $y_wblb
        set y_select [expr {$pad - 0.62 - $track * $i}]
        stub [expr {$cx + $middle}] $pad $y_select
        via2 [expr {$cx + $middle}] $y_select
    }
    for {set i 0} {$i < $columns} {incr i} {
        set y_select [expr {$pad - 0.62 - $track * $i}]
        track $y_select 0 $width
        port_label WSEL$i m3 0.2 $y_select
    }

    # n-well ties and VDD rail
    set well_top [expr {$bottom - 0.35}]
    set rail_top [expr {$bottom - 0.7}]
    rect m1 0 [expr {$rail_top - 0.4}] $width $rail_top
    rect nsd 0.3 [expr {$rail_top - 0.35}] [expr {$width - 0.3}] [expr {$rail_top - 0.05}]
    rect nsc 0.37 [expr {$rail_top - 0.28}] [expr {$width - 0.37}] [expr {$rail_top - 0.12}]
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
    set pad [expr {$bottom - $rule(pad_offset)}]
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
    set top [expr {$pad - $rule(pad_offset)}]
    set bottom [expr {$top - $size(read_w)}]
    set y_mid [expr {($top + $bottom) / 2.0}]
    set y_sbl  [expr {$bottom - 0.6}]
    set y_sblb [expr {$y_sbl - $track}]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {$pitch * $i}]
        strip p [expr {$cx + $bl_x - 0.15}] $bottom $size(read_w) $l {BL g SBL}
        strip p [expr {$cx + $blb_x - 0.66}] $bottom $size(read_w) $l {SBLB g BLB}
        rect poly [expr {$cx + $gate_left - $l / 2.0}] [expr {$pad - 0.15}] \
            [expr {$cx + $gate_right + $l / 2.0}] [expr {$pad + 0.15}]
        gate_to [expr {$cx + $gate_left}] $l $top $pad
        gate_to [expr {$cx + $gate_right}] $l $top $pad
        poly_contact [expr {$cx + $middle}] $pad
        via1 [expr {$cx + $middle}] $pad
        set y_select [expr {$y_first - $track * $i}]
        stub [expr {$cx + $middle}] $pad $y_select
        via2 [expr {$cx + $middle}] $y_select
        via1 [expr {$cx + $bl_x}] $y_mid
        via1 [expr {$cx + $blb_x}] $y_mid
        via1 [expr {$cx + $bl_x + 0.51}] $y_mid
        via1 [expr {$cx + $blb_x - 0.51}] $y_mid
        stub [expr {$cx + $bl_x + 0.51}] $y_mid $y_sbl
        stub [expr {$cx + $blb_x - 0.51}] $y_mid $y_sblb
        via2 [expr {$cx + $bl_x + 0.51}] $y_sbl
        via2 [expr {$cx + $blb_x - 0.51}] $y_sblb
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

    track $y_sbl  0.3 [expr {$width - 0.3}]
    track $y_sblb 0.3 [expr {$width - 0.3}]
    set y(sbl) $y_sbl
    set y(sblb) $y_sblb
    set y(well_top) $well_top
    set y(columns_bottom) [expr {$y_sblb - 0.1}]
}

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

proc draw_slice {cell plain} {
    global width y
    load $cell
    draw_columns
    rect nwell -0.0 [expr {$y(columns_bottom) - 0.5}] $width $y(well_top)
    file mkdir build/slice
    gds write build/slice/$cell.gds
}

drc off
draw_slice sense_slice 0
quit -noprompt
