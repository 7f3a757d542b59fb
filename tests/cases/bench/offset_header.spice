* Stand-in header for the tests of scripts/offset.tcl: the supply only.
.param vdd = 1.2
