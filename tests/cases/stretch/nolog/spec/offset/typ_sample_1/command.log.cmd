cd . && tclsh scripts/offset.tcl
