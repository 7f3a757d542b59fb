# ------------------------------------------------------------------
# kept.tcl  kit cells that ctrl.sv places by hand
# ------------------------------------------------------------------

# Instances marked (* keep *) in the RTL, as {name cell} pairs. Instances
# inside a generate loop are named label[index].name, as the flow names
# them once the escapes are removed.
proc kept_cells {text} {
    set kept {}
    set label ""
    set count 0
    foreach line [split $text "\n"] {
        if {[regexp {for\s*\(\s*genvar\s+\w+\s*=\s*0\s*;\s*\w+\s*<\s*(\d+)\s*;[^)]*\)\s*begin\s*:\s*(\w+)} \
                 $line -> count label]} {
            continue
        }
        if {$label ne "" && [regexp {^\s*end\M} $line]} {
            set label ""
            continue
        }
        if {![regexp {\(\*\s*keep\s*\*\)\s*(sg13g2_\w+)\s+(\w+)\s*\(} $line -> cell name]} {
            continue
        }
        if {$label eq ""} {
            lappend kept [list $name $cell]
        } else {
            for {set index 0} {$index < $count} {incr index} {
                lappend kept [list "$label\[$index\].$name" $cell]
            }
        }
    }
    if {[llength $kept] == 0} {
        error "no kept kit cell in the RTL"
    }
    return $kept
}

# Kept cells missing from a list of {name cell} instances, or placed there
# with another cell
proc kept_missing {kept instances} {
    set found [dict create]
    foreach instance $instances {
        lassign $instance name cell
        dict set found [string map {\\ ""} $name] $cell
    }
    set missing {}
    foreach pair $kept {
        lassign $pair name cell
        if {![dict exists $found $name] || [dict get $found $name] ne $cell} {
            lappend missing $name
        }
    }
    return $missing
}
