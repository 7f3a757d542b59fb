# ------------------------------------------------------------------
# logic_bench.tcl  self-checking bench of the control around the model
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] logic_sim.tcl]

logic_main logic_bench {model/logic_bench.sv model/zapsen_model.sv rtl/ctrl.sv} {failures cycles}
