# ------------------------------------------------------------------
# pattern_results.tcl  bits right and slowest read of make patterns
# ------------------------------------------------------------------

# signoff sim keeps each pattern's run in spec/patterns_NAME/typ/run.log
# under its output folder. The deck prints its figures once, after every
# check, and stops before them when a measure failed.

set patterns {checkerboard inverse address}
set bits_per_pattern 256

proc read_figures {log names} {
    if {![file isfile $log]} {
        error "no run log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -line -inline "^$name = (.*)\$" $text]
        if {[llength $values] != 2} {
            error "[expr {[llength $values] / 2}] lines of $name in $log"
        }
        set value [string trim [lindex $values 1]]
        if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "unreadable $name in $log: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# {pattern bits t_access_ns cpu_s ...} and the totals
proc pattern_results {folder} {
    global patterns
    set results {}
    foreach pattern $patterns {
        set log [file join $folder spec patterns_$pattern typ run.log]
        set figures [read_figures $log {bits_correct t_access_ns cpu_s}]
        lappend results $pattern {*}[dict values $figures]
    }
    return $results
}

proc pattern_report {folder} {
    global patterns bits_per_pattern
    set lines {}
    set bits 0
    set slowest 0
    set slowest_pattern ""
    set seconds 0
    foreach {pattern right access cpu} [pattern_results $folder] {
        lappend lines [format "%-13s %3d of %d bits, slowest read %s ns, %.0f s" \
            $pattern $right $bits_per_pattern $access $cpu]
        set bits [expr {$bits + $right}]
        set seconds [expr {$seconds + $cpu}]
        if {$access > $slowest} {
            set slowest $access
            set slowest_pattern $pattern
        }
    }
    set total [expr {[llength $patterns] * $bits_per_pattern}]
    lappend lines [format "bits_correct = %d of %d" $bits $total]
    lappend lines [format "t_access_ns = %s (%s)" $slowest $slowest_pattern]
    lappend lines [format "cpu_s = %.0f" $seconds]
    return [list $lines [expr {$bits == $total}]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh pattern_results.tcl SIGNOFF_OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {pattern_report [lindex $argv 0]} report]} {
        puts stderr "error: $report"
        exit 1
    }
    lassign $report lines all_right
    puts [join $lines \n]
    exit [expr {!$all_right}]
}
