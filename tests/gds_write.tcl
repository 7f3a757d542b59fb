# ------------------------------------------------------------------
# gds_write.tcl  small GDSII writer for test layouts
# ------------------------------------------------------------------

proc gds_record {code type {payload ""}} {
    return [binary format SucucuA* [expr {4 + [string length $payload]}] $code $type $payload]
}

proc gds_string {code text} {
    if {[string length $text] % 2} {
        append text "\x00"
    }
    return [gds_record $code 6 $text]
}

proc gds_real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set mantissa [expr {abs(double($value))}]
    set exponent 64
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 0.0625} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    set bits [expr {wide(round($mantissa * 72057594037927936.0))}]
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($bits >> $shift) & 0xff}]
    }
    return [binary format cu8 $bytes]
}

proc gds_dbu {values} {
    return [lmap value $values {expr {round($value * 1000.0)}}]
}

proc gds_layer {layer} {
    lassign [split $layer /] number type
    return [gds_record 0x0D 2 [binary format S $number]][gds_record 0x0E 2 [binary format S $type]]
}

proc gds_placement {angle mirror magnification} {
    set bytes ""
    if {$mirror || $angle != 0 || $magnification != 1} {
        append bytes [gds_record 0x1A 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    }
    if {$magnification != 1} {
        append bytes [gds_record 0x1B 5 [gds_real8 $magnification]]
    }
    if {$angle != 0} {
        append bytes [gds_record 0x1C 5 [gds_real8 $angle]]
    }
    return $bytes
}

# One element, coordinates in um on a 1 nm grid, LAYER as "layer/datatype":
#   rect LAYER X0 Y0 X1 Y1
#   polygon LAYER {X Y X Y ...}
#   path LAYER WIDTH {X Y X Y ...} ?PATHTYPE?
#   sref CELL X Y ?ANGLE? ?MIRROR? ?MAGNIFICATION?
#   aref CELL COLUMNS ROWS X Y COLUMN_DX COLUMN_DY ROW_DX ROW_DY ?ANGLE? ?MIRROR?
proc gds_element {element} {
    set arguments [lassign $element kind]
    switch $kind {
        rect {
            lassign $arguments layer x0 y0 x1 y1
            set points [gds_dbu [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
            return [gds_record 0x08 0][gds_layer $layer][gds_record 0x10 3 [binary format I* $points]][gds_record 0x11 0]
        }
        polygon {
            lassign $arguments layer points
            lappend points {*}[lrange $points 0 1]
            return [gds_record 0x08 0][gds_layer $layer][gds_record 0x10 3 [binary format I* [gds_dbu $points]]][gds_record 0x11 0]
        }
        path {
            lassign $arguments layer width points type
            if {$type eq ""} {
                set type 0
            }
            return [gds_record 0x09 0][gds_layer $layer][gds_record 0x21 2 [binary format S $type]][gds_record 0x0F 3 [binary format I [gds_dbu $width]]][gds_record 0x10 3 [binary format I* [gds_dbu $points]]][gds_record 0x11 0]
        }
        sref {
            lassign $arguments cell x y angle mirror magnification
            foreach {name default} {angle 0 mirror 0 magnification 1} {
                if {[set $name] eq ""} {
                    set $name $default
                }
            }
            return [gds_record 0x0A 0][gds_string 0x12 $cell][gds_placement $angle $mirror $magnification][gds_record 0x10 3 [binary format I* [gds_dbu [list $x $y]]]][gds_record 0x11 0]
        }
        aref {
            lassign $arguments cell columns rows x y columnX columnY rowX rowY angle mirror
            foreach {name default} {angle 0 mirror 0} {
                if {[set $name] eq ""} {
                    set $name $default
                }
            }
            set points [list $x $y [expr {$x + $columns * $columnX}] [expr {$y + $columns * $columnY}] \
                            [expr {$x + $rows * $rowX}] [expr {$y + $rows * $rowY}]]
            return [gds_record 0x0B 0][gds_string 0x12 $cell][gds_placement $angle $mirror 1][gds_record 0x13 2 [binary format SS $columns $rows]][gds_record 0x10 3 [binary format I* [gds_dbu $points]]][gds_record 0x11 0]
        }
        default {
            error "unknown test element $kind"
        }
    }
}

# Writes cells {name {element ...} ...} to path with 1 nm database units
proc gds_write {path cells} {
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set bytes [gds_record 0x00 2 [binary format S 600]]
    append bytes [gds_record 0x01 2 $date] [gds_string 0x02 TEST]
    append bytes [gds_record 0x03 5 [gds_real8 0.001][gds_real8 1e-9]]
    foreach {name elements} $cells {
        append bytes [gds_record 0x05 2 $date] [gds_string 0x06 $name]
        foreach element $elements {
            append bytes [gds_element $element]
        }
        append bytes [gds_record 0x07 0]
    }
    append bytes [gds_record 0x04 0]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
