# ------------------------------------------------------------------
# gds.tcl  GDSII reader, flattened to rectangles per layer
# ------------------------------------------------------------------

namespace eval gds {
    # Record code, name and the data type it must carry
    variable recordTable {
        0x00  HEADER        2
        0x01  BGNLIB        2
        0x02  LIBNAME       6
        0x03  UNITS         5
        0x04  ENDLIB        0
        0x05  BGNSTR        2
        0x06  STRNAME       6
        0x07  ENDSTR        0
        0x08  BOUNDARY      0
        0x09  PATH          0
        0x0A  SREF          0
        0x0B  AREF          0
        0x0C  TEXT          0
        0x0D  LAYER         2
        0x0E  DATATYPE      2
        0x0F  WIDTH         3
        0x10  XY            3
        0x11  ENDEL         0
        0x12  SNAME         6
        0x13  COLROW        2
        0x15  NODE          0
        0x16  TEXTTYPE      2
        0x17  PRESENTATION  1
        0x19  STRING        6
        0x1A  STRANS        1
        0x1B  MAG           5
        0x1C  ANGLE         5
        0x1F  REFLIBS       6
        0x20  FONTS         6
        0x21  PATHTYPE      2
        0x22  GENERATIONS   2
        0x23  ATTRTABLE     6
        0x26  ELFLAGS       1
        0x2A  NODETYPE      2
        0x2B  PROPATTR      2
        0x2C  PROPVALUE     6
        0x2D  BOX           0
        0x2E  BOXTYPE       2
        0x2F  PLEX          3
        0x30  BGNEXTN       3
        0x31  ENDEXTN       3
        0x32  TAPENUM       2
        0x33  TAPECODE      2
        0x34  STRCLASS      1
        0x36  FORMAT        2
        0x37  MASK          6
        0x38  ENDMASKS      0
        0x39  LIBDIRSIZE    2
        0x3A  SRFNAME       6
        0x3B  LIBSECUR      2
    }
    variable recordName
    variable recordType
    foreach {code name type} $recordTable {
        set recordName([expr {$code}]) $name
        set recordType([expr {$code}]) $type
    }
    unset code name type

    variable elementStarts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
}

# ------------------------------------------------------------------
# Record stream
# ------------------------------------------------------------------

# Excess-64 base-16 real of eight bytes
proc gds::real8 {bytes} {
    binary scan $bytes Wu bits
    set sign [expr {($bits >> 63) & 1}]
    set exponent [expr {($bits >> 56) & 0x7f}]
    set mantissa [expr {$bits & 0xffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

# Flat list {name values offset ...}; padding after ENDLIB is allowed
proc gds::records {data} {
    variable recordName
    variable recordType
    set size [string length $data]
    set offset 0
    set records {}
    set ended 0
    while {$offset < $size} {
        if {$ended} {
            if {[string trim [string range $data $offset end] "\x00"] ne ""} {
                error "data after ENDLIB at byte $offset"
            }
            break
        }
        if {$size - $offset < 4} {
            error "truncated GDS: record header cut at byte $offset"
        }
        binary scan $data @${offset}Sucucu length code type
        if {$length < 4 || $length % 2} {
            error "garbled GDS: record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "truncated GDS: record at byte $offset needs $length bytes"
        }
        if {![info exists recordName($code)]} {
            error "garbled GDS: unknown record type $code at byte $offset"
        }
        set name $recordName($code)
        if {$type != $recordType($code)} {
            error "garbled GDS: $name at byte $offset has data type $type"
        }
        set bytes [expr {$length - 4}]
        binary scan $data @[expr {$offset + 4}]a$bytes payload
        switch $type {
            0 {
                if {$bytes != 0} {
                    error "garbled GDS: $name at byte $offset carries data"
                }
                set values {}
            }
            1 - 2 {
                binary scan $payload Su* values
            }
            3 {
                if {$bytes % 4} {
                    error "garbled GDS: $name at byte $offset is not whole 4-byte integers"
                }
                binary scan $payload I* values
            }
            5 {
                if {$bytes % 8} {
                    error "garbled GDS: $name at byte $offset is not whole 8-byte reals"
                }
                set values {}
                for {set at 0} {$at < $bytes} {incr at 8} {
                    lappend values [gds::real8 [string range $payload $at [expr {$at + 7}]]]
                }
            }
            6 {
                set values [string trimright $payload "\x00"]
            }
        }
        lappend records $name $values $offset
        if {$name eq "ENDLIB"} {
            set ended 1
        }
        incr offset $length
    }
    if {!$ended} {
        error "truncated GDS: no ENDLIB record"
    }
    return $records
}

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

# Dictionary {dbu_um D cells {name {element ...}}}
proc gds::load {path} {
    if {![file isfile $path]} {
        error "no such GDS file: $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "empty GDS file: $path"
    }
    set records [gds::records $data]
    set count [llength $records]

    # Library header
    if {[lindex $records 0] ne "HEADER" || [lindex $records 3] ne "BGNLIB"} {
        error "garbled GDS: $path does not start with HEADER and BGNLIB"
    }
    set index 6
    set dbu ""
    while {$index < $count} {
        lassign [lrange $records $index $index+2] name values offset
        if {$name eq "UNITS"} {
            if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                error "garbled GDS: UNITS at byte $offset"
            }
            set dbu [expr {[lindex $values 1] * 1e6}]
            incr index 3
            break
        }
        if {$name ni {LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK ENDMASKS
                      LIBDIRSIZE SRFNAME LIBSECUR}} {
            error "garbled GDS: $name at byte $offset before UNITS"
        }
        incr index 3
    }
    if {$dbu eq ""} {
        error "garbled GDS: no UNITS record"
    }

    # Structures
    set cells [dict create]
    while {$index < $count} {
        lassign [lrange $records $index $index+2] name values offset
        if {$name eq "ENDLIB"} {
            return [dict create dbu_um $dbu cells $cells]
        }
        if {$name ne "BGNSTR"} {
            error "garbled GDS: $name at byte $offset outside a structure"
        }
        lassign [lrange $records $index+3 $index+5] name cell offset
        if {$name ne "STRNAME"} {
            error "garbled GDS: structure at byte $offset has no STRNAME"
        }
        if {[dict exists $cells $cell]} {
            error "garbled GDS: cell $cell is defined twice"
        }
        incr index 6
        set elements {}
        while 1 {
            if {$index >= $count} {
                error "truncated GDS: cell $cell has no ENDSTR"
            }
            lassign [lrange $records $index $index+2] name values offset
            if {$name eq "ENDSTR"} {
                incr index 3
                break
            }
            if {$name eq "STRCLASS"} {
                incr index 3
                continue
            }
            set index [gds::element $records $index $cell elements]
        }
        dict set cells $cell $elements
    }
    error "truncated GDS: no ENDLIB record"
}

# Reads one element from index, appends it to the list in elementsName
# and returns the index after its ENDEL
proc gds::element {records index cell elementsName} {
    variable elementStarts
    upvar 1 $elementsName elements
    lassign [lrange $records $index $index+2] kind - start
    if {$kind ni $elementStarts} {
        error "garbled GDS: $kind at byte $start in cell $cell is not an element"
    }
    set fields [dict create]
    set count [llength $records]
    incr index 3
    while 1 {
        if {$index >= $count} {
            error "truncated GDS: element at byte $start in cell $cell has no ENDEL"
        }
        lassign [lrange $records $index $index+2] name values offset
        incr index 3
        if {$name eq "ENDEL"} break
        if {$name in $elementStarts || $name in {BGNSTR ENDSTR ENDLIB}} {
            error "garbled GDS: element at byte $start in cell $cell has no ENDEL"
        }
        dict set fields $name $values
    }

    set where "$kind at byte $start in cell $cell"
    switch $kind {
        BOUNDARY - BOX {
            set typeField [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
            foreach field [list LAYER $typeField XY] {
                if {![dict exists $fields $field]} {
                    error "garbled GDS: $where has no $field"
                }
            }
            set points [dict get $fields XY]
            set length [llength $points]
            if {$length % 2 || $length < 8
                    || [lrange $points 0 1] ne [lrange $points end-1 end]} {
                error "garbled GDS: $where is not a closed polygon"
            }
            set layer "[dict get $fields LAYER]/[dict get $fields $typeField]"
            lappend elements [list polygon $layer $points $where]
        }
        PATH {
            foreach field {LAYER DATATYPE XY} {
                if {![dict exists $fields $field]} {
                    error "garbled GDS: $where has no $field"
                }
            }
            set points [dict get $fields XY]
            if {[llength $points] % 2 || [llength $points] < 4} {
                error "garbled GDS: $where has fewer than two points"
            }
            set width 0
            if {[dict exists $fields WIDTH]} {
                set width [dict get $fields WIDTH]
            }
            set type 0
            if {[dict exists $fields PATHTYPE]} {
                set type [dict get $fields PATHTYPE]
            }
            set layer "[dict get $fields LAYER]/[dict get $fields DATATYPE]"
            lappend elements [list path $layer $points $where $width $type]
        }
        SREF - AREF {
            foreach field {SNAME XY} {
                if {![dict exists $fields $field]} {
                    error "garbled GDS: $where has no $field"
                }
            }
            lassign [gds::placement $fields $where] mirror rotation
            set points [dict get $fields XY]
            if {$kind eq "SREF"} {
                if {[llength $points] != 2} {
                    error "garbled GDS: $where needs one point"
                }
                set origins $points
            } else {
                set origins [gds::array_origins $fields $where]
            }
            lappend elements [list ref [dict get $fields SNAME] $mirror $rotation $origins $where]
        }
    }
    return $index
}

# Mirror flag and quarter turns of a placement
proc gds::placement {fields where} {
    set mirror 0
    set rotation 0
    if {[dict exists $fields STRANS]} {
        set flags [dict get $fields STRANS]
        if {$flags & 0x0006} {
            error "$where: absolute magnification or angle is not supported"
        }
        set mirror [expr {($flags & 0x8000) != 0}]
    }
    if {[dict exists $fields MAG]} {
        set magnification [dict get $fields MAG]
        if {abs($magnification - 1.0) > 1e-9} {
            error "$where: magnification $magnification is not supported"
        }
    }
    if {[dict exists $fields ANGLE]} {
        set angle [dict get $fields ANGLE]
        set turns [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $turns) > 1e-9} {
            error "$where: rotation by $angle degrees is not supported"
        }
        set rotation [expr {$turns % 4}]
    }
    return [list $mirror $rotation]
}

# Origins {x y ...} of every instance of an array
proc gds::array_origins {fields where} {
    if {![dict exists $fields COLROW]} {
        error "garbled GDS: $where has no COLROW"
    }
    set points [dict get $fields XY]
    if {[llength $points] != 6} {
        error "garbled GDS: $where needs three points"
    }
    lassign [dict get $fields COLROW] columns rows
    if {$columns < 1 || $rows < 1} {
        error "garbled GDS: $where has $columns columns and $rows rows"
    }
    lassign $points x y columnX columnY rowX rowY
    set steps {}
    foreach {total parts} [list [expr {$columnX - $x}] $columns [expr {$columnY - $y}] $columns \
                                [expr {$rowX - $x}] $rows [expr {$rowY - $y}] $rows] {
        if {($total / $parts) * $parts != $total} {
            error "$where: array pitch is not a whole number of database units"
        }
        lappend steps [expr {$total / $parts}]
    }
    lassign $steps columnStepX columnStepY rowStepX rowStepY
    set origins {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend origins [expr {$x + $column * $columnStepX + $row * $rowStepX}] \
                            [expr {$y + $column * $columnStepY + $row * $rowStepY}]
        }
    }
    return $origins
}

# ------------------------------------------------------------------
# Shapes to rectangles
# ------------------------------------------------------------------

# Rectangles are flat lists {x0 y0 x1 y1 ...} in database units. Only
# square-ended paths (type 0 or 2, even width) are read. Round and
# custom ends and any non-Manhattan edge stop the read with an error.

# Even-odd fill of a closed Manhattan polygon, cut at every vertex x
proc gds::polygon_rects {points where layer} {
    set edges {}
    set xs {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$y0 == $y1} {
            if {$x0 != $x1} {
                lappend edges [list $y0 [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
            }
        } elseif {$x0 != $x1} {
            error "non-Manhattan polygon on layer $layer: $where"
        }
        lappend xs $x0
    }
    set xs [lsort -integer -unique $xs]
    set rects {}
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set ys {}
        foreach edge $edges {
            lassign $edge y from to
            if {$from <= $left && $to >= $right} {
                lappend ys $y
            }
        }
        foreach {bottom top} [lsort -integer $ys] {
            if {$top > $bottom} {
                lappend rects $left $bottom $right $top
            }
        }
    }
    return $rects
}

# One rectangle per segment, each joint filled by the half-width
proc gds::path_rects {points width type where layer} {
    if {$type ni {0 2}} {
        error "path type $type (round or custom ends) on layer $layer is not supported: $where"
    }
    if {$width < 0 || $width % 2} {
        error "path width $width on layer $layer must be even and not absolute: $where"
    }
    set half [expr {$width / 2}]
    set endExtension [expr {$type == 2 ? $half : 0}]
    set last [expr {[llength $points] / 2 - 2}]
    set rects {}
    set segment 0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan path on layer $layer: $where"
        }
        set startExtension [expr {$segment == 0 ? $endExtension : $half}]
        set stopExtension [expr {$segment == $last ? $endExtension : $half}]
        incr segment
        if {$width == 0 || ($x0 == $x1 && $y0 == $y1)} continue
        if {$y0 == $y1} {
            if {$x0 < $x1} {
                lappend rects [expr {$x0 - $startExtension}] [expr {$y0 - $half}] \
                              [expr {$x1 + $stopExtension}] [expr {$y0 + $half}]
            } else {
                lappend rects [expr {$x1 - $stopExtension}] [expr {$y0 - $half}] \
                              [expr {$x0 + $startExtension}] [expr {$y0 + $half}]
            }
        } else {
            if {$y0 < $y1} {
                lappend rects [expr {$x0 - $half}] [expr {$y0 - $startExtension}] \
                              [expr {$x0 + $half}] [expr {$y1 + $stopExtension}]
            } else {
                lappend rects [expr {$x0 - $half}] [expr {$y1 - $stopExtension}] \
                              [expr {$x0 + $half}] [expr {$y0 + $startExtension}]
            }
        }
    }
    return $rects
}

# Mirror about x, then quarter turns counterclockwise, then shift
proc gds::transform {rects mirror rotation dx dy} {
    set result {}
    foreach {x0 y0 x1 y1} $rects {
        if {$mirror} {
            set flipped [expr {-$y1}]
            set y1 [expr {-$y0}]
            set y0 $flipped
        }
        switch $rotation {
            0 {
                lappend result [expr {$dx + $x0}] [expr {$dy + $y0}] \
                               [expr {$dx + $x1}] [expr {$dy + $y1}]
            }
            1 {
                lappend result [expr {$dx - $y1}] [expr {$dy + $x0}] \
                               [expr {$dx - $y0}] [expr {$dy + $x1}]
            }
            2 {
                lappend result [expr {$dx - $x1}] [expr {$dy - $y1}] \
                               [expr {$dx - $x0}] [expr {$dy - $y0}]
            }
            3 {
                lappend result [expr {$dx + $y0}] [expr {$dy - $x1}] \
                               [expr {$dx + $y1}] [expr {$dy - $x0}]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

# The named cell, or the one cell that no other places
proc gds::top_cell {library {name ""}} {
    set cells [dict get $library cells]
    if {$name ne ""} {
        if {![dict exists $cells $name]} {
            error "no cell $name in the GDS"
        }
        return $name
    }
    set placed [dict create]
    dict for {cell elements} $cells {
        foreach element $elements {
            if {[lindex $element 0] eq "ref"} {
                dict set placed [lindex $element 1] 1
            }
        }
    }
    set tops {}
    foreach cell [dict keys $cells] {
        if {![dict exists $placed $cell]} {
            lappend tops $cell
        }
    }
    if {[llength $tops] != 1} {
        error "the GDS has [llength $tops] top cells ([join $tops {, }]), name one"
    }
    return [lindex $tops 0]
}

# Dictionary layer -> rectangles of top and everything it places, for
# the layers asked for (each present, if empty)
proc gds::flatten {library top layers} {
    variable cache
    variable cells [dict get $library cells]
    variable wanted [dict create]
    foreach layer $layers {
        dict set wanted $layer 1
    }
    array unset cache
    if {![dict exists $cells $top]} {
        error "no cell $top in the GDS"
    }
    set result [gds::cell_rects $top {}]
    foreach layer $layers {
        if {![dict exists $result $layer]} {
            dict set result $layer {}
        }
    }
    array unset cache
    return $result
}

proc gds::cell_rects {cell stack} {
    variable cache
    variable cells
    variable wanted
    if {[info exists cache($cell)]} {
        return $cache($cell)
    }
    if {$cell in $stack} {
        error "cell $cell places itself through [join $stack { > }]"
    }
    lappend stack $cell
    array set collected {}
    foreach element [dict get $cells $cell] {
        switch [lindex $element 0] {
            polygon {
                lassign $element - layer points where
                if {[dict exists $wanted $layer]} {
                    lappend collected($layer) {*}[gds::polygon_rects $points $where $layer]
                }
            }
            path {
                lassign $element - layer points where width type
                if {[dict exists $wanted $layer]} {
                    lappend collected($layer) {*}[gds::path_rects $points $width $type $where $layer]
                }
            }
            ref {
                lassign $element - child mirror rotation origins where
                if {![dict exists $cells $child]} {
                    error "$where places unknown cell $child"
                }
                set childRects [gds::cell_rects $child $stack]
                foreach {x y} $origins {
                    dict for {layer rects} $childRects {
                        lappend collected($layer) {*}[gds::transform $rects $mirror $rotation $x $y]
                    }
                }
            }
        }
    }
    set cache($cell) [array get collected]
    return $cache($cell)
}
