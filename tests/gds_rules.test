# ------------------------------------------------------------------
# gds_rules.test  GDS reader, LU.b and wide-line space
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here gds_write.tcl]
source [file join $root layout gds.tcl]
source [file join $root layout region.tcl]

# Scratch folder beside the system's temporary files
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] gds_rules.[pid]]
file mkdir $scratch

# Kit layers used below
array set layer {
    Activ       1/0
    pSD        14/0
    NWell      31/0
    Metal1      8/0
    Metal2     10/0
    Metal3     30/0
    TopMetal2 134/0
}

proc layout {name cells} {
    return [gds_write [file join $::scratch $name.gds] $cells]
}

# Exit status and output (stdout and stderr) of a rule script
proc run_rule {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root layout $script] {*}$args 2>@1} \
             output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Status and the values of the named lines
proc rule_lines {script path keys} {
    lassign [run_rule $script $path] status output
    set result [list $status]
    foreach key $keys {
        if {[regexp -line "^$key = (.*)\$" $output -> value]} {
            lappend result $value
        } else {
            lappend result missing
        }
    }
    return $result
}

proc lub {path} {
    return [rule_lines rule_lub.tcl $path {lub_max_um lub_worst_at_um}]
}

proc wide {path keys} {
    return [rule_lines rule_wide_space.tcl $path $keys]
}

# Substrate tie at the origin, 1 um square
set tie [list [list rect $layer(Activ) 0 0 1 1] [list rect $layer(pSD) 0 0 1 1]]

# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

test gds-sref {mirror, then a quarter turn, then the shift} -body {
    set path [layout sref {
        child {{rect 1/0 2 3 4 10}}
        top   {{sref child 5 7 90 1}}
    }]
    set library [gds::load $path]
    gds::flatten $library [gds::top_cell $library] {1/0}
} -result {1/0 {8000 9000 15000 11000}}

test gds-aref {every column and row of an array} -body {
    set path [layout aref {
        child {{rect 1/0 0 0 1 1}}
        top   {{aref child 2 2 10 0 5 0 0 3}}
    }]
    set library [gds::load $path]
    gds::flatten $library top {1/0}
} -result {1/0 {10000 0 11000 1000 15000 0 16000 1000 10000 3000 11000 4000 15000 3000 16000 4000}}

test gds-path {a bent square-ended path fills its corner} -body {
    set path [layout path {top {{path 8/0 0.2 {0 0 3 0 3 4} 0}}}]
    set library [gds::load $path]
    gds::flatten $library top {8/0}
} -result {8/0 {0 -100 3100 100 2900 -100 3100 4000}}

test gds-path-extended {type 2 extends both ends by half the width} -body {
    set path [layout path2 {top {{path 8/0 0.2 {0 0 3 0} 2}}}]
    set library [gds::load $path]
    gds::flatten $library top {8/0}
} -result {8/0 {-100 -100 3100 100}}

test gds-polygon {an L-shaped boundary is cut into rectangles} -body {
    set path [layout polygon {top {{polygon 8/0 {0 0 2 0 2 1 1 1 1 3 0 3}}}}]
    set library [gds::load $path]
    gds::flatten $library top {8/0 1/0}
} -result {8/0 {0 0 1000 3000 1000 0 2000 1000} 1/0 {}}

test gds-top-named {a named top cell is flattened alone} -body {
    set path [layout two_tops {
        first  {{rect 1/0 0 0 1 1}}
        second {{rect 1/0 5 5 6 6}}
    }]
    set library [gds::load $path]
    gds::flatten $library [gds::top_cell $library second] {1/0}
} -result {1/0 {5000 5000 6000 6000}}

test gds-two-tops {two top cells and none named fails} -body {
    set library [gds::load [file join $scratch two_tops.gds]]
    gds::top_cell $library
} -returnCodes error -match glob -result "*2 top cells*"

test gds-unknown-top {an unknown top cell fails} -body {
    set library [gds::load [file join $scratch two_tops.gds]]
    gds::top_cell $library nocell
} -returnCodes error -result "no cell nocell in the GDS"

test gds-missing {a missing file fails} -body {
    gds::load [file join $scratch absent.gds]
} -returnCodes error -match glob -result "no such GDS file*"

test gds-truncated {a GDS cut inside a record fails} -body {
    set channel [open [file join $scratch sref.gds] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-13]
    close $channel
    gds::load $path
} -returnCodes error -match glob -result "truncated GDS: record at byte*"

test gds-no-endlib {a GDS cut after a whole record fails} -body {
    set channel [open [file join $scratch sref.gds] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch no_endlib.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-4]
    close $channel
    gds::load $path
} -returnCodes error -result "truncated GDS: no ENDLIB record"

test gds-garbled-type {an unknown record type fails} -body {
    set channel [open [file join $scratch sref.gds] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string map [list "\x00\x04\x08\x00" "\x00\x04\x7f\x00"] $bytes]
    close $channel
    gds::load $path
} -returnCodes error -match glob -result "garbled GDS: unknown record type 127*"

test gds-garbled-length {an odd record length fails} -body {
    set channel [open [file join $scratch sref.gds] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch odd.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string map [list "\x00\x04\x08\x00" "\x00\x05\x08\x00"] $bytes]
    close $channel
    gds::load $path
} -returnCodes error -match glob -result "garbled GDS: record length 5*"

test gds-non-manhattan {a diagonal polygon edge fails} -body {
    set path [layout diagonal {top {{polygon 8/0 {0 0 2 0 1 1}}}}]
    set library [gds::load $path]
    gds::flatten $library top {8/0}
} -returnCodes error -match glob -result "non-Manhattan polygon on layer 8/0*"

test gds-round-path {a round-ended path fails} -body {
    set path [layout round {top {{path 8/0 0.2 {0 0 3 0} 1}}}]
    set library [gds::load $path]
    gds::flatten $library top {8/0}
} -returnCodes error -match glob -result "path type 1*not supported*"

test gds-magnification {a magnified placement fails} -body {
    set path [layout magnified {
        child {{rect 1/0 0 0 1 1}}
        top   {{sref child 0 0 0 0 2}}
    }]
    gds::load $path
} -returnCodes error -match glob -result "*magnification 2.0 is not supported"

test gds-angle {a placement at 45 degrees fails} -body {
    set path [layout tilted {
        child {{rect 1/0 0 0 1 1}}
        top   {{sref child 0 0 45}}
    }]
    gds::load $path
} -returnCodes error -match glob -result "*rotation by 45.0 degrees is not supported"

test gds-recursive {a cell placing itself fails} -body {
    set path [layout recursive {
        top  {{sref loop 0 0}}
        loop {{sref loop 1 0}}
    }]
    set library [gds::load $path]
    gds::flatten $library top {1/0}
} -returnCodes error -match glob -result "cell loop places itself*"

# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------

# The far corner of each N+ area sits at 3, 4, 5 proportions from the
# tie corner (1, 1), so the distance is Euclidean and not per axis
test lub-inside {19.9 um from the tie passes} -body {
    lub [layout lub_199 [list top [linsert $tie end {rect 1/0 3 3 12.94 16.92}]]]
} -result {0 19.900 {12.940 16.920}}

test lub-outside {20.1 um from the tie fails} -body {
    lub [layout lub_201 [list top [linsert $tie end {rect 1/0 3 3 13.06 17.08}]]]
} -result {1 20.100 {13.060 17.080}}

test lub-worse-first {the farther of two N+ areas, placed first} -body {
    lub [layout lub_first [list top [concat {{rect 1/0 3 3 12.94 16.92}} $tie \
                                          {{rect 1/0 -11.4 -15.2 -2 -2}}]]]
} -result {0 19.900 {12.940 16.920}}

test lub-worse-last {the farther of two N+ areas, placed last} -body {
    lub [layout lub_last [list top [concat {{rect 1/0 -11.4 -15.2 -2 -2}} $tie \
                                         {{rect 1/0 3 3 12.94 16.92}}]]]
} -result {0 19.900 {12.940 16.920}}

test lub-two-ties {the point midway between two ties} -body {
    lindex [lub [layout lub_two_ties {
        top {
            {rect 1/0 -1 0 40.8 1}
            {rect 14/0 -1 0 0 1}
            {rect 14/0 39.8 0 40.8 1}
        }
    }]] 1
} -result 19.900

test lub-classes {Activ in NWell, nSD:block or PWell:block and ties in NWell do not count, Activ under pSD is a tie} -body {
    lub [layout lub_classes [list top [concat $tie {
        {rect 1/0 3 3 12.94 16.92}
        {rect 1/0 14 16 15 17}
        {rect 14/0 14 16 15 17}
        {rect 31/0 13.5 15.5 15.5 17.5}
        {rect 1/0 60 0 61 1}
        {rect 14/0 60 0 61 1}
        {rect 1/0 80 80 81 81}
        {rect 31/0 79 79 82 82}
        {rect 1/0 80 0 81 1}
        {rect 7/21 79 -1 82 2}
        {rect 1/0 0 80 1 81}
        {rect 46/21 -1 79 2 82}
    }]]]
} -result {0 19.900 {12.940 16.920}}

# Mirrored, turned by 90 degrees and shifted to (5, 7), the N+ area of
# the child covers x 8 to 15 and y 9 to 11
test lub-sref {an N+ area inside a mirrored and turned cell} -body {
    lub [layout lub_sref [list \
        nfet {{rect 1/0 2 3 4 10}} \
        top  [linsert $tie end {sref nfet 5 7 90 1}]]]
} -result {0 17.205 {15.000 11.000}}

test lub-aref {the last column of an array is the farthest} -body {
    lub [layout lub_aref [list \
        nfet {{rect 1/0 0 0 1 1}} \
        top  [linsert $tie end {aref nfet 3 1 2 0 6 0 0 2}]]]
} -result {0 14.000 {15.000 0.000}}

test lub-no-tie {N+ Activ without any tie fails} -body {
    lub [layout lub_no_tie {top {{rect 1/0 0 0 1 1}}}]
} -result {1 inf missing}

test lub-no-nplus {a layout without N+ Activ cannot be measured} -body {
    run_rule rule_lub.tcl [layout lub_no_nplus [list top $tie]]
} -match glob -result {2 *no N+ Activ outside NWell*}

test lub-missing {a missing GDS fails} -body {
    run_rule rule_lub.tcl [file join $scratch absent.gds]
} -match glob -result {2 *no such GDS file*}

test lub-truncated {a truncated GDS fails} -body {
    run_rule rule_lub.tcl [file join $scratch truncated.gds]
} -match glob -result {2 *truncated GDS*}

test lub-garbled {a garbled GDS fails} -body {
    run_rule rule_lub.tcl [file join $scratch garbled.gds]
} -match glob -result {2 *garbled GDS*}

test lub-non-manhattan {a diagonal Activ edge fails} -body {
    run_rule rule_lub.tcl [layout lub_diagonal [list top [linsert $tie end \
        {polygon 1/0 {3 3 6 3 4 5}}]]]
} -match glob -result {2 *non-Manhattan polygon on layer 1/0*}

test lub-unknown-top {an unknown top cell fails} -body {
    run_rule rule_lub.tcl [file join $scratch lub_199.gds] nocell
} -match glob -result {2 *no cell nocell*}

# ------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------

# A 0.5 um wide, 5 um long Metal1 line with a 0.16 um neighbour
proc wide_pair {name layer width gap {bottom 0}} {
    set neighbour [expr {$width + $gap}]
    return [layout $name [list top [list \
        [list rect $layer 0 0 $width 5] \
        [list rect $layer $neighbour $bottom [expr {$neighbour + 0.16}] [expr {$bottom + 5}]]]]]
}

set m1 {wide_space_Metal1_um wide_space_Metal1_at_um}
set m2 {wide_space_Metal2_um wide_space_Metal2_at_um}

test wide-m1-inside {Metal1 at 0.21 um beside a 0.5 um line fails} -body {
    wide [wide_pair m1_021 $layer(Metal1) 0.5 0.21] $m1
} -result {1 {0.210 rule 0.22} {0.605 2.500}}

test wide-m1-outside {Metal1 at 0.23 um beside a 0.5 um line passes} -body {
    wide [wide_pair m1_023 $layer(Metal1) 0.5 0.23] $m1
} -result {0 {0.230 rule 0.22} {0.615 2.500}}

test wide-m1-narrow {a 0.2 um line is not wide} -body {
    wide [wide_pair m1_narrow $layer(Metal1) 0.2 0.21] $m1
} -result {0 {none rule 0.22 (no line wider than 0.3 um)} missing}

test wide-m1-exact {a line of exactly 0.3 um is not wide} -body {
    wide [wide_pair m1_exact $layer(Metal1) 0.3 0.21] $m1
} -result {0 {none rule 0.22 (no line wider than 0.3 um)} missing}

test wide-m1-merged {two abutting 0.25 um rectangles make one wide line} -body {
    wide [layout m1_merged {
        top {
            {rect 8/0 0 0 0.25 5}
            {rect 8/0 0.25 0 0.5 5}
            {rect 8/0 0.71 0 0.87 5}
        }
    }] $m1
} -result {1 {0.210 rule 0.22} {0.605 2.500}}

test wide-both-wide {two wide Metal1 lines at 0.21 um fail} -body {
    wide [layout m1_both {top {{rect 8/0 0 0 0.5 5} {rect 8/0 0.71 0 1.21 5}}}] $m1
} -result {1 {0.210 rule 0.22} {0.605 2.500}}

test wide-m2-inside {Metal2 at 0.23 um fails the 0.24 um rule} -body {
    wide [wide_pair m2_023 $layer(Metal2) 0.5 0.23] $m2
} -result {1 {0.230 rule 0.24} {0.615 2.500}}

test wide-m2-outside {Metal2 at 0.25 um passes} -body {
    wide [wide_pair m2_025 $layer(Metal2) 0.5 0.25] $m2
} -result {0 {0.250 rule 0.24} {0.625 2.500}}

test wide-m2-threshold {a Metal2 line of exactly 0.39 um is not wide} -body {
    wide [wide_pair m2_039 $layer(Metal2) 0.39 0.23] $m2
} -result {0 {none rule 0.24 (no line wider than 0.39 um)} missing}

test wide-run-short {a parallel run of 0.9 um does not count} -body {
    wide [wide_pair m1_run09 $layer(Metal1) 0.5 0.21 4.1] $m1
} -result {0 {none rule 0.22 (no neighbour over a run above 1 um)} missing}

test wide-run-long {a parallel run of 1.1 um counts} -body {
    wide [wide_pair m1_run11 $layer(Metal1) 0.5 0.21 3.9] $m1
} -result {1 {0.210 rule 0.22} {0.605 4.450}}

test wide-worse-first {the smaller of two gaps, on the right, drawn first} -body {
    wide [layout m1_first {
        top {
            {rect 8/0 0.71 0 0.87 5}
            {rect 8/0 0 0 0.5 5}
            {rect 8/0 -0.41 0 -0.25 5}
        }
    }] $m1
} -result {1 {0.210 rule 0.22} {0.605 2.500}}

test wide-worse-last {the smaller of two gaps, on the left, drawn last} -body {
    wide [layout m1_last {
        top {
            {rect 8/0 0.75 0 0.91 5}
            {rect 8/0 0 0 0.5 5}
            {rect 8/0 -0.37 0 -0.21 5}
        }
    }] $m1
} -result {1 {0.210 rule 0.22} {-0.105 2.500}}

set m3 {wide_space_Metal3_um wide10_space_Metal3_um wide10_space_Metal3_at_um}

test wide10-inside {0.55 um beside a 12 um Metal3 line fails the 0.6 um rule} -body {
    wide [layout m3_055 {top {{rect 30/0 0 0 12 20} {rect 30/0 12.55 0 13.55 20}}}] $m3
} -result {1 {0.550 rule 0.24} {0.550 rule 0.6} {12.275 10.000}}

test wide10-outside {0.65 um beside a 12 um Metal3 line passes} -body {
    wide [layout m3_065 {top {{rect 30/0 0 0 12 20} {rect 30/0 12.65 0 13.65 20}}}] $m3
} -result {0 {0.650 rule 0.24} {0.650 rule 0.6} {12.325 10.000}}

test wide10-run {a run of 9.5 um beside a 12 um line does not count for 0.6 um} -body {
    wide [layout m3_run {top {{rect 30/0 0 0 12 20} {rect 30/0 12.55 10.5 13.55 30.5}}}] $m3
} -result {0 {0.550 rule 0.24} {none rule 0.6 (no neighbour over a run above 10 um)} missing}

set tm2 {wide_space_TopMetal2_um wide_space_TopMetal2_at_um}

test wide-tm2-inside {TopMetal2 at 4.9 um beside a 6 um line fails} -body {
    wide [layout tm2_49 {top {{rect 134/0 0 0 6 60} {rect 134/0 10.9 0 12.9 60}}}] $tm2
} -result {1 {4.900 rule 5} {8.450 30.000}}

test wide-tm2-outside {TopMetal2 at 5.1 um beside a 6 um line passes} -body {
    wide [layout tm2_51 {top {{rect 134/0 0 0 6 60} {rect 134/0 11.1 0 13.1 60}}}] $tm2
} -result {0 {5.100 rule 5} {8.550 30.000}}

# The 5 um rule holds over a run above 50 um only: a neighbour at 4.9 um
# beside 49 um of the line passes, and beside 51 um fails
test wide-tm2-run-49 {a 49 um run beside a wide TopMetal2 line does not count} -body {
    wide [layout tm2_run49 {top {{rect 134/0 0 0 6 60} {rect 134/0 10.9 0 12.9 49}}}] $tm2
} -result {0 {none rule 5 (no neighbour over a run above 50 um)} missing}

test wide-tm2-run-51 {a 51 um run beside a wide TopMetal2 line counts} -body {
    wide [layout tm2_run51 {top {{rect 134/0 0 0 6 60} {rect 134/0 10.9 0 12.9 51}}}] $tm2
} -result {1 {4.900 rule 5} {8.450 25.500}}

test wide-tm2-inductor {TopMetal2 inside an inductor is not a wide line} -body {
    wide [layout tm2_ind {top {{rect 134/0 0 0 6 60} {rect 134/0 10.9 0 12.9 60} {rect 27/0 -1 -1 7 61}}}] $tm2
} -result {0 {none rule 5 (no line wider than 5 um)} missing}

# Mirrored, turned and shifted to (10, 20), the child line covers x 10
# to 15 and y 20 to 20.5, so only the right transform faces the neighbour
test wide-sref {a wide line inside a mirrored and turned cell} -body {
    wide [layout m1_sref {
        line {{rect 8/0 0 0 0.5 5}}
        top  {{sref line 10 20 90 1} {rect 8/0 10 20.71 15 20.87}}
    }] $m1
} -result {1 {0.210 rule 0.22} {12.500 20.605}}

test wide-layers {each layer keeps its own rule} -body {
    lassign [run_rule rule_wide_space.tcl [file join $scratch m1_021.gds]] status output
    regexp -all -inline -line {^\S+_um = \S+ rule \S+} $output
} -result {{wide_space_Metal1_um = 0.210 rule 0.22} {wide10_space_Metal1_um = none rule 0.6} {wide_space_Metal2_um = none rule 0.24} {wide10_space_Metal2_um = none rule 0.6} {wide_space_Metal3_um = none rule 0.24} {wide10_space_Metal3_um = none rule 0.6} {wide_space_Metal4_um = none rule 0.24} {wide10_space_Metal4_um = none rule 0.6} {wide_space_Metal5_um = none rule 0.24} {wide10_space_Metal5_um = none rule 0.6} {wide_space_TopMetal2_um = none rule 5}}

test wide-no-metal {a layout without metal cannot be measured} -body {
    run_rule rule_wide_space.tcl [layout no_metal [list top $tie]]
} -match glob -result {2 *no shape on Metal1*}

test wide-missing {a missing GDS fails} -body {
    run_rule rule_wide_space.tcl [file join $scratch absent.gds]
} -match glob -result {2 *no such GDS file*}

test wide-truncated {a truncated GDS fails} -body {
    run_rule rule_wide_space.tcl [file join $scratch truncated.gds]
} -match glob -result {2 *truncated GDS*}

test wide-garbled {a garbled GDS fails} -body {
    run_rule rule_wide_space.tcl [file join $scratch odd.gds]
} -match glob -result {2 *garbled GDS*}

test wide-non-manhattan {a diagonal Metal2 edge fails} -body {
    run_rule rule_wide_space.tcl [layout m2_diagonal {top {{polygon 10/0 {0 0 2 0 2 2 1 3 0 2}}}}]
} -match glob -result {2 *non-Manhattan polygon on layer 10/0*}

file delete -force $scratch
cleanupTests
