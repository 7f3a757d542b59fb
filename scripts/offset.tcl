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

source [file join [file dirname [info script]] spice_run.tcl]

proc offset_figures {output names} {
    return [spice_figures $output $names]
}

proc offset_run {folder name text} {
    return [spice_run $folder $name $text {vos_mv share cpu_s}]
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
