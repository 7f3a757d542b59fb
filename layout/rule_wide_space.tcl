#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# rule_wide_space.tcl  metal space beside wide lines
# ------------------------------------------------------------------

set layoutDir [file dirname [file normalize [info script]]]
source [file join $layoutDir gds.tcl]
source [file join $layoutDir region.tcl]

namespace eval wide {
    # GDS layer/datatype from the kit's KLayout deck
    # (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
    variable layers {
        Metal1       8/0
        Metal2      10/0
        Metal3      30/0
        Metal4      50/0
        Metal5      67/0
        TopMetal2  134/0
        IND         27/0
    }

    # Name, layer, width above which a line is wide, parallel run above
    # which the rule applies and the space (um), after the kit's M1.e,
    # M1.f, Mn.e, Mn.f and TM2.bR
    variable checks {
        wide_space     Metal1      0.3     1    0.22
        wide10_space   Metal1     10      10    0.6
        wide_space     Metal2      0.39    1    0.24
        wide10_space   Metal2     10      10    0.6
        wide_space     Metal3      0.39    1    0.24
        wide10_space   Metal3     10      10    0.6
        wide_space     Metal4      0.39    1    0.24
        wide10_space   Metal4     10      10    0.6
        wide_space     Metal5      0.39    1    0.24
        wide10_space   Metal5     10      10    0.6
        wide_space     TopMetal2   5      50    5
    }
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

proc wide::units {valueUm dbu what} {
    set value [expr {$valueUm / $dbu}]
    if {abs($value - round($value)) > 1e-6} {
        error "$what $valueUm um is not on the database grid of $dbu um"
    }
    return [expr {round($value)}]
}

# {distance from to low high vertical} of the smallest space from a part
# of metal wider than width to facing metal over a run above run, all in
# database units; "none" when no part is that wide and "alone" when no
# facing pair runs that far. Wide parts come from wideMetal, which is
# metal less any area that the rule leaves out. The kit's deck checks
# metal against its own wide part with shielding, which hides the gap
# between two lines that are both wide, so every facing pair is taken.
proc wide::smallest {metalEdges wideMetal width run} {
    set wideParts [region::open $wideMetal [expr {$width / 2}]]
    if {[llength $wideParts] == 0} {
        return none
    }
    lassign $metalEdges metalVertical metalHorizontal
    lassign [region::edges $wideParts] wideVertical wideHorizontal
    set vertical [region::facing $wideVertical $metalVertical $run]
    set horizontal [region::facing $wideHorizontal $metalHorizontal $run]
    if {[llength $vertical] == 0 && [llength $horizontal] == 0} {
        return alone
    }
    if {[llength $horizontal] == 0
            || ([llength $vertical] && [lindex $vertical 0] <= [lindex $horizontal 0])} {
        return [linsert $vertical end 1]
    }
    return [linsert $horizontal end 0]
}

# Middle of the gap, in database units
proc wide::gap_centre {pair} {
    lassign $pair distance from to low high vertical
    set across [expr {($from + $to) / 2.0}]
    set along [expr {($low + $high) / 2.0}]
    if {$vertical} {
        return [list $across $along]
    }
    return [list $along $across]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Prints one line per check and returns 0 for a pass and 1 for a violation
proc wide::main {arguments} {
    variable layers
    variable checks
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: rule_wide_space.tcl GDS ?TOP?"
    }
    lassign $arguments path top
    set library [gds::load $path]
    set top [gds::top_cell $library $top]
    set dbu [dict get $library dbu_um]
    set shapes [gds::flatten $library $top [dict values $layers]]

    set any 0
    foreach {name layer} $layers {
        set metal($name) [region::merge [dict get $shapes $layer]]
        if {$name ne "IND" && [llength $metal($name)]} {
            set any 1
        }
    }
    if {!$any} {
        error "cell $top has no shape on Metal1 to Metal5 or TopMetal2"
    }

    # The kit leaves inductors out of the wide TopMetal2 lines
    set wideMetal(TopMetal2) [region::not $metal(TopMetal2) $metal(IND)]

    set status 0
    foreach {check name widthUm runUm spaceUm} $checks {
        set key ${check}_${name}_um
        if {![info exists edges($name)]} {
            set edges($name) [region::edges $metal($name)]
        }
        if {![info exists wideMetal($name)]} {
            set wideMetal($name) $metal($name)
        }
        set width [wide::units $widthUm $dbu "width"]
        if {$width % 2} {
            error "half of the width $widthUm um is not on the database grid"
        }
        set run [wide::units $runUm $dbu "parallel run"]
        set space [wide::units $spaceUm $dbu "space"]
        set pair [wide::smallest $edges($name) $wideMetal($name) $width $run]
        if {$pair eq "none"} {
            puts "$key = none rule $spaceUm (no line wider than $widthUm um)"
            continue
        }
        if {$pair eq "alone"} {
            puts "$key = none rule $spaceUm (no neighbour over a run above $runUm um)"
            continue
        }
        set distance [lindex $pair 0]
        lassign [wide::gap_centre $pair] x y
        puts [format "%s = %.3f rule %s" $key [expr {$distance * $dbu}] $spaceUm]
        puts [format "%s_at_um = %.3f %.3f" [string range $key 0 end-3] [expr {$x * $dbu}] [expr {$y * $dbu}]]
        if {$distance < $space} {
            puts stderr [format "%s: space %.3f um at (%.3f, %.3f) is below %s um" \
                             $name [expr {$distance * $dbu}] [expr {$x * $dbu}] [expr {$y * $dbu}] $spaceUm]
            set status 1
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wide::main $::argv} status]} {
        puts stderr "rule_wide_space: $status"
        exit 2
    }
    exit $status
}
