# ------------------------------------------------------------------
# logic_sim.tcl  compile and run a logic bench in Icarus
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cpu_seconds.tcl]

# Counts printed as "name = N"; an error line, a count that is not a
# whole number or a missing name fails, and so does a bench that made no
# check
proc logic_figures {output names} {
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[string match "error:*" $line]} {
            error $line
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {![string is integer -strict $value] || $value < 0} {
                error "unreadable count: $line"
            }
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            dict set figures $name $value
        }
    }
    foreach name [concat $names checks] {
        if {![dict exists $figures $name]} {
            error "no $name in the run"
        }
    }
    if {[dict get $figures checks] == 0} {
        error "the bench made no check"
    }
    return $figures
}

# Compiles the sources with the kit's cell models into the folder, runs
# the bench there and returns its output. Both logs are kept.
proc logic_simulate {folder top sources} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models [list [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
    foreach source [concat $sources $models] {
        if {![file readable $source]} {
            error "missing source $source"
        }
    }

    # The cell models' specify blocks are left out; Icarus says "sorry" about
    # their ifnone paths, which is harmless
    set binary [file join $folder $top.vvp]
    set failed [catch {exec iverilog -g2012 -gno-specify -o $binary -s $top \
                           {*}$sources {*}$models 2>@1} output]
    set channel [open [file join $folder compile.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        set said [lsearch -all -inline -not [split $output \n] "*sorry: ifnone*"]
        error "iverilog failed: [join [lrange $said 0 4] { / }]"
    }

    set failed [catch {exec vvp -n $binary 2>@1} output]
    set channel [open [file join $folder simulation.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp failed: [join [lrange [split $output \n] end-4 end] { / }]"
    }
    return $output
}

# Runs a bench from the project's root and prints its counts and CPU time;
# any failure ends the process with exit code 1
proc logic_main {top sources names} {
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build $top]
    }
    file mkdir $folder
    set sources [lmap source $sources {file join $root $source}]
    if {[catch {
        set output [logic_simulate $folder $top $sources]
        set figures [logic_figures $output $names]
        set cpu [process_cpu_seconds /proc [pid] [exec getconf CLK_TCK]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line] && [string trim $line] ne ""} {
            puts $line
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "cpu_s = %.2f" $cpu]
}
