* Zapsen walk: eight words, costliest read, Q hold
* ------------------------------------------------------------------
* walk.sp  one-hot addresses, read energy and bit-line swing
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

.include $ROOT/bench/include/walk.stim
.include $ROOT/bench/include/start.hold

.tran 10p 110n 0 50p

.control
set num_threads=1
.include $ROOT/bench/control/saves.ctl
save v(xdut.BL0) v(xdut.BLB0)
run

.include $ROOT/bench/include/start.vec
.include $ROOT/bench/include/walk.vec
.include $ROOT/bench/control/cycles.ctl

* The read's energy is taken over its cycle, from its clock edge to the
* next. Its own address and WE changes, half a period earlier, fall in
* the write cycle before (seven falling D pins, about 0.06 pJ by the typ
* Liberty), and the next read's change of A0 falls inside.
let from = first_edge + costliest_cycle * period
let to   = from + period
let supply_charge = -99
meas tran supply_charge integ i(vdd) from=$&from to=$&to
let missing = missing + (supply_charge eq -99)
let e_read_pj = -supply_charge * 2 * half * 1e12

* The costliest read is of word 0, so bit 0 is on column 0
let bl_split = v(xdut.BL0) - v(xdut.BLB0)
let bl_swing = -99
meas tran bl_swing find bl_split when v(xdut.WL0)=$&half fall=1 td=$&from
let missing = missing + (bl_swing eq -99)
let bl_swing_mv = abs(bl_swing) * 1e3

if missing gt 0
  echo "error: $&missing measurements failed"
  quit 1
end

echo "bits_correct = $&bits_correct"
echo "e_read_pj = $&e_read_pj"
echo "bl_swing_mv = $&bl_swing_mv"
echo "read_errors = $&read_errors"
echo "q_changes = $&q_changes"
echo "cell_errors = $&cell_errors"
echo "start_errors = $&start_errors"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
