# ------------------------------------------------------------------
# region.tcl  Manhattan booleans, sizing and edges of rectangles
# ------------------------------------------------------------------

# A region is a flat list {x0 y0 x1 y1 ...} of integer rectangles. Its
# rectangles may overlap, except where a result of region::scan is
# promised. An edge list is flat, {position low high normal ...}, with
# normal +1 where the region lies below the position and -1 above it.

namespace eval region {}

# ------------------------------------------------------------------
# Scanline
# ------------------------------------------------------------------

# Covered intervals {y0 y1 ...} of one slab from entries {side y0 y1}
# of the two operands (side 1 or 2)
proc region::slab {operation entries} {
    set events {}
    foreach entry $entries {
        lassign $entry side y0 y1
        lappend events [list $y0 $side 1] [list $y1 $side -1]
    }
    set events [lsort -integer -index 0 $events]
    set depth(1) 0
    set depth(2) 0
    set inside 0
    set result {}
    set count [llength $events]
    set index 0
    while {$index < $count} {
        set y [lindex $events $index 0]
        while {$index < $count && [lindex $events $index 0] == $y} {
            lassign [lindex $events $index] - side step
            incr depth($side) $step
            incr index
        }
        switch $operation {
            or  {set now [expr {$depth(1) > 0 || $depth(2) > 0}]}
            and {set now [expr {$depth(1) > 0 && $depth(2) > 0}]}
            not {set now [expr {$depth(1) > 0 && $depth(2) == 0}]}
        }
        if {$now && !$inside} {
            set start $y
            set inside 1
        } elseif {!$now && $inside} {
            lappend result $start $y
            set inside 0
        }
    }
    return $result
}

proc region::combine {operation first second} {
    set entries {}
    foreach {y0 y1} $first {
        lappend entries [list 1 $y0 $y1]
    }
    foreach {y0 y1} $second {
        lappend entries [list 2 $y0 $y1]
    }
    return [region::slab $operation $entries]
}

# Result {rectangles edges} of first (or, and, not) second. The
# rectangles are disjoint, each as wide in x as its slabs allow. The
# edges, only when asked for, are the vertical boundary of the result.
proc region::scan {operation first second {withEdges 0}} {
    set starts [dict create]
    set stops [dict create]
    set id 0
    foreach side {1 2} rects [list $first $second] {
        foreach {x0 y0 x1 y1} $rects {
            if {$x0 >= $x1 || $y0 >= $y1} continue
            dict lappend starts $x0 [list $id $side $y0 $y1]
            dict lappend stops $x1 $id
            incr id
        }
    }
    set xs [lsort -integer -unique [concat [dict keys $starts] [dict keys $stops]]]

    set active [dict create]
    set previous {}
    set open [dict create]
    set rects {}
    set edges {}
    foreach x $xs {
        if {[dict exists $stops $x]} {
            foreach id [dict get $stops $x] {
                dict unset active $id
            }
        }
        if {[dict exists $starts $x]} {
            foreach entry [dict get $starts $x] {
                dict set active [lindex $entry 0] [lrange $entry 1 3]
            }
        }
        set current [region::slab $operation [dict values $active]]
        if {$current eq $previous} continue

        # Close what ends here, open what starts
        set after [dict create]
        foreach {y0 y1} $current {
            dict set after "$y0 $y1" 1
        }
        foreach {y0 y1} $previous {
            if {![dict exists $after "$y0 $y1"]} {
                lappend rects [dict get $open "$y0 $y1"] $y0 $x $y1
                dict unset open "$y0 $y1"
            }
        }
        foreach {y0 y1} $current {
            if {![dict exists $open "$y0 $y1"]} {
                dict set open "$y0 $y1" $x
            }
        }

        if {$withEdges} {
            foreach {y0 y1} [region::combine not $previous $current] {
                lappend edges $x $y0 $y1 1
            }
            foreach {y0 y1} [region::combine not $current $previous] {
                lappend edges $x $y0 $y1 -1
            }
        }
        set previous $current
    }
    return [list $rects $edges]
}

# ------------------------------------------------------------------
# Booleans and sizing
# ------------------------------------------------------------------

proc region::merge {rects} {
    return [lindex [region::scan or $rects {}] 0]
}

proc region::and {first second} {
    return [lindex [region::scan and $first $second] 0]
}

proc region::not {first second} {
    return [lindex [region::scan not $first $second] 0]
}

proc region::transpose {rects} {
    set result {}
    foreach {x0 y0 x1 y1} $rects {
        lappend result $y0 $x0 $y1 $x1
    }
    return $result
}

proc region::bbox {rects} {
    lassign $rects left bottom right top
    foreach {x0 y0 x1 y1} $rects {
        if {$x0 < $left}   {set left $x0}
        if {$y0 < $bottom} {set bottom $y0}
        if {$x1 > $right}  {set right $x1}
        if {$y1 > $top}    {set top $y1}
    }
    return [list $left $bottom $right $top]
}

proc region::grow {rects distance} {
    set grown {}
    foreach {x0 y0 x1 y1} $rects {
        lappend grown [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
                      [expr {$x1 + $distance}] [expr {$y1 + $distance}]
    }
    return [region::merge $grown]
}

# Points whose square of half-side distance lies inside the region,
# taken as a shrink along x and then along y. A merge along one axis
# gives rectangles that each span a whole run in that axis. A part
# exactly 2 * distance wide shrinks to nothing and is dropped.
proc region::shrink {rects distance} {
    set narrowed {}
    foreach {y0 x0 y1 x1} [region::merge [region::transpose $rects]] {
        if {$x1 - $x0 > 2 * $distance} {
            lappend narrowed [expr {$x0 + $distance}] $y0 [expr {$x1 - $distance}] $y1
        }
    }
    set result {}
    foreach {x0 y0 x1 y1} [region::merge $narrowed] {
        if {$y1 - $y0 > 2 * $distance} {
            lappend result $x0 [expr {$y0 + $distance}] $x1 [expr {$y1 - $distance}]
        }
    }
    return $result
}

# Parts of the region wider than 2 * distance in both directions
proc region::open {rects distance} {
    return [region::grow [region::shrink $rects $distance] $distance]
}

# ------------------------------------------------------------------
# Edges and spacing
# ------------------------------------------------------------------

# {vertical horizontal}: boundary edges of the merged region, vertical
# ones at an x over a y span, horizontal ones at a y over an x span
proc region::edges {rects} {
    set vertical [lindex [region::scan or $rects {} 1] 1]
    set horizontal [lindex [region::scan or [region::transpose $rects] {} 1] 1]
    return [list $vertical $horizontal]
}

# First index of a sorted list whose value is at least value
proc region::lower_bound {values value} {
    set low 0
    set high [llength $values]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] < $value} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Smallest gap {distance from to low high} from an edge of wide across
# empty space to a facing edge of metal, where the two overlap by more
# than run; empty when no pair does. Both lists run in one direction.
# Shapes lying between the two edges are not looked at, so such a gap
# can only be reported, never hidden.
proc region::facing {wide metal run} {
    set below {}
    set above {}
    foreach {position low high normal} $metal {
        if {$high - $low <= $run} continue
        if {$normal > 0} {
            lappend below [list $position $low $high]
        } else {
            lappend above [list $position $low $high]
        }
    }
    set below [lsort -integer -index 0 $below]
    set above [lsort -integer -index 0 $above]
    set belowPositions [lmap edge $below {lindex $edge 0}]
    set abovePositions [lmap edge $above {lindex $edge 0}]

    set best {}
    foreach {position low high normal} $wide {
        if {$high - $low <= $run} continue
        if {$normal > 0} {
            set candidates $above
            set index [region::lower_bound $abovePositions [expr {$position + 1}]]
            set step 1
        } else {
            set candidates $below
            set index [expr {[region::lower_bound $belowPositions $position] - 1}]
            set step -1
        }
        for {} {$index >= 0 && $index < [llength $candidates]} {incr index $step} {
            lassign [lindex $candidates $index] other otherLow otherHigh
            set distance [expr {abs($other - $position)}]
            if {[llength $best] && $distance >= [lindex $best 0]} break
            set from [expr {max($low, $otherLow)}]
            set to [expr {min($high, $otherHigh)}]
            if {$to - $from > $run} {
                set best [list $distance $position $other $from $to]
                break
            }
        }
    }
    return $best
}
