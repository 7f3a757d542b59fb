# ------------------------------------------------------------------
# net_caps.tcl  wiring capacitance of nets in an extracted netlist
# ------------------------------------------------------------------

# A capacitor counts in full on both of its nets, so a coupling capacitor
# between the two nets of a pair appears in both totals.

proc spice_farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> number scale]} {
        error "unreadable capacitance $text"
    }
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $scales [string tolower $scale]]
    }
    return [expr {$number * $factor}]
}

# {net farads} of every net that a capacitor touches
proc net_caps {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set totals [dict create]
    set found 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase {c*} [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "unreadable capacitor line: $line"
        }
        lassign $words - plus minus value
        set farads [spice_farads [string map -nocase {c= ""} $value]]
        foreach net [list $plus $minus] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
        incr found
    }
    if {$found == 0} {
        error "no capacitor in $path"
    }
    return $totals
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh net_caps.tcl NETLIST NET ..."
        exit 2
    }
    set totals [net_caps [lindex $::argv 0]]
    foreach net [lrange $::argv 1 end] {
        if {![dict exists $totals $net]} {
            puts stderr "no capacitance on net $net"
            exit 1
        }
        puts [format "%s_ff = %.3f" $net [expr {[dict get $totals $net] * 1e15}]]
    }
}
