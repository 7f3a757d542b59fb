# ------------------------------------------------------------------
# cpu_seconds.tcl  CPU time of the calling ngspice run
# ------------------------------------------------------------------

# ngspice reaches this through its shell command, so the simulator is an
# ancestor of this process; the first ancestor named ngspice is taken.

proc proc_stat {root pid} {
    set channel [open [file join $root $pid stat] r]
    set text [read $channel]
    close $channel
    # The command name is in parentheses and may hold spaces
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "unreadable process status of $pid"
    }
    set name [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    set fields [split [string trim [string range $text [expr {$close + 2}] end]]]
    return [list $name $fields]
}

proc cpu_seconds {root pid ticks} {
    for {set depth 0} {$depth < 8} {incr depth} {
        lassign [proc_stat $root $pid] name fields
        if {$name eq "ngspice"} {
            # utime and stime are fields 14 and 15, here 11 and 12 after the name
            set user [lindex $fields 11]
            set system [lindex $fields 12]
            if {![string is integer -strict $user] || ![string is integer -strict $system]} {
                error "unreadable CPU times of $pid"
            }
            return [expr {($user + $system) / double($ticks)}]
        }
        set pid [lindex $fields 1]
        if {$pid <= 1} break
    }
    error "no ngspice process among the ancestors"
}

# CPU time of a process and of every child that it has waited for, such as
# the tools that a runner starts with exec
proc process_cpu_seconds {root pid ticks} {
    lassign [proc_stat $root $pid] name fields
    set total 0
    # utime, stime, cutime and cstime are fields 14 to 17
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            error "unreadable CPU times of $pid"
        }
        incr total $value
    }
    return [expr {$total / double($ticks)}]
}

if {[info script] eq $::argv0} {
    set ticks [exec getconf CLK_TCK]
    puts [format "cpu_s = %.2f" [cpu_seconds /proc [pid] $ticks]]
}
