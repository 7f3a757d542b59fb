# ------------------------------------------------------------------
# budget.tcl  access-failure budget of the macro from one deck
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spice_run.tcl]
source [file join [file dirname [file normalize [info script]]] cpu_seconds.tcl]

namespace eval budget {
    # 256 cells for the read-current spread and 40 amplifiers for the
    # offset. A mux group reads 16 rows by 4 columns, and the macro has
    # four groups.
    variable cells       256
    variable amplifiers  40
    variable group_cells 64
    variable groups      4
    # Offset search: plus or minus 128 mV in six halvings, a 4 mV
    # interval. The input pair at 0.6/0.13 um put an offset at 66.9 mV,
    # read back between the points 68 and 72 mV (fast, sample 2, fault
    # rerun of the CI run of ba5d3c9), beyond the plus or minus 64 mV of
    # five steps (design notes, section 10.6)
    variable steps       6
    variable range       0.128
    # Step on the 2 fF coupling capacitor per volt at the amplifier's
    # input. It places the bisection's points only, since each offset is
    # read back from the lines: the read-back came to 0.83 to 1.19 of
    # the nominal point over the corners (CI run of ba5d3c9)
    variable ratio       0.046
    # Integral range in sigmas and Simpson intervals, held against a
    # finer reference by tests/budget.test
    variable span        12.0
    variable intervals   4800
    # Cell currents are taken with the line 60 mV below VDD, near the
    # start of a read. Only each current against the mean enters the
    # figure (design notes, section 10.7); the bias was not swept.
    variable read_drop   0.06
    # C_BL from a pull of about one cell's read current (29 to 76 uA
    # over the corners in the model bench, CI run of d1cbc69)
    variable test_amps   40e-6
}

# ------------------------------------------------------------------
# Tail-accurate error function
# ------------------------------------------------------------------

proc budget::log1p {x} {
    set u [expr {1.0 + $x}]
    if {$u == 1.0} {
        return $x
    }
    return [expr {log($u) * $x / ($u - 1.0)}]
}

proc budget::expm1 {x} {
    if {abs($x) > 0.5} {
        return [expr {exp($x) - 1.0}]
    }
    set u [expr {exp($x)}]
    if {$u == 1.0} {
        return $x
    }
    return [expr {($u - 1.0) * $x / log($u)}]
}

# log(a + b) from log a and log b
proc budget::log_add {a b} {
    if {$a == "-Inf"} { return $b }
    if {$b == "-Inf"} { return $a }
    if {$a < $b} { lassign [list $a $b] b a }
    return [expr {$a + [log1p [expr {exp($b - $a)}]]}]
}

# log erfc(z). The series for erf serves below 2, where erfc is above
# 0.004 and the cancellation costs at most four digits; above 2 the
# continued fraction is summed backward from its 120th term, so that
# exp(-z^2) is never formed and nothing underflows.
proc budget::log_erfc {z} {
    if {![string is double -strict $z] || $z != $z} {
        error "log_erfc of a non-number: $z"
    }
    if {$z < 0} {
        return [expr {log(2.0 - exp([log_erfc [expr {-$z}]]))}]
    }
    if {$z < 2.0} {
        set term $z
        set sum $z
        set z2 [expr {$z * $z}]
        for {set n 1} {$n < 100} {incr n} {
            set term [expr {-$term * $z2 / $n}]
            set part [expr {$term / (2 * $n + 1)}]
            set sum [expr {$sum + $part}]
            if {abs($part) < 1e-17 * abs($sum)} break
        }
        return [expr {log(1.0 - 2.0 / sqrt(acos(-1)) * $sum)}]
    }
    set fraction $z
    for {set n 120} {$n >= 1} {incr n -1} {
        set fraction [expr {$z + ($n / 2.0) / $fraction}]
    }
    return [expr {-$z * $z - 0.5 * log(acos(-1)) - log($fraction)}]
}

proc budget::erfc {z} {
    return [expr {exp([log_erfc $z])}]
}

# log P(Z > x) for a standard normal Z
proc budget::log_upper {x} {
    return [expr {log(0.5) + [log_erfc [expr {$x / sqrt(2.0)}]]}]
}

# log(-log P(Z > x)), the log of the small exponent that a nearly sure
# event carries
proc budget::log_neg_log_upper {x} {
    if {$x > 0} {
        return [expr {log(-[log_upper $x])}]
    }
    set lower [log_upper [expr {-$x}]]
    if {$lower < -40} {
        return $lower
    }
    return [expr {log(-[log1p [expr {-exp($lower)}]])}]
}

# ------------------------------------------------------------------
# Order statistics and the failure integral
# ------------------------------------------------------------------

# z of the median of the smallest of n standard normal draws
proc budget::median_minimum_z {n} {
    set target [expr {log(1.0 - pow(0.5, 1.0 / $n))}]
    set low -40.0
    set high 0.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($low + $high) / 2.0}]
        if {[log_upper [expr {-$mid}]] < $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc budget::fit {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a fit needs two values or more, not $n"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($n - 1))}]]
}

# log of the failure probability of one group. Read of 1 gives +D1 at
# the amplifier, read of 0 gives -D0; each is the weakest of n cells.
# The group fails where the offset reaches the weakest positive or the
# weakest negative differential. The integral over the offset runs over
# every fitted mean +/- span sigma (the offset's, +D1's and -D0's), so
# that it holds the region where the offset meets a differential; the
# offset mass outside is counted as failure, an upper bound far below
# the figure. With the offset's range alone, that mass (1.8e-33 a group
# at 12 sigma) was the whole figure at every corner.
proc budget::log_group_failure {one zero offset n} {
    variable span
    variable intervals
    lassign $one mean1 sigma1
    lassign $zero mean0 sigma0
    lassign $offset mean sigma
    foreach value [list $sigma1 $sigma0 $sigma] {
        if {!($value > 0)} {
            error "a spread must be positive: $value"
        }
    }
    set low [expr {min($mean - $span * $sigma, -($mean0 + $span * $sigma0))}]
    set high [expr {max($mean + $span * $sigma, $mean1 + $span * $sigma1)}]
    set width [expr {($high - $low) / $intervals}]
    set log_norm [expr {-0.5 * log(2.0 * acos(-1)) - log($sigma)}]
    set total -Inf
    for {set i 0} {$i <= $intervals} {incr i} {
        set v [expr {$low + $i * $width}]
        set weight [expr {($i == 0 || $i == $intervals) ? 1.0 : (($i % 2) ? 4.0 : 2.0)}]
        set exponent [log_add [log_neg_log_upper [expr {($v - $mean1) / $sigma1}]] \
                              [log_neg_log_upper [expr {(-$v - $mean0) / $sigma0}]]]
        set exponent [expr {log($n) + $exponent}]
        if {$exponent < -30} {
            set log_fail $exponent
        } elseif {$exponent > 5} {
            set log_fail [expr {-exp(-exp($exponent))}]
        } else {
            set log_fail [expr {log(-[expm1 [expr {-exp($exponent)}]])}]
        }
        set term [expr {log($weight) + $log_norm - 0.5 * (($v - $mean) / $sigma) ** 2 + $log_fail}]
        set total [log_add $total $term]
    }
    set total [expr {$total + log($width / 3.0)}]
    set below [expr {[log_erfc [expr {($mean - $low) / ($sigma * sqrt(2.0))}]] - log(2.0)}]
    set above [expr {[log_erfc [expr {($high - $mean) / ($sigma * sqrt(2.0))}]] - log(2.0)}]
    return [log_add $total [log_add $below $above]]
}

# log of the macro failure, -expm1(groups log1p(-p)), from log p
proc budget::log_macro_failure {log_group groups} {
    if {$log_group < -700} {
        return [expr {log($groups) + $log_group}]
    }
    set p [expr {exp($log_group)}]
    if {$p >= 1.0} {
        return 0.0
    }
    return [expr {log(-[expm1 [expr {$groups * [log1p [expr {-$p}]]}]])}]
}

# Figures of the budget from the cell currents (A), T_SE (s), C_BL (F),
# the differential at the amplifier's input when the timing column's
# amplifier fires on a stored 1 (V), the timing cell's own read current
# at the cells' bias (A), and the offsets (V).
#
# Each cell's differential is the timing read's, scaled by the cell's
# read current against the timing cell's: dv = I x dv_fire / I_timing.
# The timing cell is one mismatch draw, and scaling by its own current
# takes its draw out of every differential, so that the spread comes
# from the 256 cells and the 40 amplifiers alone. Scaled by the mean
# current instead, the two samples' dv_fire differed by 10 to 16% at
# every corner (CI run of ba5d3c9). The estimate I x T_SE / C_BL, with
# the current at its static bias, leaves out the word line's rise, the
# fall of the current as the line drops and the mux between line and
# input; its ratio to dv_fire is printed as line_ratio. Read-0 cells
# take the same scale: bl_diff reads 149 to 201 mV for a stored 0
# against 145 to 170 mV for a stored 1 at sf (scratch run, 8 samples,
# on the sources of 6898a97), so their differentials are taken on the
# low side.
proc budget::evaluate {read1 read0 t_se c_bl dv_fire i_timing offsets} {
    variable group_cells
    variable groups
    if {!($t_se > 0) || !($c_bl > 0)} {
        error "T_SE and C_BL must be positive: $t_se s, $c_bl F"
    }
    if {!($dv_fire > 0)} {
        error "the timing read of a stored 1 gave $dv_fire V at the amplifier's input, not a positive differential"
    }
    if {!($i_timing > 0)} {
        error "the timing cell's read current is $i_timing A, not positive"
    }
    lassign [fit $read1] current1 spread1
    lassign [fit $read0] current0 spread0
    set scale [expr {$dv_fire / $i_timing}]
    set line_ratio [expr {$dv_fire / ($i_timing * $t_se / $c_bl)}]
    lassign [fit $offsets] vos_mean vos_sigma
    set one [list [expr {$current1 * $scale}] [expr {$spread1 * $scale}]]
    set zero [list [expr {$current0 * $scale}] [expr {$spread0 * $scale}]]
    set log_group [log_group_failure $one $zero [list $vos_mean $vos_sigma] $group_cells]
    set log_macro [log_macro_failure $log_group $groups]
    set z [median_minimum_z $group_cells]
    set median1 [expr {[lindex $one 0] + $z * [lindex $one 1]}]
    set median0 [expr {[lindex $zero 0] + $z * [lindex $zero 1]}]
    set weakest [expr {min($median1, $median0)}]
    return [dict create \
        log10_p_fail [expr {$log_macro / log(10.0)}] \
        i_read1_ua [expr {$current1 * 1e6}] sigma_read1_ua [expr {$spread1 * 1e6}] \
        i_read0_ua [expr {$current0 * 1e6}] sigma_read0_ua [expr {$spread0 * 1e6}] \
        dv_mean1_mv [expr {[lindex $one 0] * 1e3}] dv_mean0_mv [expr {[lindex $zero 0] * 1e3}] \
        dv_weakest_mv [expr {$weakest * 1e3}] \
        spread1_pct [expr {100.0 * $spread1 / $current1}] \
        spread0_pct [expr {100.0 * $spread0 / $current0}] \
        vos_mean_mv [expr {$vos_mean * 1e3}] vos_sigma_mv [expr {$vos_sigma * 1e3}] \
        t_se_ps [expr {$t_se * 1e12}] c_bl_ff [expr {$c_bl * 1e15}] \
        i_timing_ua [expr {$i_timing * 1e6}] \
        dv_fire_mv [expr {$dv_fire * 1e3}] line_ratio $line_ratio]
}

# p_fail printed from its log; a figure below the smallest double stops
# the run rather than print 0
proc budget::p_fail_text {log10} {
    if {$log10 < -307} {
        error "p_fail underflows a double: log10_p_fail = $log10"
    }
    set mantissa_exponent [expr {floor($log10)}]
    set mantissa [expr {pow(10.0, $log10 - $mantissa_exponent)}]
    return [format "%.4fe%+d" $mantissa [expr {int($mantissa_exponent)}]]
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc budget::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The circuit of bench/bl_diff.sp from its supply to its first
# .nodeset, on the supply VDDT. VDDT is up in the first step only, so
# that in the later steps the timing column, the cells and the chain
# rest at 0 V and their operating point costs nothing. VDDT rises in
# the first 100 ps and pulses the chain on its way up, and the lines
# overshoot and settle by about 1.5 ns, so the word-line start is moved
# to 1.25 ns. A first cut started it at 250 ps: the word line then rose
# 110 ps after the replica line, against 25 to 47 ps in bl_diff, and
# the differential at firing was 71 and 111 mV at sf against
# bl_diff's 145 to 170 mV. Bringing VDDT up from the operating point
# instead cost 350 to 411 s a run at sf, in gmin and source stepping
# that failed (scratch runs, design notes, section 10.7).
proc budget::timing_part {text} {
    set lines [split $text "\n"]
    set first [lsearch -exact $lines "* supply and stimulus"]
    set last [lsearch -regexp $lines {^\.nodeset }]
    if {$first < 0 || $last < $first} {
        error "bl_diff.sp has no supply section ahead of its .nodeset"
    }
    set found {}
    set result {}
    foreach line [lrange $lines $first [expr {$last - 1}]] {
        if {[regexp {^(vdd|vhigh|vact)\s} $line -> name]} {
            lappend found $name
            switch $name {
                vdd   { continue }
                vhigh { lappend result "vhigh high 0 pwl(0 0 100p {vdd})" }
                vact  { lappend result "vact act_src 0 pwl(0 0 1250p 0 1300p {vdd})" }
            }
            continue
        }
        if {[string match "\\**" $line] || [string trim $line] eq ""} {
            lappend result $line
            continue
        }
        set words {}
        foreach word [split $line " "] {
            lappend words [expr {$word eq "vdd" ? "vddt" : $word}]
        }
        lappend result [join $words " "]
    }
    if {[lsort $found] ne {vact vdd vhigh}} {
        error "bl_diff.sp lacks one of its sources vdd, vhigh and vact"
    }
    return [join $result "\n"]
}

# The stored data of bl_diff.sp's column with 'stored' at 1: cell 5,
# which the timing read selects, holds 1 and the other fifteen hold 0,
# so that their leakage works against the read. Without it the cells
# came up from the operating point in no chosen state.
proc budget::timing_ic {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.ic v\(xcol\.xcell\d+\.q\)=} $line]} {
            lappend result [string map {stored 1} $line]
        }
    }
    if {[llength $result] != 16} {
        error "bl_diff.sp holds [llength $result] of the 16 .ic lines of its column"
    }
    return [join $result "\n"]
}

proc budget::cell_lines {} {
    variable cells
    variable read_drop
    set lines {}
    lappend lines "vwlc cwl 0 pwl(0 0 100p {vdd})"
    lappend lines "vrb  rb  0 pwl(0 0 100p {vdd} 150p {vdd} 170p 0 250p 0 270p {vdd - $read_drop})"
    lappend lines "vrbb rbb 0 pwl(0 0 100p {vdd} 250p {vdd} 270p {vdd - $read_drop}\
        400p {vdd - $read_drop} 420p 0 500p 0 520p {vdd - $read_drop})"
    for {set k 0} {$k < $cells} {incr k} {
        lappend lines "xcell$k cbl$k cblb$k cwl vddt 0 bitcell"
        lappend lines "vread$k rb cbl$k 0"
        lappend lines "vreadb$k rbb cblb$k 0"
    }
    return [join $lines "\n"]
}

proc budget::amplifier_lines {} {
    variable amplifiers
    set lines {}
    # Each slice stands as in bench/offset.sp, whose offsets are the
    # row offset_sigma, but behind a lumped line in place of a column, so
    # that 40 of them fit one deck: SAE from its own sg13g2_buf_2, the
    # step on a 2 fF coupling capacitor, and on each line the 10 fF wire
    # of column.spice and the drains of its 16 access devices (0.20/0.13,
    # as in the bitcell) with their word lines low. Each output carries
    # the gates of the output latch's first stage, 1.0/0.13 and
    # 0.5/0.13. Its offset sigma came to 5.8 to 7.4 mV over the corners
    # against offset's 5.6 to 7.4 mV (CI run of ba5d3c9).
    lappend lines "vsae sae_in 0 pwl(0 0 100p 0 150p {vdd})"
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend lines "xsae$i sae$i sae_in vdd 0 sg13g2_buf_2"
        lappend lines "vk$i  k$i  0 pwl(0 0 1n 0)"
        lappend lines "vkb$i kb$i 0 pwl(0 0 1n 0)"
        lappend lines "xck$i  k$i  abl$i  cparasitic C=2f"
        lappend lines "xckb$i kb$i ablb$i cparasitic C=2f"
        lappend lines "xwire$i  abl$i  0 cparasitic C=10f"
        lappend lines "xwireb$i ablb$i 0 cparasitic C=10f"
        lappend lines "xidle$i  abl$i  0 vdd 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=16"
        lappend lines "xidleb$i ablb$i 0 vdd 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=16"
        lappend lines "xamp$i abl$i ablb$i vdd vdd vdd vdd vdd vdd 0 vdd vdd\
            0 vdd vdd vdd 0 0 0 0 sae$i so$i sob$i vdd 0 sense_slice"
        lappend lines "xso_p$i  vdd so$i  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1"
        lappend lines "xso_n$i  0   so$i  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
        lappend lines "xsob_p$i vdd sob$i vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1"
        lappend lines "xsob_n$i 0   sob$i 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
        lappend lines ".ic v(abl$i)={vdd} v(ablb$i)={vdd}"
        lappend lines ".nodeset v(xamp$i.xamp_int1)={vdd - 0.003} v(xamp$i.xamp_int2)={vdd - 0.003}\
            v(xamp$i.xamp_tail)={vdd - 0.065}"
    }
    set terms {}
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend terms "u(abs(v(so$i) - v(sob$i)) - {0.8*vdd})"
    }
    lappend lines "bdecided decided 0 v = [join $terms " + "]"
    return [join $lines "\n"]
}

# Column of bl_diff.sp's selected column for C_BL: its word lines low,
# its precharge released at 100 ps, and a test current drawn from BL
# from 300 ps
proc budget::capacitance_lines {} {
    variable test_amps
    return [join [list \
        "vcpre cpre_n 0 pwl(0 0 100p 0 120p {vdd})" \
        "xccol ccbl ccblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column" \
        "xcpre ccbl ccblb cpre_n vdd precharge" \
        "xcmux0 ccbl ccblb csbl csblb 0 vdd 0 0 vdd 0 colmux" \
        "xcmux1 vdd vdd csbl csblb 0 vdd vdd 0 vdd 0 colmux" \
        "xcmux2 vdd vdd csbl csblb 0 vdd vdd 0 vdd 0 colmux" \
        "xcmux3 vdd vdd csbl csblb 0 vdd vdd 0 vdd 0 colmux" \
        "xcamp csbl csblb 0 cpre_n cso csob vdd 0 sense_amp" \
        "xcwire_sbl  csbl  0 cparasitic C=12.7f" \
        "xcwire_sblb csblb 0 cparasitic C=13.2f" \
        "xcwire_bl   ccbl  0 cparasitic C=2.1f" \
        "xcwire_blb  ccblb 0 cparasitic C=2.8f" \
        "itest ccbl 0 pwl(0 0 300p 0 320p $test_amps 600p $test_amps 620p 0)" \
        ".nodeset v(xcamp.int1)={vdd - 0.003} v(xcamp.int2)={vdd - 0.003} v(xcamp.tail)={vdd - 0.065}" \
        [checkerboard_ic xccol]] "\n"]
}

proc budget::checkerboard_ic {column} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        set high [expr {$row % 2 ? "0" : "{vdd}"}]
        set low [expr {$row % 2 ? "{vdd}" : "0"}]
        lappend lines ".ic v($column.xcell$row.q)=$high v($column.xcell$row.qb)=$low"
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------

proc budget::read_saves {} {
    variable cells
    set names {vdd active rwl sae_rd sbl sblb csbl csblb}
    for {set k 0} {$k < $cells} {incr k} {
        lappend names vread$k#branch vreadb$k#branch
    }
    return "save [join $names]"
}

proc budget::offset_saves {} {
    variable amplifiers
    set names {vdd decided}
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend names so$i sob$i abl$i ablb$i
    }
    return "save [join $names]"
}

# The read deck's one transient: T_SE, C_BL and the cell currents. A
# failed measure keeps -1 and stops the run.
proc budget::read_control {} {
    return [join [list ".control" "set num_threads=1" [read_saves] "tran 20p 3n 0 50p" \
        {*}[first_step_lines] ".endc"] "\n"]
}

# The probe deck holds the timing column's lines at the cells' read bias
# and word line 5 high, and reads the timing cell's current on BLB, where
# the cells' read-1 currents are read
proc budget::probe_control {} {
    return [join [list ".control" "set num_threads=1" "save vprobe_blb#branch" \
        "tran 20p 1.5n 0 50p" "let i_before = -99" "let i_after = -99" \
        "meas tran i_before find i(vprobe_blb) at=750p" \
        "meas tran i_after find i(vprobe_blb) at=1.4n" \
        "if (i_before eq -99) or (i_after eq -99)" \
        "  echo \"error: the timing cell's current was not read\"" "  quit 1" "end" \
        "let i_timing = i_after - i_before" \
        "echo \"i_timing = \$&i_timing\"" ".endc"] "\n"]
}

# ACTIVE stays low, so the decoder, replica and chain stay at rest and
# the precharge stays on. The probe's sources take the lines to the
# cells' read bias at 300 ps and word line 5 high at 800 ps, against the
# word-line driver, and the timing cell's current is the rise of the
# current that holds BLB, since the precharge draws the same before and
# after at the same line voltage. Holding PRE_N high against its driver
# instead took 7,300 iterations for 1.5 ns, against 500 (scratch runs of
# the budget at typ).
proc budget::probe_lines {} {
    variable read_drop
    return [join [list \
        "vbias_bl  bias_bl  0 pwl(0 0 100p {vdd} 300p {vdd} 400p {vdd - $read_drop})" \
        "vbias_blb bias_blb 0 pwl(0 0 100p {vdd} 300p {vdd} 400p {vdd - $read_drop})" \
        "vprobe_bl  bias_bl  bl  0" \
        "vprobe_blb bias_blb blb 0" \
        "vprobe_wl  wl5 0 pwl(0 0 800p 0 900p {vdd})"] "\n"]
}

# Figures of the read deck: T_SE, C_BL and the cell currents
proc budget::first_step_lines {} {
    variable cells
    variable test_amps
    set lines {}
    lappend lines "let half = v(vdd)\[0\]/2"
    lappend lines "let t_active = -1" "let t_rwl = -1" "let t_fire = -1" "let t_low = -1" "let t_high = -1"
    # VDDT comes up at 100 ps and can pulse the chain, so the edges are
    # taken after the control's active rises from 1.25 ns
    lappend lines "meas tran t_active when v(active)=\$&half rise=1 from=1.2n"
    lappend lines "meas tran t_rwl when v(rwl)=\$&half rise=1 from=\$&t_active"
    lappend lines "meas tran t_fire when v(sae_rd)=\$&half rise=1 from=\$&t_active"
    lappend lines "let apart = v(csblb) - v(csbl)"
    lappend lines "meas tran t_low when apart=0.02 rise=1 from=300p"
    lappend lines "meas tran t_high when apart=0.1 rise=1 from=300p"
    lappend lines "if (t_active lt 0) or (t_rwl lt 0) or (t_fire lt 0) or (t_low lt 0) or (t_high lt 0)"
    lappend lines "  echo \"error: an edge of the timing or C_BL run was not found\""
    lappend lines "  quit 1"
    lappend lines "end"
    # The timing column's cell 5 holds 1, so SBL stays high and SBLB
    # falls; a differential that cannot be read keeps -99 and stops the
    # run in the parser
    lappend lines "let dv_fire = -99" "let diff_fire = v(sbl) - v(sblb)"
    lappend lines "meas tran dv_fire find diff_fire at=\$&t_fire"
    lappend lines "echo \"dv_fire = \$&dv_fire\""
    lappend lines "let t_se = t_fire - t_rwl"
    lappend lines "let c_bl = $test_amps*(t_high - t_low)/0.08"
    lappend lines "echo \"t_se = \$&t_se\"" "echo \"c_bl = \$&c_bl\""
    # Read of 0 at 390 ps, after the write of 0; read of 1 at 700 ps
    lappend lines "let k0 = mean(time le 390p)*length(time) - 1"
    lappend lines "let k1 = mean(time le 700p)*length(time) - 1"
    for {set k 0} {$k < $cells} {incr k} {
        lappend lines "let x = vread$k#branch\[k0\]" "let y = vreadb$k#branch\[k1\]"
        lappend lines "echo \"cell $k \$&x \$&y\""
    }
    return $lines
}

# The offset deck: one transient a bisection step for all 40 amplifiers
proc budget::offset_control {} {
    variable amplifiers
    variable steps
    variable range
    variable ratio
    set lines {}
    lappend lines ".control" "set num_threads=1" [offset_saves]
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend lines "set low$i = -$range" "set high$i = $range"
        lappend lines "set seen_low$i = 0" "set seen_high$i = 0"
    }
    lappend lines "set undecided = 0"
    lappend lines "let step = 0" "while step lt $steps"

    # Steps on the coupling capacitors, as in bench/offset.sp
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend lines "let mid = (\$low$i + \$high$i)/2" "set mid$i = \"\$&mid\""
        lappend lines "let height = mid/$ratio"
        lappend lines "let drop = (height lt 0)*height" "let dropb = (height gt 0)*(-height)"
        lappend lines "alter @vk$i\[pwl\] = \[ 0 0 40p 0 60p \$&drop \]"
        lappend lines "alter @vkb$i\[pwl\] = \[ 0 0 40p 0 60p \$&dropb \]"
    }
    lappend lines "stop when v(decided) > [expr {$amplifiers - 0.5}]"
    lappend lines "tran 20p 3n 0 50p" "delete all"

    # Decisions on the sign of SO - SOB at the last point
    lappend lines "let last = length(time) - 1"
    lappend lines "let k = mean(time le 100.5p)*length(time) - 1"
    lappend lines "let full = 0.8*v(vdd)\[last\]"
    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend lines "let sense = so$i\[last\] - sob$i\[last\]"
        lappend lines "let seen = abl$i\[k\] - ablb$i\[k\]"
        lappend lines "let undecided = \$undecided + (abs(sense) lt full)" "set undecided = \"\$&undecided\""
        lappend lines "if sense gt 0"
        lappend lines "  set high$i = \$mid$i" "  set seen_high$i = \"\$&seen\""
        lappend lines "else"
        lappend lines "  set low$i = \$mid$i" "  set seen_low$i = \"\$&seen\""
        lappend lines "end"
    }
    lappend lines "destroy all" "let step = step + 1" "end"

    for {set i 0} {$i < $amplifiers} {incr i} {
        lappend lines "echo \"amplifier $i \$low$i \$high$i \$seen_low$i \$seen_high$i\""
    }
    lappend lines "echo \"undecided = \$undecided\""
    lappend lines "rusage totiter tranpoints"
    lappend lines ".endc"
    return [join $lines "\n"]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# The budget runs three decks on the sample's seed. The read deck holds
# the timing column of bench/bl_diff.sp, the C_BL column and the 256
# cells, and the probe deck the same devices in the same order, so that
# each draws the same mismatch; the probe reads the timing cell's own
# current at the cells' bias. The offset deck holds the 40 amplifiers.
# Apart, the offset steps no longer carry the cells and the timing
# column, which took about half the devices of the one deck before.

proc budget::includes {header netlist root} {
    set cells [read_text $netlist]
    set includes [list ".include $header" ".include $netlist" \
        ".include [file join $root netlist column.spice]" \
        ".include [file join $root netlist rowdec.spice]"]
    if {![regexp -line {^\.subckt sense_slice } $cells]} {
        lappend includes ".include [file join $root netlist sense_slice.spice]"
    }
    return $includes
}

proc budget::read_circuit {root} {
    set bl_diff [read_text [file join $root bench bl_diff.sp]]
    return [list ".options method=gear klu noopiter gminfactor=1000" \
        "vdd  vdd  0 {vdd}" "vddt vddt 0 pwl(0 0 100p {vdd})" \
        [timing_part $bl_diff] [timing_ic $bl_diff] [capacitance_lines] [cell_lines]]
}

proc budget::read_deck {header netlist root} {
    return [join [list "* budget read" {*}[includes $header $netlist $root] \
        {*}[read_circuit $root] [read_control] ".end"] "\n"]
}

proc budget::probe_deck {header netlist root} {
    set circuit [read_circuit $root]
    set timing [lindex $circuit 3]
    foreach node {bl blb wl5} {
        if {![regexp "\\s$node\\s" $timing]} {
            error "the timing part has no node $node to hold"
        }
    }
    set rest [string map {"vact act_src 0 pwl(0 0 1250p 0 1300p {vdd})" "vact act_src 0 0"} $timing]
    if {$rest eq $timing} {
        error "the timing part has no ACTIVE source to hold low"
    }
    lset circuit 3 $rest
    return [join [list "* budget probe" {*}[includes $header $netlist $root] \
        {*}$circuit [probe_lines] [probe_control] ".end"] "\n"]
}

# The amplifiers draw on the sample's seed plus 7919, so that they do not
# repeat the mismatch that the read deck's first devices draw. The
# header is copied in with its seed changed: a second .option seed after
# it left the draws as they were (scratch runs of the budget at typ).
proc budget::offset_deck {header netlist root} {
    set cells [read_text $netlist]
    set amplifiers [amplifier_lines]
    if {![string match "*xamp_int1*" $cells]} {
        # the schematic slice names the amplifier's nodes one level down
        set amplifiers [string map {.xamp_ .xamp.} $amplifiers]
    }
    set header_text [read_text $header]
    if {[regexp -line {^\.option seed=(\d+)} $header_text -> value]} {
        set header_text [regsub -line {^\.option seed=\d+.*$} $header_text \
                             ".option seed=[expr {$value + 7919}]"]
    }
    set includes [lrange [includes $header $netlist $root] 1 end]
    return [join [list "* budget offsets" [string trimright $header_text] {*}$includes \
        ".options method=gear klu noopiter gminfactor=1000" "vdd vdd 0 {vdd}" \
        $amplifiers [offset_control] ".end"] "\n"]
}

# ------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------

# The simulator's printout: cell currents, offsets, T_SE and C_BL.
# Every count and every number is checked, so that a cut or garbled
# output stops the budget.
proc budget::parse {output} {
    variable cells
    variable amplifiers
    variable range
    set read1 {}
    set read0 {}
    set offsets {}
    set figures [dict create]
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {[string match "error:*" $line]} {
            error $line
        }
        if {[regexp {^cell (\d+) (\S+) (\S+)$} $line -> index zero one]} {
            foreach value [list $zero $one] {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "cell $index: unreadable read current $value"
                }
            }
            if {$index != [llength $read0]} {
                error "cell $index out of order"
            }
            lappend read0 $zero
            lappend read1 $one
        } elseif {[regexp {^amplifier (\d+) (\S+) (\S+) (\S+) (\S+)$} $line -> index low high seen_low seen_high]} {
            foreach value [list $low $high $seen_low $seen_high] {
                if {![string is double -strict $value]} {
                    error "amplifier $index: unreadable figure $value"
                }
            }
            if {$index != [llength $offsets]} {
                error "amplifier $index out of order"
            }
            # A search that never turned at one end has no reading on
            # that side: the offset lies beyond the search
            if {$low <= -$range * 0.999 || $high >= $range * 0.999} {
                error [format "amplifier %d: its offset lies beyond the search of plus or minus %.0f mV" \
                    $index [expr {$range * 1e3}]]
            }
            if {!($seen_low < $seen_high)} {
                error "amplifier $index: the lines read $seen_low and $seen_high across its decision"
            }
            lappend offsets [expr {($seen_low + $seen_high) / 2.0}]
        } elseif {[regexp {^(t_se|c_bl|dv_fire|i_timing|undecided) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable $name: $value"
            }
            dict set figures $name $value
        }
    }
    if {[llength $read0] != $cells} {
        error "[llength $read0] of $cells cell currents in the output"
    }
    if {[llength $offsets] != $amplifiers} {
        error "[llength $offsets] of $amplifiers offsets in the output"
    }
    foreach name {t_se c_bl dv_fire i_timing undecided} {
        if {![dict exists $figures $name]} {
            error "no $name in the output"
        }
    }
    if {[dict get $figures undecided] > 0} {
        error "[dict get $figures undecided] amplifier decisions below 0.8 VDD"
    }
    dict set figures read1 $read1
    dict set figures read0 $read0
    dict set figures offsets $offsets
    return $figures
}

# CPU seconds of this process and its finished children
proc budget::cpu_seconds {} {
    return [process_cpu_seconds /proc [pid] [exec getconf CLK_TCK]]
}

# One deck run in the folder; its notes on stderr go to a file of their
# own, since they can land inside a printed line
proc budget::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set errors [file join $folder $name.err]
    set failed [catch {exec stdbuf -oL ngspice -b $deck 2> $errors} output]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        set said [lsearch -inline [split $output "\n"] "error:*"]
        if {$said ne ""} {
            error $said
        }
        error "ngspice failed on $name.sp: [lrange [split $output "\n"] end-4 end]"
    }
    # A bisection step whose transient fails leaves its decisions to
    # what the plot holds, and the run goes on, so ngspice's notes are
    # read for a failed analysis
    set failures [spice_analysis_failures [read_text $errors]]
    if {[llength $failures] > 0} {
        error "ngspice on $name.sp: [lindex $failures 0]"
    }
    return $output
}

proc budget::run {header netlist root folder} {
    set output ""
    foreach name {read probe offset} {
        append output [run_deck $folder budget_$name [${name}_deck $header $netlist $root]] "\n"
    }
    return [parse $output]
}

proc budget::report {figures} {
    set result [evaluate [dict get $figures read1] [dict get $figures read0] \
        [dict get $figures t_se] [dict get $figures c_bl] [dict get $figures dv_fire] \
        [dict get $figures i_timing] [dict get $figures offsets]]
    set lines {}
    lappend lines "p_fail = [p_fail_text [dict get $result log10_p_fail]]"
    lappend lines [format "log10_p_fail = %.4f" [dict get $result log10_p_fail]]
    foreach {name digits} {
        i_read1_ua 3 sigma_read1_ua 3 i_read0_ua 3 sigma_read0_ua 3
        dv_mean1_mv 2 dv_mean0_mv 2 dv_weakest_mv 2 spread1_pct 2 spread0_pct 2
        vos_mean_mv 3 vos_sigma_mv 3 t_se_ps 1 c_bl_ff 2 dv_fire_mv 2 i_timing_ua 3 line_ratio 3
    } {
        lappend lines [format "%s = %.${digits}f" $name [dict get $result $name]]
    }
    return $lines
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "error: $name is not set"
            exit 1
        }
    }
    if {[catch {
        set figures [budget::run $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [pwd] \
            $::env(SIGNOFF_DIR)]
        set lines [budget::report $figures]
    } message]} {
        # The CPU spent still counts in the run's sum, since a planted
        # fault can make a run fail on purpose
        puts stderr "error: $message"
        puts [format "cpu_s = %.2f" [budget::cpu_seconds]]
        exit 1
    }
    puts [join $lines "\n"]
    puts [format "cpu_s = %.2f" [budget::cpu_seconds]]
}
