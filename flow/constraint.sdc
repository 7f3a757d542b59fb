# ------------------------------------------------------------------
# constraint.sdc  timing constraints of the control
# ------------------------------------------------------------------

current_design ctrl

set period 5.0

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

create_clock -name CLK -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

set inputs [get_ports {CE WE RST_N A[*] D[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# The benches change every pin half a period before the clock edge
set_input_delay -clock CLK [expr {$period / 2}] $inputs

# SAE_RD and WDONE clear the active flop asynchronously through done. SAE_RD
# rises 1.3 to 2.0 ns after the clock edge over the corners and falls before
# 4.5 ns. WDONE rises later, on the chain's write tap, and fell 4.51 ns after
# the edge at slow. Each window below holds both edges. The fall is timed as
# recovery at the active flop. The clear really ends earlier, when
# active_delayed falls, but the check also keeps a late return from clearing
# the next cycle.
set_input_delay -clock CLK -min 1.3 [get_ports {SAE_RD WDONE}]
set_input_delay -clock CLK -max 4.5 [get_ports SAE_RD]
set_input_delay -clock CLK -max 4.6 [get_ports WDONE]

# RWL, the replica word line, gates precharge combinationally. It follows
# active, so it never moves before the edge, and it falls before SAE_RD.
set_input_delay -clock CLK -min 0.0 [get_ports RWL]
set_input_delay -clock CLK -max 4.5 [get_ports RWL]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# The outputs drive the decoder, precharge and mux, which take them in the
# next cycle. Their timing within the cycle is closed on transistors in the
# benches, so only settling before the next edge is checked here.
set_output_delay -clock CLK -max 0.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Gates and wire behind each output (pF)
set_load 0.130 [get_ports PRE_N]
set_load 0.028 [get_ports {WLEN RWLEN}]
set_load 0.020 [get_ports {RSEL_N[*]}]
set_load 0.025 [get_ports {WSEL[*]}]
set_load 0.010 [get_ports {RA[*] WDATA[*] RD}]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
