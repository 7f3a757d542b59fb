# ------------------------------------------------------------------
# energy.tcl  read energy split by block and driver
# ------------------------------------------------------------------

source [file join [file dirname [info script]] spice_run.tcl]
source [file join [file dirname [info script]] cpu_seconds.tcl]

namespace eval energy {
    # Cells whose insides are not split: kit cells are one driver each,
    # and a column of bitcells is one block of the array. Leaf cells of
    # kit devices alone are one driver each too, except the amplifier,
    # whose output precharge is worth seeing on its own.
    variable whole {^(sg13g2_\w+|bitcell|column)$}
    variable split_leaves {sense_amp}
    variable device_cells {^(sg13_\w+|cparasitic|rppd|rsil|rhigh)$}
}

# ------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------

# SPICE lines with their continuations joined
proc energy::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every instance of a split subcircuit that names VDD gets a node of its
# own, fed from VDD through a 0 V source, so that its supply current is a
# branch current. Returns {text sources}, where sources lists the
# {subcircuit source instance} of each source made.
proc energy::sense_supplies {text supply} {
    variable whole
    variable split_leaves
    set leaves [leaf_cells $text]
    set out {}
    set sources {}
    set inside ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            if {[regexp $whole $inside] || ([lsearch -exact $leaves $inside] >= 0
                                            && [lsearch -exact $split_leaves $inside] < 0)} {
                set inside ""
            }
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            lappend out $line
            continue
        }
        if {$inside eq "" || ![string match x* $first]} {
            lappend out $line
            continue
        }
        set instance [lindex $words 0]
        set node "${supply}_s_$instance"
        set changed 0
        set rewritten [list $instance]
        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $supply]} {
                lappend rewritten $node
                set changed 1
            } else {
                lappend rewritten $word
            }
        }
        if {!$changed} {
            lappend out $line
            continue
        }
        set source "v_s_$instance"
        lappend out "$source $supply $node 0" [join $rewritten " "]
        lappend sources [list $inside $source $instance]
    }
    return [list [join $out "\n"] $sources]
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# The cell of an instance line: its last word that is not a parameter
proc energy::instance_cell {words} {
    set cell ""
    foreach word [lrange $words 1 end] {
        if {![string match *=* $word]} {
            set cell $word
        }
    }
    return $cell
}

# Subcircuits whose instances are kit devices alone
proc energy::leaf_cells {text} {
    variable device_cells
    set leaves {}
    set inside ""
    set leaf 1
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set leaf 1
        } elseif {$first eq ".ends"} {
            if {$inside ne "" && $leaf} {
                lappend leaves $inside
            }
            set inside ""
        } elseif {$inside ne "" && [string match x* $first]} {
            if {![regexp -nocase $device_cells [instance_cell $words]]} {
                set leaf 0
            }
        }
    }
    return $leaves
}

# Cell of each instance line, for the walk through the hierarchy
proc energy::instance_cells {text} {
    set cells [dict create]
    set inside ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string match x* $first]} {
            dict set cells $inside [string tolower [lindex $words 0]] \
                [string tolower [instance_cell $words]]
        }
    }
    return $cells
}

# Every sensed source below the instance top of cell top_cell
proc energy::sensed_tree {sources cells top_instance top_cell} {
    # A subcircuit defined twice keeps its first definition, as in
    # ngspice, so its sources are taken once
    set by_cell [dict create]
    set seen [dict create]
    foreach entry $sources {
        lassign $entry cell source instance
        set key [string tolower "$cell $instance"]
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        dict lappend by_cell [string tolower $cell] [list $source [string tolower $instance]]
    }
    set found {}
    energy::descend $by_cell $cells [string tolower $top_cell] $top_instance found
    return $found
}

proc energy::descend {by_cell cells cell path foundName} {
    upvar 1 $foundName found
    if {![dict exists $by_cell $cell]} {
        return
    }
    foreach entry [dict get $by_cell $cell] {
        lassign $entry source instance
        lappend found [list "$path.$instance" "v.$path.$source"]
        if {[dict exists $cells $cell $instance]} {
            energy::descend $by_cell $cells [dict get $cells $cell $instance] \
                "$path.$instance" found
        }
    }
}

# Saves and integrals of every sensed source over the window from..to
# of the deck's control section, and the supply's own charge
proc energy::probe_lines {tree} {
    set saves {}
    set measures {}
    set index 0
    foreach entry $tree {
        lassign $entry path vector
        lappend saves "save i($vector)"
        lappend measures "let q_$index = -99" \
            "meas tran q_$index integ i($vector) from=\$&from to=\$&to" \
            "let missing = missing + (q_$index eq -99)" \
            "echo \"supply $path = \$&q_$index\""
        incr index
    }
    lappend measures "if missing gt 0" \
        "  echo \"error: \$&missing supply integrals failed\"" "  quit 1" "end" \
        "echo \"supply_charge_c = \$&supply_charge\"" \
        "echo \"vdd_v = \$&vdd_level\""
    return [list $saves $measures]
}

# The walk deck's circuit and stimulus with its netlists rewritten, run
# to the end of the costliest read's cycle, and a control section of its
# own that integrates every sensed source over that cycle. The cycle's
# place comes from the walk's vector files, and nothing after it is run.
proc energy::deck {template header netlist folder root} {
    set all_sources {}
    set all_text ""
    set lines {}
    foreach line [split $template "\n"] {
        if {$line eq ".control"} {
            break
        }
        if {[regexp {^\.include \$ROOT/(\S+\.spice)$} $line -> relative]} {
            set text [read_text [file join $root $relative]]
            lassign [sense_supplies $text VDD] text sources
            write_text [file join $folder [file tail $relative]] $text
            append all_text $text "\n"
            lappend all_sources {*}$sources
            lappend lines ".include [file tail $relative]"
        } elseif {[regexp {^\.options } $line]} {
            # KLU took ten times as long with the sensing sources in
            # (8 ns of walk at typ: 21.8 s without it, over 200 s with it)
            lappend lines [regsub { klu\M} $line ""]
        } elseif {[regexp {^\.tran (\S+) \S+ (.*)$} $line -> step rest]} {
            lassign [read_window $root] from to
            lappend lines [format ".tran %s %.4gn %s" $step [expr {($to + 0.1e-9) * 1e9}] $rest]
        } elseif {$line ne ".end"} {
            lappend lines $line
        }
    }
    if {![llength [lsearch -all -regexp $lines {^\.tran }]]} {
        error "the walk deck has no .tran line"
    }
    lassign [sense_supplies [read_text $netlist] VDD] text sources
    write_text [file join $folder cells_sensed.spice] $text
    append all_text $text "\n"
    lappend all_sources {*}$sources
    set lines [linsert $lines 1 ".include $header" ".include cells_sensed.spice"]

    set top [top_instance $template]
    set tree [sensed_tree $all_sources [instance_cells $all_text] {*}$top]
    if {[llength $tree] == 0} {
        error "no supply of the macro was sensed"
    }
    lassign [probe_lines $tree] saves measures
    lassign [read_window $root] from to
    lappend lines ".control" "set num_threads=1" "save v(vdd) i(vdd)" {*}$saves "run" \
        "let missing = 0" "let from = $from" "let to = $to" \
        "let supply_charge = -99" \
        "meas tran supply_charge integ i(vdd) from=\$&from to=\$&to" \
        "let missing = missing + (supply_charge eq -99)" \
        "let vdd_level = v(vdd)\[length(v(vdd)) - 1\]" \
        {*}$measures ".endc" ".end"
    return [join $lines "\n"]
}

# Start and end of the costliest read's cycle, from its clock edge to the
# next, as the walk's read energy takes it
proc energy::read_window {root} {
    set text "[read_text [file join $root bench include start.vec]]\n"
    append text [read_text [file join $root bench include walk.vec]]
    foreach name {first_edge period costliest_cycle} {
        if {![regexp -line "^let $name += (\\S+)$" $text -> value]
                || ![string is double -strict $value]} {
            error "no $name in the walk's vector files"
        }
        set $name $value
    }
    set from [expr {$first_edge + $costliest_cycle * $period}]
    return [list [format %.6g $from] [format %.6g [expr {$from + $period}]]]
}

# The macro's instance in the deck: {instance cell}
proc energy::top_instance {template} {
    foreach line [logical_lines $template] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words end]] eq "zapsen"} {
            return [list [string tolower [lindex $words 0]] zapsen]
        }
    }
    error "no instance of zapsen in the deck"
}

proc energy::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc energy::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------
# Split
# ------------------------------------------------------------------

# {path charge_pc} of every "supply PATH = VALUE" line, and the supply's
# own charge; a garbled or missing line fails
proc energy::read_supplies {output} {
    set supplies {}
    set total ""
    set vdd ""
    foreach line [split $output "\n"] {
        if {[string match "error:*" $line]} {
            error $line
        }
        if {[string match "supply *" $line]} {
            if {![regexp {^supply (\S+) = (\S+)$} $line -> path value]
                    || ![string is double -strict $value]} {
                error "unreadable supply line: $line"
            }
            lappend supplies [list $path $value]
        } elseif {[regexp {^supply_charge_c = (\S+)$} $line -> value]} {
            set total $value
        } elseif {[regexp {^vdd_v = (\S+)$} $line -> value]} {
            set vdd $value
        }
    }
    if {[llength $supplies] == 0} {
        error "no supply lines in the run"
    }
    foreach {name value} [list supply_charge_c $total vdd_v $vdd] {
        if {![string is double -strict $value]} {
            error "no $name in the run"
        }
    }
    return [list $supplies $total $vdd]
}

# Energy in pJ of each path at depth levels below the macro, summed over
# the sensed paths under it; the integral of a source's branch current is
# the charge it passed into its instance
proc energy::sums {supplies vdd depth} {
    set sums [dict create]
    foreach entry $supplies {
        lassign $entry path charge
        set parts [split $path .]
        if {[llength $parts] != $depth + 1} {
            continue
        }
        dict incr sums $path 0
        dict set sums $path [expr {[dict get $sums $path] + $charge * $vdd * 1e12}]
    }
    return $sums
}

# Printed split: blocks, then each block's drivers down to drivers that
# took at least floor_pj
proc energy::report {supplies total_charge vdd floor_pj} {
    set total_pj [expr {-$total_charge * $vdd * 1e12}]
    set blocks [sums $supplies $vdd 1]
    set drivers [sums $supplies $vdd 2]
    set sensed 0.0
    dict for {path value} $blocks {
        set sensed [expr {$sensed + $value}]
    }
    if {$total_pj <= 0} {
        error "the supply delivered no charge over the cycle"
    }
    set ratio [expr {$sensed / $total_pj}]
    if {abs($ratio - 1.0) > 0.02} {
        error [format "sensed supplies sum to %.4f pJ against the supply's %.4f pJ" \
                   $sensed $total_pj]
    }
    set lines [list [format "e_read_pj = %.4f" $total_pj] \
                   [format "e_sensed_pj = %.4f" $sensed]]
    foreach block [lsort_by_value $blocks] {
        set value [dict get $blocks $block]
        lappend lines [format "block %-28s %8.4f pJ" [lindex [split $block .] 1] $value]
        foreach driver [lsort_by_value $drivers] {
            if {[string first "$block." $driver] != 0} {
                continue
            }
            set energy [dict get $drivers $driver]
            if {$energy < $floor_pj} {
                continue
            }
            lappend lines [format "  driver %-25s %8.4f pJ" \
                               [join [lrange [split $driver .] 1 end] .] $energy]
        }
    }
    return $lines
}

# Keys of a dict of numbers, largest value first
proc energy::lsort_by_value {values} {
    set pairs {}
    dict for {key value} $values {
        lappend pairs [list $key $value]
    }
    set keys {}
    foreach pair [lsort -real -decreasing -index 1 $pairs] {
        lappend keys [lindex $pair 0]
    }
    return $keys
}

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

proc energy::run {root header netlist folder} {
    set template [read_text [file join $root bench walk.sp]]
    set text [deck $template $header $netlist $folder $root]
    set deck [file join $folder energy.sp]
    write_text $deck $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b energy.sp 2>@1} output]
    cd $here
    write_text [file join $folder energy.log] $output
    if {$failed} {
        error "ngspice failed on energy.sp: [lrange [split $output \n] end-4 end]"
    }
    set failures [spice_analysis_failures $output]
    if {[llength $failures] > 0} {
        error "ngspice on energy.sp: [lindex $failures 0]"
    }
    lassign [read_supplies $output] supplies total vdd
    set lines [report $supplies $total $vdd 0.005]
    # ngspice's own lines and a child's can interleave in its log, so the
    # CPU is this script's and its children's
    lappend lines [format "cpu_s = %.2f" [process_cpu_seconds /proc [pid] [exec getconf CLK_TCK]]]
    return $lines
}

if {[info script] eq $::argv0} {
    set root [pwd]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "error: $name is not set"
            exit 1
        }
    }
    set ::env(ROOT) $root
    if {[catch {energy::run $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
                    $::env(SIGNOFF_DIR)} lines]} {
        puts stderr "error: $lines"
        exit 1
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[exec git -C $root status --porcelain --untracked-files=no] ne "" ? " with changes" : ""}]
    puts "run: the walk deck's circuit and stimulus to the end of its costliest read, sources of $commit$dirty"
    puts [join $lines "\n"]
}
