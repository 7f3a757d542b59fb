# ------------------------------------------------------------------
# offset.tcl  paired offset of the stabilized and plain slices
# ------------------------------------------------------------------

# The deck text for one slice: the stabilized deck as committed, or the
# same with the plain twin on the slice instance
proc offset_deck {template header netlist root twin} {
    set lines [split $template "\n"]
    set index [lsearch -regexp $lines {^xslice .* sense_slice$}]
    if {$index < 0} {
        error "the offset deck has no xslice instance of sense_slice"
    }
    if {$twin eq "plain"} {
        lset lines $index "[lindex $lines $index]_plain"
    } elseif {$twin ne "stabilized"} {
        error "unknown twin $twin"
    }
    set text [join $lines "\n"]

    # Hand-written slice levels only where the cells file leaves them out
    set channel [open $netlist]
    set cells [read $channel]
    close $channel
    set includes [list ".include $header" ".include $netlist"]
    foreach level {sense_slice sense_slice_plain} {
        if {![regexp -line "^\\.subckt $level " $cells]} {
            lappend includes ".include [file join $root netlist $level.spice]"
        }
    }

    # The title line stays first
    set first [string first "\n" $text]
    return "[string range $text 0 $first][join $includes \n]\n[string range $text $first+1 end]"
}

# Figures printed as "name = number"; an error line or a missing figure
# fails
proc offset_figures {output names} {
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[string match "error:*" $line]} {
            error $line
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable figure: $line"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the run"
        }
    }
    return $figures
}

proc offset_run {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        # the deck's own error line says most
        set said [lsearch -inline [split $output \n] "error:*"]
        if {$said ne ""} {
            error $said
        }
        error "ngspice failed on $name.sp: [lrange [split $output \n] end-4 end]"
    }
    return [offset_figures $output {vos_mv share cpu_s}]
}

proc offset_pair {template header netlist root folder} {
    set result {}
    set cpu 0.0
    foreach twin {stabilized plain} suffix {"" _plain} {
        set figures [offset_run $folder $twin \
            [offset_deck $template $header $netlist $root $twin]]
        lappend result vos${suffix}_mv [dict get $figures vos_mv]
        lappend result share$suffix [dict get $figures share]
        set cpu [expr {$cpu + [dict get $figures cpu_s]}]
    }
    lappend result cpu_s [format %.2f $cpu]
    return $result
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
    set channel [open [file join $root bench offset.sp]]
    set template [read $channel]
    close $channel
    if {[catch {offset_pair $template $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
                    $root $::env(SIGNOFF_DIR)} figures]} {
        puts stderr "error: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
