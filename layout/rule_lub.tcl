#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rule_lub.tcl  LU.b, N+ Activ to substrate tie distance
# ------------------------------------------------------------------

set layoutDir [file dirname [file normalize [info script]]]
source [file join $layoutDir gds.tcl]
source [file join $layoutDir region.tcl]

namespace eval lub {
    # GDS layer/datatype from the kit's KLayout deck
    # (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
    variable layers {
        Activ        1/0
        nSD_block    7/21
        pSD         14/0
        NWell       31/0
        PWell_block 46/21
    }
    variable limitUm      20
    variable toleranceUm  0.005
}

# ------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------

# N+ Activ and substrate ties as the kit derives them: n-Activ is Activ
# outside pSD and nSD:block, a tie is Activ under pSD, and both count
# only in the substrate, outside NWell and PWell:block
proc lub::classes {shapes} {
    variable layers
    foreach {name layer} $layers {
        set rects($name) [dict get $shapes $layer]
    }
    set wells [concat $rects(NWell) $rects(PWell_block)]
    set nplus [region::not $rects(Activ) \
                   [concat $rects(pSD) $rects(nSD_block) $wells]]
    set ties [region::not [region::and $rects(Activ) $rects(pSD)] $wells]
    return [list $nplus $ties]
}

# ------------------------------------------------------------------
# Largest distance
# ------------------------------------------------------------------

proc lub::point_distance {x y ties} {
    set best Inf
    foreach {x0 y0 x1 y1} $ties {
        set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0)}]
        set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0)}]
        set squared [expr {double($dx) * $dx + double($dy) * $dy}]
        if {$squared < $best} {
            set best $squared
        }
    }
    return [expr {sqrt($best)}]
}

# Upper bound of the distance over a cell, and the ties that can be the
# nearest anywhere in it. The distance to one rectangle is convex, so
# over the cell it peaks at a corner.
proc lub::cell_bound {x0 y0 x1 y1 ties} {
    set bound Inf
    set nearest {}
    foreach {tx0 ty0 tx1 ty1} $ties {
        set far [expr {max($tx0 - $x0, $x1 - $tx1, 0)}]
        set high [expr {max($ty0 - $y0, $y1 - $ty1, 0)}]
        set squared [expr {double($far) * $far + double($high) * $high}]
        if {$squared < $bound} {
            set bound $squared
        }
        set near [expr {max($tx0 - $x1, $x0 - $tx1, 0)}]
        set low [expr {max($ty0 - $y1, $y0 - $ty1, 0)}]
        lappend nearest [expr {double($near) * $near + double($low) * $low}] $tx0 $ty0 $tx1 $ty1
    }
    set kept {}
    foreach {squared tx0 ty0 tx1 ty1} $nearest {
        if {$squared <= $bound} {
            lappend kept $tx0 $ty0 $tx1 $ty1
        }
    }
    return [list [expr {sqrt($bound)}] $kept]
}

# {distance x y} of the N+ point farthest from every tie, found by
# splitting cells until no cell can beat it by more than tolerance
# (database units). The answer is low by at most tolerance. The kit's
# deck flags only N+ shapes that reach no tie's 20 um halo at all, which
# passes a long N+ area with a tie at one end.
proc lub::farthest {nplus ties tolerance} {
    set best -1.0
    set bestX 0
    set bestY 0
    set stack {}
    foreach {x0 y0 x1 y1} $nplus {
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set distance [lub::point_distance $x $y $ties]
            if {$distance > $best} {
                lassign [list $distance $x $y] best bestX bestY
            }
        }
        lappend stack [list $x0 $y0 $x1 $y1 $ties]
    }

    while {[llength $stack]} {
        lassign [lindex $stack end] x0 y0 x1 y1 candidates
        set stack [lreplace $stack[set stack {}] end end]
        lassign [lub::cell_bound $x0 $y0 $x1 $y1 $candidates] bound kept
        if {$bound <= $best + $tolerance} continue

        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set distance [lub::point_distance $x $y $kept]
        if {$distance > $best} {
            lassign [list $distance $x $y] best bestX bestY
        }
        if {$bound <= $best + $tolerance} continue

        if {$x1 - $x0 >= $y1 - $y0} {
            lappend stack [list $x0 $y0 $x $y1 $kept] [list $x $y0 $x1 $y1 $kept]
        } else {
            lappend stack [list $x0 $y0 $x1 $y $kept] [list $x0 $y $x1 $y1 $kept]
        }
    }
    return [list $best $bestX $bestY]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Prints the result and returns 0 for a pass and 1 for a violation
proc lub::main {arguments} {
    variable layers
    variable limitUm
    variable toleranceUm
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: rule_lub.tcl GDS ?TOP?"
    }
    lassign $arguments path top
    set library [gds::load $path]
    set top [gds::top_cell $library $top]
    set dbu [dict get $library dbu_um]
    set shapes [gds::flatten $library $top [dict values $layers]]
    lassign [lub::classes $shapes] nplus ties
    if {[llength $nplus] == 0} {
        error "no N+ Activ outside NWell in cell $top"
    }
    if {[llength $ties] == 0} {
        puts "lub_max_um = inf"
        puts "lub_limit_um = $limitUm"
        puts stderr "LU.b: cell $top has N+ Activ but no substrate tie"
        return 1
    }

    lassign [lub::farthest $nplus $ties [expr {$toleranceUm / $dbu}]] distance x y
    set distanceUm [expr {$distance * $dbu}]
    puts [format "lub_max_um = %.3f" $distanceUm]
    puts "lub_limit_um = $limitUm"
    puts [format "lub_worst_at_um = %.3f %.3f" [expr {$x * $dbu}] [expr {$y * $dbu}]]
    if {$distanceUm > $limitUm} {
        puts stderr [format "LU.b: N+ Activ at (%.3f, %.3f) lies %.3f um from the nearest substrate tie, above %s um" \
                         [expr {$x * $dbu}] [expr {$y * $dbu}] $distanceUm $limitUm]
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lub::main $::argv} status]} {
        puts stderr "rule_lub: $status"
        exit 2
    }
    exit $status
}
