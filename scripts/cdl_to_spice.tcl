# ------------------------------------------------------------------
# cdl_to_spice.tcl  kit-cell CDL netlist to an ngspice subcircuit
# ------------------------------------------------------------------

# Procedures only; scripts/ctrl_netlist.tcl sources this file after
# OpenROAD has written the CDL, and tests/cdl_to_spice.test runs it in
# tclsh on small netlists with known answers.

# Cards of a SPICE or CDL file as word lists, continuations joined
proc read_cards {path} {
    set channel [open $path r]
    set cards {}
    foreach line [split [read $channel] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match "+*" $line]} {
            if {![llength $cards]} {
                error "$path: a continuation line opens the file"
            }
            lset cards end [concat [lindex $cards end] [lrange $words 1 end]]
        } else {
            lappend cards $words
        }
    }
    close $channel
    return $cards
}

# Subcircuit name -> port list
proc subcircuit_ports {path} {
    set result [dict create]
    foreach card [read_cards $path] {
        if {[string equal -nocase [lindex $card 0] .subckt]} {
            dict set result [lindex $card 1] [lrange $card 2 end]
        }
    }
    return $result
}

# Bus bits lose their brackets and escapes (A[3] -> A3) for ngspice
proc node_name {name} {
    set name [string map {\\ {}} $name]
    regsub -all {\[([0-9]+)\]} $name {\1} name
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "net name $name is not a plain node name"
    }
    return $name
}

# Long cards broken at 78 characters with + continuations
proc card_lines {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        set line [expr {$line eq "" ? $word : "$line $word"}]
    }
    lappend lines $line
    return [join $lines "\n"]
}

# The SPICE text of subcircuit $top from the CDL netlist $cdl. Each
# instance's nets are put in the pin order of the cell's SPICE view
# ($spice_lib), read against its CDL view ($cdl_lib). The subcircuit's
# ports must be $ports, in that order in the output, supplies aside.
# Returns {text cells instance_count}.
proc cdl_to_spice {cdl cdl_lib spice_lib top ports} {
    set cdl_ports   [subcircuit_ports $cdl_lib]
    set spice_ports [subcircuit_ports $spice_lib]

    set instances {}
    set cells     {}
    set nodes     [dict create]
    set top_ports {}
    set found     0

    foreach card [read_cards $cdl] {
        set word [lindex $card 0]
        if {[string equal -nocase $word .subckt]} {
            if {[lindex $card 1] ne $top} {
                error "$cdl: subcircuit [lindex $card 1], not $top"
            }
            set found 1
            foreach port [lrange $card 2 end] {
                lappend top_ports [node_name $port]
            }
            continue
        }
        if {![string match {[Xx]*} $word]} continue

        set master [lindex $card end]
        set nets   [lrange $card 1 end-1]
        if {![dict exists $spice_ports $master]} {
            error "$word: $master is not a kit cell with a SPICE view"
        }
        if {![dict exists $cdl_ports $master]} {
            error "$word: $master is not a kit cell with a CDL view"
        }
        set pins [dict get $cdl_ports $master]
        if {[llength $pins] != [llength $nets]} {
            error "$word: $master has [llength $pins] pins, [llength $nets] nets given"
        }
        if {[lsort [dict get $spice_ports $master]] ne [lsort $pins]} {
            error "$word: the CDL and SPICE views of $master name different pins"
        }

        # Put the nets in the SPICE view's pin order
        set by_pin [dict create]
        foreach pin $pins net $nets {
            set node [node_name $net]
            if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
                error "nets $net and [dict get $nodes $node] both become $node"
            }
            dict set nodes $node $net
            dict set by_pin $pin $node
        }
        set ordered {}
        foreach pin [dict get $spice_ports $master] {
            lappend ordered [dict get $by_pin $pin]
        }

        # Generate-block names (Xdrivers[0].ra_driver) become Xdrivers0_ra_driver
        set name [node_name [string map {. _} $word]]
        lappend instances [list $name $ordered $master]
        if {$master ni $cells} {
            lappend cells $master
        }
    }
    if {!$found} {
        error "$cdl: no subcircuit line"
    }
    if {![llength $instances]} {
        error "$cdl: no instance"
    }

    set missing {}
    foreach port $ports {
        if {$port ni $top_ports && $port ni {VDD VSS}} {
            lappend missing $port
        }
    }
    foreach port $top_ports {
        if {$port ni $ports} {
            lappend missing $port
        }
    }
    if {[llength $missing]} {
        error "ports differ from the fixed interface: $missing"
    }

    set lines {}
    lappend lines [card_lines [concat .subckt $top $ports]]
    foreach instance [lsort -dictionary -index 0 $instances] {
        lassign $instance name ordered master
        lappend lines [card_lines [concat $name $ordered $master]]
    }
    lappend lines ".ends $top"
    return [list [join $lines "\n"] [lsort $cells] [llength $instances]]
}
