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

# Lines in which ngspice says that an analysis failed. A failed
# transient inside a .control loop does not stop ngspice: the loop goes
# on and reads what the plot holds, so such a line must stop the run.
# A 'stop when' ends its transient with "doAnalyses: pause requested",
# or, when the step after the stop does not converge, with "Too many
# iterations without convergence" on the line after "condition met":
# the transient has then reached its stop, and that is not a failure
# (477 times in the offset runs of a CI run of 6ab2ca0, at every corner,
# each with its decisions at full swing).
proc spice_analysis_failures {text} {
    set found {}
    set after_stop 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$after_stop && $line eq "doAnalyses: Too many iterations without convergence"} {
            set after_stop 0
            continue
        }
        set after_stop [regexp {condition met: stop } $line]
        if {([string match "doAnalyses:*" $line] && $line ne "doAnalyses: pause requested")
                || [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]
                || [string match "Error:*" $line]} {
            lappend found $line
        }
    }
    return $found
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
    set failures [spice_analysis_failures $output]
    if {[llength $failures] > 0} {
        error "ngspice on $name.sp: [lindex $failures 0]"
    }
    return [spice_figures $output $names]
}
