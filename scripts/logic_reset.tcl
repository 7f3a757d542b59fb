# ------------------------------------------------------------------
# logic_reset.tcl  reset test of the control in Icarus
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] logic_sim.tcl]

logic_main ctrl_reset_tb {model/ctrl_reset_tb.sv rtl/ctrl.sv} unknown_outputs
