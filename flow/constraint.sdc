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

set inputs [get_ports {CE WE RST_N D[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# The benches change every pin half a period before the clock edge
set_input_delay -clock CLK [expr {$period / 2}] $inputs

# COLUMN comes from the address latches, which pass A while CLK is low
# once the access has ended, at the latest with A itself
set_input_delay -clock CLK [expr {$period / 2}] [get_ports {COLUMN[*]}]

# SAE_RD and WDONE clear the active flop asynchronously through done. SAE_RD
# rises 1.3 to 2.0 ns after the clock edge over the corners and falls before
# 4.5 ns. WDONE rises later, on the chain's write tap, and fell 4.51 ns after
# the edge at slow. Each window below holds both edges. The fall is timed as
# recovery at the active flop. The clear really ends earlier, when ACTIVE
# falls, but the check also keeps a late return from clearing the next
# cycle.
set_input_delay -clock CLK -min 1.3 [get_ports {SAE_RD WDONE}]
set_input_delay -clock CLK -max 4.5 [get_ports SAE_RD]
set_input_delay -clock CLK -max 4.6 [get_ports WDONE]

# ACTIVE is the flag after its transistor driver. It rises 0.2 to 0.6 ns
# after the edge, and falls only after done, so the release of the clear
# that its fall times is no earlier than SAE_RD.
set_input_delay -clock CLK -rise -min 0.2 [get_ports ACTIVE]
set_input_delay -clock CLK -rise -max 0.6 [get_ports ACTIVE]
set_input_delay -clock CLK -fall -min 1.3 [get_ports ACTIVE]
set_input_delay -clock CLK -fall -max 4.5 [get_ports ACTIVE]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# The outputs drive the decoder, precharge and mux, which take them in the
# next cycle. Their timing within the cycle is closed on transistors in the
# benches, so only settling before the next edge is checked here.
set_output_delay -clock CLK -max 0.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Gates and wire behind each output (pF): the transistor drivers of
# ACTIVE, RD and the read selects, and the slices' write mux and drivers
set_load 0.002 [get_ports {ACCESS WRITE READ_COLUMN[*]}]
set_load 0.025 [get_ports {WSEL[*]}]
set_load 0.010 [get_ports {WDATA[*]}]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
