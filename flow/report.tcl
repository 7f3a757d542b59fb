# ------------------------------------------------------------------
# report.tcl  endpoint slacks of the routed control
# ------------------------------------------------------------------

set path $::env(REPORTS_DIR)/ctrl_timing.rpt
file delete $path

foreach corner {slow fast} {
    foreach delay {max min} {
        set channel [open $path a]
        puts $channel "== $corner $delay"
        close $channel
        report_checks -path_delay $delay -corner $corner -format end \
            -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $path
    }
}
