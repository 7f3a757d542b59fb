# ------------------------------------------------------------------
# keep.tcl  protect the hand-placed kit cells
# ------------------------------------------------------------------

# The flow removes buffers and resizes gates. The clock gate and the
# drivers that ctrl.sv places by hand are sized for the transistor benches,
# so they are marked dont-touch here.
source [file join [file dirname [info script]] kept.tcl]

set block [ord::get_db_block]

set channel [open $::env(CTRL_RTL)]
set kept [kept_cells [read $channel]]
close $channel

set instances {}
foreach inst [$block getInsts] {
    lappend instances [list [$inst getName] [[$inst getMaster] getName]]
}
set missing [kept_missing $kept $instances]
if {[llength $missing] > 0} {
    error "kept cells missing after synthesis: $missing"
}

# The loads of a net with more than the Liberty fanout limit of 8 stay
# free (WRITE has 11), since the resizer stops with an error when it
# cannot move a dont-touch load behind a new buffer.
set loads {}
foreach net [$block getNets] {
    set inputs {}
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            lappend inputs [[$iterm getInst] getName]
        }
    }
    if {[llength $inputs] > 8} {
        lappend loads {*}$inputs
    }
}

# The clock gate stays free as well, since the tree builder connects it.
# The kit has it in one size only.
set names [lmap pair $kept {lindex $pair 0}]
set count 0
foreach inst [$block getInsts] {
    if {[string map {\\ ""} [$inst getName]] ni $names || [$inst getName] in $loads} {
        continue
    }
    if {[[$inst getMaster] findMTerm CLK] eq "NULL"} {
        $inst setDoNotTouch 1
        incr count
    }
}
puts "keep.tcl: $count of [llength $kept] kept cells set dont-touch"
