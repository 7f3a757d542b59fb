# ------------------------------------------------------------------
# spice_run.tcl  run an ngspice deck and read its figures
# ------------------------------------------------------------------

# Figures printed as "name = number"; an error line or a missing figure
# fails
proc spice_figures {output names} {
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

# Writes the deck into the folder, runs it there, so that files it writes
# stay beside it, and keeps its log
proc spice_run {folder name text names} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    cd $here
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
    return [spice_figures $output $names]
}
