# ------------------------------------------------------------------
# model.tcl  model parameters, model read and transistor read
# ------------------------------------------------------------------

source [file join [file dirname [info script]] spice_run.tcl]
source [file join [file dirname [info script]] bench_gen.tcl]

namespace eval model {
    # Figures that each block deck must print
    variable figures {
        model_cell  {i_cell0_ua i_cell1_ua cpu_s}
        model_path  {clk_rwlen_ns clk_wlen_ns decode_ns replica_ns t_se_ns write_tap_ns
                     path_resolve_ns output_ns path_access_ns path_dv_mv cpu_s}
        model_sense {c_bl_ff resolve_0 resolve_1 resolve_2 cpu_s}
        model_read  {macro_access_ns cpu_s}
    }
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The deck with the header and cells after its title line, and the start
# state of the whole-macro benches at its marker line
proc model::deck {template header netlist {start {}}} {
    set lines [split $template "\n"]
    set marker [lsearch -exact $lines "* start state: written in by scripts/model.tcl"]
    if {$start ne ""} {
        if {$marker < 0} {
            error "the deck has no start-state marker"
        }
        set lines [lreplace $lines $marker $marker {*}$start]
    }
    set lines [linsert $lines 1 ".include $header" ".include $netlist"]
    return [join $lines "\n"]
}

# The resolution runs print "resolve_N = input_mv resolve_ns output_ns",
# which spice_figures reads as unreadable, so they are taken out first
proc model::resolution_points {output} {
    set points {}
    set rest {}
    foreach line [split $output "\n"] {
        if {[regexp {^resolve_\d+ = (.*)$} $line -> values]} {
            if {[llength $values] != 3} {
                error "unreadable resolution point: $line"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "unreadable resolution point: $line"
                }
            }
            lappend points $values
        } else {
            lappend rest $line
        }
    }
    return [list $points [join $rest "\n"]]
}

# ------------------------------------------------------------------
# Amplifier resolution
# ------------------------------------------------------------------

# Least-squares fit of t = t_1V + tau ln(1 V / input) over points of
# {input_mv resolve_ns output_ns}; the output delay is their mean
proc model::fit_resolution {points} {
    if {[llength $points] < 2} {
        error "the resolution fit needs two points or more"
    }
    set n 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set sum_out 0.0
    foreach point $points {
        lassign $point input_mv resolve_ns output_ns
        if {$input_mv <= 0} {
            error "a resolution point has no positive input: $point"
        }
        set x [expr {log(1000.0 / $input_mv)}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $resolve_ns}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $resolve_ns}]
        set sum_out [expr {$sum_out + $output_ns}]
        incr n
    }
    set spread [expr {$n * $sum_xx - $sum_x * $sum_x}]
    if {$spread <= 1e-12} {
        error "the resolution points have one input"
    }
    set tau [expr {($n * $sum_xy - $sum_x * $sum_y) / $spread}]
    set t_1v [expr {($sum_y - $tau * $sum_x) / $n}]
    if {$tau <= 0} {
        error "resolution does not slow as the input falls (tau $tau ns)"
    }
    return [list $t_1v $tau [expr {$sum_out / $n}]]
}

# ------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------

# Parameters of the model, each with the block run that gave it
proc model::parameters {vdd cell path sense} {
    lassign [fit_resolution [dict get $sense points]] t_1v tau output
    return [list \
        VDD_V        $vdd                             "corner supply" \
        T_CLK_WLEN   [dict get $path clk_wlen_ns]     "model_path: CLK to WLEN" \
        T_CLK_RWLEN  [dict get $path clk_rwlen_ns]    "model_path: CLK to RWLEN" \
        T_DECODE     [dict get $path decode_ns]       "model_path: WLEN to word line" \
        T_REPLICA    [dict get $path replica_ns]      "model_path: RWLEN to RWL" \
        T_SE         [dict get $path t_se_ns]         "model_path: RWL to SAE_RD" \
        T_WRITE_TAP  [dict get $path write_tap_ns]    "model_path: RWL to WDONE" \
        I_CELL0_UA   [dict get $cell i_cell0_ua]      "model_cell: cell holding 0" \
        I_CELL1_UA   [dict get $cell i_cell1_ua]      "model_cell: cell holding 1" \
        C_BL_FF      [dict get $sense c_bl_ff]        "model_sense: 10 uA pull on BL" \
        T_RESOLVE_1V $t_1v                            "model_sense: fit of 3 inputs" \
        TAU          $tau                             "model_sense: fit of 3 inputs" \
        T_OUTPUT     $output                          "model_sense: decision to Q"]
}

proc model::parameter_file {path parameters} {
    set channel [open $path w]
    puts $channel "// Generated by scripts/model.tcl for one corner"
    foreach {name value source} $parameters {
        puts $channel [format "localparam real %-12s = %.6g;  // %s" $name $value $source]
    }
    close $channel
}

# Compiles and runs read_tb.sv with the parameter file in the folder
proc model::simulate {root folder} {
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set start [file join $folder start_pattern.txt]
    set channel [open $start w]
    puts $channel [join [start_rows] "\n"]
    close $channel
    set binary [file join $folder read_tb.vvp]
    set failed [catch {exec iverilog -g2012 -gno-specify -I $folder -o $binary -s read_tb \
        [file join $root model read_tb.sv] [file join $root model zapsen_model.sv] \
        [file join $root rtl ctrl.sv] [file join $cells sg13g2_stdcell.v] \
        [file join $cells sg13g2_udp.v] 2>@1} output]
    if {$failed} {
        # the kit's cell models bring one 'sorry' line for each timing path
        set said [lsearch -all -inline -not -glob [split $output \n] "*sorry: ifnone*"]
        error "iverilog failed: [join [lrange $said 0 4] { / }]"
    }
    set failed [catch {exec vvp -n $binary +start=$start 2>@1} output]
    set channel [open [file join $folder model.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp failed: [lrange [split $output \n] end-4 end]"
    }
    return [dict get [spice_figures $output {model_access_ns}] model_access_ns]
}

# Rows of the start pattern for $readmemb, column 15 first
proc model::start_rows {} {
    set memory [bench::start_memory]
    set rows {}
    for {set row 0} {$row < $bench::rows} {incr row} {
        set text ""
        for {set column [expr {$bench::columns - 1}]} {$column >= 0} {incr column -1} {
            append text [dict get $memory $row,$column]
        }
        lappend rows $text
    }
    return $rows
}

proc model::error_pct {model transistor} {
    if {$transistor <= 0} {
        error "the transistor access time is not positive: $transistor"
    }
    return [expr {abs($model - $transistor) / $transistor * 100.0}]
}

# CPU seconds of this script and of every child it waited for
proc model::cpu_seconds {} {
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            error "unreadable CPU times of this process"
        }
        incr total $value
    }
    return [expr {$total / double($ticks)}]
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

proc model::run {root header netlist folder vdd} {
    variable figures
    set results [dict create]
    foreach name {model_cell model_path model_sense model_read} {
        set channel [open [file join $root bench $name.sp]]
        set template [read $channel]
        close $channel
        set start {}
        if {$name eq "model_read"} {
            set start [bench::start_state]
        }
        set text [deck $template $header $netlist $start]
        if {$name eq "model_sense"} {
            set output [run_sense $folder $text]
            dict set results $name $output
        } else {
            dict set results $name [spice_run $folder $name $text [dict get $figures $name]]
        }
    }
    set parameters [parameters $vdd [dict get $results model_cell] \
        [dict get $results model_path] [dict get $results model_sense]]
    parameter_file [file join $folder model_params.svh] $parameters
    set model_ns [simulate $root $folder]
    set macro_ns [dict get $results model_read macro_access_ns]
    return [list $parameters $model_ns $macro_ns [error_pct $model_ns $macro_ns] $results]
}

# The sense deck's resolution lines are split off before its figures
proc model::run_sense {folder text} {
    variable figures
    set deck [file join $folder model_sense.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    set channel [open [file join $folder model_sense.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        set said [lsearch -inline [split $output \n] "error:*"]
        if {$said ne ""} { error $said }
        error "ngspice failed on model_sense.sp: [lrange [split $output \n] end-4 end]"
    }
    lassign [resolution_points $output] points rest
    if {[llength $points] != 3} {
        error "model_sense printed [llength $points] resolution points, not 3"
    }
    set result [spice_figures $rest {c_bl_ff cpu_s}]
    dict set result points $points
    return $result
}

if {[info script] eq $::argv0} {
    set root [pwd]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            puts stderr "error: $name is not set"
            exit 1
        }
    }
    set ::env(ROOT) $root
    if {[catch {model::run $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
                    $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} result]} {
        puts stderr "error: $result"
        exit 1
    }
    lassign $result parameters model_ns macro_ns error
    # parameters are not figures, so they carry no equals sign
    foreach {name value source} $parameters {
        puts [format "parameter %-12s %-10.5g from %s" $name $value $source]
    }
    puts "model_access_ns = [format %.4f $model_ns]"
    puts "macro_access_ns = [format %.4f $macro_ns]"
    puts "err_pct = [format %.3f $error]"
    puts "cpu_s = [format %.2f [model::cpu_seconds]]"
}
