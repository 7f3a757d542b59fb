# ------------------------------------------------------------------
# stretch_ratio.tcl  paired offset ratio and its scatter, by corner
# ------------------------------------------------------------------

# Each sample of the offset bench prints vos_mv (stabilized) and
# vos_plain_mv (plain twin, same seed) in its command.log, under
# spec/offset/CORNER_sample_N/ of a sign-off folder. For each corner the
# ratio is sigma(stabilized) / sigma(plain), each the sample standard
# deviation, and its scatter is the jackknife standard error of that
# ratio over the pairs.

namespace eval stretch {}

# The value of one "name = number" line of a log; none, two or a
# non-number fails
proc stretch::figure {text name path} {
    set values [regexp -all -line -inline "^$name = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "no $name in $path"
    }
    if {[llength $values] > 2} {
        error "more than one $name in $path"
    }
    set value [string trim [lindex $values 1]]
    if {![string is double -strict $value]} {
        error "unreadable $name in $path: $value"
    }
    return $value
}

proc stretch::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a sigma needs two samples or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

proc stretch::ratio {stabilized plain} {
    set denominator [sigma $plain]
    if {$denominator == 0} {
        error "the plain twin's sigma is zero"
    }
    return [expr {[sigma $stabilized] / $denominator}]
}

# {ratio scatter n}: the ratio and its jackknife standard error
proc stretch::jackknife {stabilized plain} {
    set n [llength $stabilized]
    if {$n != [llength $plain]} {
        error "[llength $plain] plain values for $n stabilized ones"
    }
    if {$n < 3} {
        error "a scatter needs three pairs or more"
    }
    set ratio [ratio $stabilized $plain]
    set leave {}
    for {set i 0} {$i < $n} {incr i} {
        lappend leave [ratio [lreplace $stabilized $i $i] [lreplace $plain $i $i]]
    }
    set mean [expr {[tcl::mathop::+ {*}$leave] / double($n)}]
    set sum 0.0
    foreach value $leave {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $ratio [expr {sqrt(($n - 1) / double($n) * $sum)}] $n]
}

# corner -> {stabilized plain} from the sample folders of a sign-off
proc stretch::pairs {folder} {
    set points [glob -nocomplain -type d -directory [file join $folder spec offset] *_sample_*]
    if {![llength $points]} {
        error "no offset samples under $folder/spec/offset"
    }
    set corners [dict create]
    foreach point [lsort -dictionary $points] {
        if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $point] - corner index]} {
            error "unparsed sample folder $point"
        }
        set log [file join $point command.log]
        if {![file isfile $log]} {
            error "no command.log in $point"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        dict lappend corners $corner [list [figure $text vos_mv $log] [figure $text vos_plain_mv $log]]
    }
    set result [dict create]
    dict for {corner entries} $corners {
        dict set result $corner [list [lmap entry $entries {lindex $entry 0}] \
            [lmap entry $entries {lindex $entry 1}]]
    }
    return $result
}

proc stretch::report {folder} {
    set lines {}
    dict for {corner values} [pairs $folder] {
        lassign [jackknife {*}$values] ratio scatter n
        lappend lines [format "%s ratio = %.3f scatter = %.3f pairs = %d" $corner $ratio $scatter $n]
    }
    return $lines
}

proc stretch::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Every pair of a corner, then mean, sigma, ratio and scatter
proc stretch::table {folder} {
    set lines {}
    dict for {corner values} [pairs $folder] {
        lassign $values stabilized plain
        lassign [jackknife $stabilized $plain] ratio scatter n
        lappend lines "Corner $corner, offset at the bit-line (mV)" ""
        lappend lines [format "%-8s %12s %12s" Sample Stabilized Plain]
        # pairs come in the order of the sample numbers, from 1
        set index 1
        foreach one $stabilized other $plain {
            lappend lines [format "%-8d %12.2f %12.2f" $index $one $other]
            incr index
        }
        lappend lines [format "%-8s %12.2f %12.2f" Mean [mean $stabilized] [mean $plain]]
        lappend lines [format "%-8s %12.2f %12.2f" Sigma [sigma $stabilized] [sigma $plain]]
        lappend lines "" [format "Paired ratio %.3f, jackknife scatter %.3f over %d pairs" \
            $ratio $scatter $n] ""
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command report
    if {[lindex $::argv 0] eq "-table"} {
        set command table
        set ::argv [lrange $::argv 1 end]
    }
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh stretch_ratio.tcl ?-table? SIGNOFF_FOLDER"
        exit 2
    }
    if {[catch {stretch::$command [lindex $::argv 0]} lines]} {
        puts stderr "error: $lines"
        exit 1
    }
    puts [join $lines \n]
}
