# ------------------------------------------------------------------
# model.tcl  model parameters, model read and transistor read
# ------------------------------------------------------------------

source [file join [file dirname [info script]] spice_run.tcl]
source [file join [file dirname [info script]] bench_gen.tcl]
source [file join [file dirname [info script]] cpu_seconds.tcl]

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
# Offset sigma from device shifts
# ------------------------------------------------------------------

namespace eval model {
    # One device of each mirrored pair of the amplifier that parts the
    # outputs: input pair, latch NMOS and latch PMOS. The mirror draws
    # the same sigma with the same sensitivity, and the tail, the
    # precharge devices and the stabilizers add little.
    variable offset_devices {XMN1 XMNL1 XMPL1}
    # Shifts, large enough for the 0.125 mV steps of the bisection and
    # small enough to stay linear
    variable vth_shift  0.02
    variable beta_shift 0.10
    # Kit mismatch of sg13_lv devices: threshold in V um, current factor
    # in um, and the width and length terms in um
    variable avt  {nmos 3.9e-3 pmos 2.2e-3}
    variable abeta {nmos 0.005 pmos 0.0033}
    variable sigma_width  0.004
    variable sigma_length 0.002
}

# The amplifier's subcircuit in a netlist text
proc model::amplifier {text} {
    if {![regexp -nocase -line {^\.subckt sense_amp .*$} $text first]} {
        error "no subcircuit sense_amp in the netlist"
    }
    set start [string first $first $text]
    set stop [string first "\n.ends" [string tolower $text] $start]
    if {$stop < 0} {
        error "the subcircuit sense_amp has no end"
    }
    return [string range $text $start $stop]
}

# The words of one device's line in the amplifier, and its index
proc model::device_line {lines device} {
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            return [list $index $words]
        }
        incr index
    }
    error "no device $device in the amplifier"
}

# The amplifier as sense_amp_model, with one device's threshold shifted
# by a source in series with its gate (kind vth, V), or its width scaled
# (kind beta, relative), or as it is (kind none)
proc model::shifted_amplifier {block device kind amount} {
    set lines [split [string trimright $block] \n]
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    lset lines 0 [join [lreplace $words 1 1 sense_amp_model] " "]
    if {$kind eq "none"} {
        return "[join $lines \n]\n.ends\n"
    }
    lassign [device_line $lines $device] index words
    switch -- $kind {
        vth {
            set gate [lindex $words 2]
            lset words 2 shifted_gate
            set text [join $words " "]
            lset lines $index "vshift shifted_gate $gate $amount\n$text"
        }
        beta {
            set found 0
            set words [lmap word $words {
                if {[regexp -nocase {^w=([0-9.e+-]+)u$} $word -> width]} {
                    set found 1
                    format "w=%.6gu" [expr {$width * (1.0 + $amount)}]
                } else {
                    set word
                }
            }]
            if {!$found} {
                error "device $device has no width in um"
            }
            lset lines $index [join $words " "]
        }
        default {
            error "unknown shift $kind"
        }
    }
    return "[join $lines \n]\n.ends\n"
}

# Threshold sigma (V) and current-factor sigma (relative) of a device
# from its drawn size and the kit's mismatch terms
proc model::device_sigmas {block device} {
    variable avt
    variable abeta
    variable sigma_width
    variable sigma_length
    lassign [device_line [split $block \n] $device] index words
    set kind ""
    foreach word $words {
        if {[regexp -nocase {^w=([0-9.e+-]+)u$} $word -> width]} {}
        if {[regexp -nocase {^l=([0-9.e+-]+)u$} $word -> length]} {}
        if {[regexp -nocase {^sg13_lv_(nmos|pmos)$} $word -> kind]} {}
    }
    if {$kind eq "" || ![info exists width] || ![info exists length]} {
        error "device $device is not an sg13_lv MOS with w and l in um"
    }
    set area [expr {$width * $length}]
    set sigma_vth [expr {[dict get $avt $kind] / sqrt($area)}]
    set sigma_beta [expr {sqrt(([dict get $abeta $kind] / sqrt($area)) ** 2
                               + ($sigma_width / $width) ** 2 + ($sigma_length / $length) ** 2)}]
    return [list $sigma_vth $sigma_beta]
}

# Offset sigma (mV) at the line from the nominal offset and the offset
# of each shift, {device kind amount vos_mv sigma} each: every device
# and its mirror add (sensitivity x sigma) squared
proc model::offset_sigma {nominal_mv shifts} {
    if {![llength $shifts]} {
        error "no device shifts"
    }
    set sum 0.0
    foreach shift $shifts {
        lassign $shift device kind amount vos_mv sigma
        set sensitivity [expr {($vos_mv - $nominal_mv) / $amount}]
        set sum [expr {$sum + 2.0 * ($sensitivity * $sigma) ** 2}]
    }
    # A deck that ignored its shift would leave every offset at the nominal
    if {!($sum > 0)} {
        error "no device shift moved the offset"
    }
    return [expr {sqrt($sum)}]
}

# Runs the offset deck as it stands and for every shift, and returns
# {nominal_mv sigma_mv cpu_s}
proc model::run_offset {folder template header netlist} {
    variable offset_devices
    variable vth_shift
    variable beta_shift
    set channel [open $netlist]
    set block [amplifier [read $channel]]
    close $channel
    set runs [list [list nominal none 0 0.0]]
    foreach device $offset_devices {
        lassign [device_sigmas $block $device] sigma_vth sigma_beta
        lappend runs [list $device vth $vth_shift $sigma_vth] \
            [list $device beta $beta_shift $sigma_beta]
    }
    set shifts {}
    set cpu 0.0
    foreach run $runs {
        lassign $run device kind amount sigma
        set text [deck $template $header $netlist]
        set text "$text\n[shifted_amplifier $block $device $kind $amount]"
        set name [string tolower "model_offset_${device}_$kind"]
        set figures [spice_run $folder $name $text {vos_mv cpu_s}]
        set cpu [expr {$cpu + [dict get $figures cpu_s]}]
        if {$kind eq "none"} {
            set nominal [dict get $figures vos_mv]
        } else {
            lappend shifts [list $device $kind $amount [dict get $figures vos_mv] $sigma]
        }
    }
    return [list $nominal [offset_sigma $nominal $shifts] $cpu]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The deck with the header and cells after its title line
proc model::deck {template header netlist} {
    set lines [split $template "\n"]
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
proc model::parameters {vdd cell path sense offset} {
    variable offset_devices
    lassign [fit_resolution [dict get $sense points]] t_1v tau output
    lassign $offset nominal sigma
    set pairs [join $offset_devices ", "]
    return [list \
        VDD_V        $vdd                             "corner supply" \
        T_CLK_WLEN   [dict get $path clk_wlen_ns]     "model_path: CLK to WLON" \
        T_CLK_RWLEN  [dict get $path clk_rwlen_ns]    "model_path: CLK to ACTIVE" \
        T_DECODE     [dict get $path decode_ns]       "model_path: WLON to word line" \
        T_REPLICA    [dict get $path replica_ns]      "model_path: ACTIVE to RWL" \
        T_SE         [dict get $path t_se_ns]         "model_path: RWL to SAE_RD" \
        T_WRITE_TAP  [dict get $path write_tap_ns]    "model_path: RWL to WDONE" \
        I_CELL0_UA   [dict get $cell i_cell0_ua]      "model_cell: cell holding 0" \
        I_CELL1_UA   [dict get $cell i_cell1_ua]      "model_cell: cell holding 1" \
        C_BL_FF      [dict get $sense c_bl_ff]        "model_sense: 50 uA pull on BL" \
        T_RESOLVE_1V $t_1v                            "model_sense: fit of 3 inputs" \
        TAU          $tau                             "model_sense: fit of 3 inputs" \
        T_OUTPUT     $output                          "model_sense: decision to Q" \
        VOS_MEAN_MV  $nominal                         "model_offset: no device shifted" \
        VOS_SIGMA_MV $sigma                           "model_offset: threshold and current-factor shifts of $pairs and their mirrors"]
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
    return [process_cpu_seconds /proc [pid] [exec getconf CLK_TCK]]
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
        set text [deck $template $header $netlist]
        if {$name eq "model_sense"} {
            set output [run_sense $folder $text]
            dict set results $name $output
        } else {
            dict set results $name [spice_run $folder $name $text [dict get $figures $name]]
        }
    }
    set channel [open [file join $root bench model_offset.sp]]
    set template [read $channel]
    close $channel
    set offset [run_offset $folder $template $header $netlist]
    set parameters [parameters $vdd [dict get $results model_cell] \
        [dict get $results model_path] [dict get $results model_sense] $offset]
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
        # the CPU spent still counts in the run's sum
        puts stderr "error: $result"
        puts "cpu_s = [format %.2f [model::cpu_seconds]]"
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
