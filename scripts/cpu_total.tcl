# ------------------------------------------------------------------
# cpu_total.tcl  CPU seconds of every run of a sign-off
# ------------------------------------------------------------------

# signoff keeps each run of a bench in spec/BENCH/POINT/ under its output
# folder, with the simulator's output in run.log (a deck) or command.log
# (a command), and a fault's rerun of its row under faults/NAME/run/.
# Neither values.csv nor report.json holds cpu_s, so the logs are read.

proc run_logs {folder} {
    set logs {}
    # A command may leave a run.log of its own beside command.log, so
    # command.log is taken first
    foreach point [glob -nocomplain -type d -directory $folder spec/*/*] {
        set found ""
        foreach name {command.log run.log} {
            set log [file join $point $name]
            if {[file isfile $log]} {
                set found $log
                break
            }
        }
        # A point without its log was lost, and its CPU with it
        if {$found eq ""} {
            error "no run log in $point"
        }
        lappend logs $found
    }
    foreach fault [glob -nocomplain -type d -directory $folder faults/*] {
        if {[file isdirectory [file join $fault run]]} {
            lappend logs {*}[run_logs [file join $fault run]]
        }
    }
    return [lsort $logs]
}

# The one cpu_s that a run prints
proc log_seconds {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values {}
    foreach {line value} [regexp -all -line -inline {^cpu_s = (.*)$} $text] {
        lappend values [string trim $value]
    }
    if {[llength $values] == 0} {
        error "no cpu_s in $log"
    }
    if {[llength $values] > 1} {
        error "more than one cpu_s in $log"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $value]} {
        error "unreadable cpu_s in $log: $value"
    }
    return $value
}

# {group runs seconds ...} in the order found: benches of the sign-off
# itself first, then each fault
proc cpu_groups {folder} {
    if {![file isdirectory $folder]} {
        error "no sign-off folder $folder"
    }
    set logs [run_logs $folder]
    if {[llength $logs] == 0} {
        error "no run logs under $folder/spec"
    }
    set benches [dict create]
    set faults [dict create]
    set depth [llength [file split $folder]]
    foreach log $logs {
        set parts [lrange [file split $log] $depth end]
        set seconds [log_seconds $log]
        if {[lindex $parts 0] eq "faults"} {
            add_run faults "fault [lindex $parts 1]" $seconds
        } else {
            add_run benches [lindex $parts 1] $seconds
        }
    }
    return [dict merge $benches $faults]
}

proc add_run {groupsName group seconds} {
    upvar 1 $groupsName groups
    set runs 0
    set total 0.0
    if {[dict exists $groups $group]} {
        lassign [dict get $groups $group] runs total
    }
    dict set groups $group [list [incr runs] [expr {$total + $seconds}]]
}

proc cpu_report {folder} {
    set lines {}
    set total 0.0
    dict for {group entry} [cpu_groups $folder] {
        lassign $entry runs seconds
        set total [expr {$total + $seconds}]
        lappend lines [format "%-28s %4d run%s %10.2f s" $group $runs \
            [expr {$runs == 1 ? " " : "s"}] $seconds]
    }
    lappend lines [format "cpu_s_total = %.2f" $total]
    return $lines
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh cpu_total.tcl SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {cpu_report [lindex $argv 0]} lines]} {
        puts stderr "error: $lines"
        exit 1
    }
    puts [join $lines \n]
}
