# ------------------------------------------------------------------
# ctrl_netlist.tcl  transistor netlist of ctrl for ngspice
# ------------------------------------------------------------------

# Run from the project root after synth_ctrl.tcl:
#   openroad -exit -no_init scripts/ctrl_netlist.tcl

set kit    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set output build/ctrl

set ports {
    CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SAE WDONE RWL
    RA0 RA1 RA2 RA3 WLEN RWLEN PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
    WSEL0 WSEL1 WSEL2 WSEL3 WDATA0 WDATA1 WDATA2 WDATA3 SAE_RD VDD VSS
}

# ------------------------------------------------------------------
# CDL from OpenROAD
# ------------------------------------------------------------------

read_lef     $kit/lef/sg13g2_tech.lef
read_lef     $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $output/ctrl.v
link_design  ctrl

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $output/ctrl.cdl

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Cards of a SPICE or CDL file as word lists, continuations joined
proc read_cards {path} {
    set channel [open $path r]
    set cards {}
    foreach line [split [read $channel] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match "+*" $line]} {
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

# ------------------------------------------------------------------
# Convert
# ------------------------------------------------------------------

set cdl_ports   [subcircuit_ports $kit/cdl/sg13g2_stdcell.cdl]
set spice_ports [subcircuit_ports $kit/spice/sg13g2_stdcell.spice]

set instances {}
set cells     {}
set nodes     [dict create]
set top_ports {}

foreach card [read_cards $output/ctrl.cdl] {
    set word [lindex $card 0]
    if {[string equal -nocase $word .subckt]} {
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
    set pins [dict get $cdl_ports $master]
    if {[llength $pins] != [llength $nets]} {
        error "$word: $master has [llength $pins] pins, [llength $nets] nets given"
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

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------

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

set channel [open $output/ctrl.spice w]
puts $channel "* ------------------------------------------------------------------"
puts $channel "* ctrl.spice  control logic as kit standard cells"
puts $channel "* ------------------------------------------------------------------"
puts $channel ""
puts $channel "* Generated by scripts/ctrl_netlist.tcl from rtl/ctrl.sv. Kit cells used:"
foreach cell [lsort $cells] {
    puts $channel "*   $cell"
}
puts $channel ""
puts $channel [card_lines [concat .subckt ctrl $ports]]
foreach instance [lsort -dictionary -index 0 $instances] {
    lassign $instance name ordered master
    puts $channel [card_lines [concat $name $ordered $master]]
}
puts $channel ".ends ctrl"
close $channel

set channel [open $output/ctrl.cells w]
puts $channel [join [lsort $cells] "\n"]
close $channel

puts "ctrl.spice: [llength $instances] instances of [llength $cells] kit cells"
