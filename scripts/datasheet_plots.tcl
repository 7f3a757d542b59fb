# ------------------------------------------------------------------
# datasheet_plots.tcl  datasheet plots from a sign-off folder
# ------------------------------------------------------------------

source [file join [file dirname [info script]] stretch_ratio.tcl]

namespace eval plots {
    variable corners {typ slow fast sf fs}
}

# ------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------

# One CSV line, with quoted fields that may hold commas
proc plots::csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set close [string first "\"" $line 1]
            if {$close < 0} {
                error "unclosed quote in: $line"
            }
            lappend fields [string range $line 1 [expr {$close - 1}]]
            set line [string range $line [expr {$close + 2}] end]
        } else {
            set comma [string first "," $line]
            if {$comma < 0} {
                lappend fields $line
                set line ""
            } else {
                lappend fields [string range $line 0 [expr {$comma - 1}]]
                set line [string range $line [expr {$comma + 1}] end]
            }
        }
    }
    return $fields
}

# corner -> worst value of one row over its samples; worst is min or max
proc plots::worst_by_corner {path row worst} {
    if {![file isfile $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[lindex $fields 0] ne $row} continue
        set corner [lindex [split [lindex $fields 1] " ,"] 0]
        set value [lindex $fields 2]
        if {![string is double -strict $value]} {
            error "unreadable value of $row: $line"
        }
        if {![dict exists $result $corner]} {
            dict set result $corner $value
        } else {
            dict set result $corner [::tcl::mathfunc::$worst [dict get $result $corner] $value]
        }
    }
    if {![dict size $result]} {
        error "no values of $row in $path"
    }
    return $result
}

# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        error "gnuplot failed: $output"
    }
}

proc plots::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Bit-line pair, sense nodes and outputs of bit 0's read of word 2
proc plots::read_waves {folder output} {
    set panels {}
    foreach corner {typ slow} {
        set data [file join $folder spec model $corner read_wave.txt]
        if {![file isfile $data]} {
            error "no read waveform at $corner: $data"
        }
        lappend panels [string map [list @data@ $data @corner@ $corner] {
set title "Read of a 1 at @corner@ (model bench, whole macro, extracted slice)"
plot '@data@' u ($1*1e9):6 w l lw 2 t 'BL', \
     '' u ($1*1e9):8 w l lw 2 t 'BLB', \
     '' u ($1*1e9):10 w l dt 2 t 'SBL', \
     '' u ($1*1e9):12 w l dt 2 t 'SBLB', \
     '' u ($1*1e9):14 w l t 'SAE_RD', \
     '' u ($1*1e9):16 w l t 'SO', \
     '' u ($1*1e9):18 w l t 'SOB', \
     '' u ($1*1e9):20 w l lw 2 t 'Q'}]
    }
    gnuplot "set terminal pngcairo noenhanced size 720,640 font ',9'
set output '$output'
set multiplot layout 2,1
set xrange \[4.9:8.5\]
set xlabel 'time (ns)'
set ylabel 'V'
set key outside right
[join $panels \n]
unset multiplot"
}

# Offsets of both amplifiers at typ, 1 mV bins
proc plots::offset_histogram {folder output work} {
    set pairs [stretch::pairs $folder]
    if {![dict exists $pairs typ]} {
        error "no offset samples at typ under $folder"
    }
    lassign [dict get $pairs typ] stabilized plain
    set data [file join $work offset_typ.txt]
    set lines {}
    foreach one $stabilized other $plain {
        lappend lines "$one $other"
    }
    write $data [join $lines \n]
    gnuplot "set terminal pngcairo noenhanced size 640,360 font ',9'
set output '$output'
set title 'Offset at the bit-line, typ, [llength $stabilized] seeded samples (extracted slices)'
set xlabel 'offset (mV)'
set ylabel 'samples'
set style fill transparent solid 0.5
set boxwidth 0.9
bin(x) = floor(x) + 0.5
plot '$data' u (bin(\$1)):(1) smooth freq w boxes t 'stabilized', \
     '' u (bin(\$2)):(1) smooth freq w boxes t 'plain twin'"
}

# Weakest differential and log10 of the failure probability by corner
proc plots::margin {values output work} {
    variable corners
    set weakest [worst_by_corner $values bl_diff min]
    set failure [worst_by_corner $values access_failure max]
    set lines {}
    set index 0
    foreach corner $corners {
        foreach {name table} [list bl_diff $weakest access_failure $failure] {
            if {![dict exists $table $corner]} {
                error "no $name value at $corner in $values"
            }
        }
        set p [dict get $failure $corner]
        if {$p <= 0} {
            error "a failure probability of $p at $corner has no logarithm"
        }
        lappend lines "$index $corner [dict get $weakest $corner] [expr {log10($p)}]"
        incr index
    }
    set data [file join $work margin.txt]
    write $data [join $lines \n]
    gnuplot "set terminal pngcairo noenhanced size 640,360 font ',9'
set output '$output'
set title 'Read margin by corner'
set key below
set style data linespoints
set xrange \[-0.5:4.5\]
set ylabel 'weakest of 64 differentials (mV)'
set y2label 'log10 macro failure probability'
set y2tics
set ytics nomirror
set yrange \[0:*\]
plot '$data' u 1:3:xtic(2) axes x1y1 lw 2 t 'bit-line differential, limit 90 mV', \
     '' u 1:4 axes x1y2 lw 2 t 'failure probability, limit -6'"
}

# Every input of the plots, checked before any is drawn, so that a fresh
# clone stops at once with the command that makes them
proc plots::inputs {folder} {
    set missing {}
    foreach corner {typ slow} {
        set data [file join $folder spec model $corner read_wave.txt]
        if {![file isfile $data]} {
            lappend missing $data
        }
    }
    foreach path [list [file join $folder spec values.csv] [file join $folder spec offset]] {
        if {![file exists $path]} {
            lappend missing $path
        }
    }
    if {[llength $missing]} {
        error "the plots need the runs of a sign-off, and these are missing: [join $missing {, }]. Run 'make check' first (about 45 minutes on 8 cores), or name another folder with SIGNOFF_DIR"
    }
}

proc plots::all {folder doc} {
    inputs $folder
    set work [file join $folder plots]
    file mkdir $work
    read_waves $folder [file join $doc read_waves.png]
    offset_histogram $folder [file join $doc offset_histogram.png] $work
    margin [file join $folder spec values.csv] [file join $doc read_margin.png] $work
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh datasheet_plots.tcl SIGNOFF_FOLDER DOC_FOLDER, or --inputs SIGNOFF_FOLDER"
        exit 2
    }
    if {[lindex $::argv 0] eq "--inputs"} {
        set command [list plots::inputs [lindex $::argv 1]]
    } else {
        set command [list plots::all {*}$::argv]
    }
    if {[catch $command message]} {
        puts stderr "error: $message"
        exit 1
    }
}
