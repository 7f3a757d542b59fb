# ------------------------------------------------------------------
# ngspice_run.tcl  runs a stand-in deck and reads what it prints
# ------------------------------------------------------------------

# Sourced by the tests that run bench measurements on stand-in circuits.
# Writes $text to a deck in a folder of its own under the test folder,
# runs ngspice in batch and returns the exit code, the figures printed as
# "name = number" and the lines that start with "error:". A run that
# ngspice could not start raises an error.
proc run_ngspice {text} {
    set dir [file join [::tcltest::temporaryDirectory] \
        standin_[pid]_[incr ::standin_count]]
    file mkdir $dir
    set deck [file join $dir standin.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set code 0
    set failed [catch {exec ngspice -b $deck 2>@1} output options]
    file delete -force $dir
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $output"
        }
        set code [lindex $status 2]
    }

    set figures [dict create]
    set errors {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {[string match "error:*" $line]} {
            lappend errors $line
        }
    }
    return [list $code $figures $errors]
}

# Figures with $digits decimals, in the order given; "missing" for a
# figure that was not printed
proc rounded_figures {figures names digits} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend result missing
        } else {
            lappend result [format %.${digits}f [dict get $figures $name]]
        }
    }
    return $result
}
