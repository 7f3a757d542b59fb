* Zapsen patterns: inverse checkerboard over all 64 words
* ------------------------------------------------------------------
* patterns_inverse.sp  inverse checkerboard over all 256 bits
* ------------------------------------------------------------------

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/rowdec.spice
* sense_slice is a cell of the configuration: signoff puts the extraction
* of its drawn layout in the cells file
.include $ROOT/build/ctrl/ctrl.spice
.include $ROOT/netlist/control.spice
.include $ROOT/netlist/zapsen.spice

* Both supplies rise from 0 V, so the operating point is all zeros and
* needs no search. Each corner of the ramp is a breakpoint, which kept
* standby at fast clear of "timestep too small" (design notes, 8.10).
vdd    vdd  0 pwl(0 0 0.250n {0.25*vdd} 0.500n {0.5*vdd} 0.750n {0.75*vdd} 1.000n {vdd})
vbench vddb 0 pwl(0 0 0.250n {0.25*vdd} 0.500n {0.5*vdd} 0.750n {0.75*vdd} 1.000n {vdd})

xdut CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 vdd 0 zapsen

* Q loads: a kit buffer and 10 fF of wire, on Q itself so that the access
* time and the supply charge include the wire
xload0 q_out0 Q0 vddb 0 sg13g2_buf_1
xload1 q_out1 Q1 vddb 0 sg13g2_buf_1
xload2 q_out2 Q2 vddb 0 sg13g2_buf_1
xload3 q_out3 Q3 vddb 0 sg13g2_buf_1
cwire0 Q0 0 10f
cwire1 Q1 0 10f
cwire2 Q2 0 10f
cwire3 Q3 0 10f

.options method=gear klu

.include $ROOT/bench/include/patterns_inverse.stim
.include $ROOT/bench/include/start.hold

.tran 10p 655n 0 50p

.control
set num_threads=1
.include $ROOT/bench/control/saves.ctl
run

.include $ROOT/bench/include/start.vec
.include $ROOT/bench/include/patterns_inverse.vec
.include $ROOT/bench/control/cycles.ctl

echo "bits_correct = $&bits_correct"
echo "t_access_ns = $&t_access_ns"
echo "read_errors = $&read_errors"
echo "q_changes = $&q_changes"
echo "cell_errors = $&cell_errors"
echo "start_errors = $&start_errors"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
