* Zapsen standby: clock stopped, CE low
* ------------------------------------------------------------------
* standby.sp  leakage of the idle macro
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

* inputs held low through kit buffers, reset released at 2 ns
vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})
xbuf_rst RST_N rst_source vddb 0 sg13g2_buf_1
xbuf_clk CLK   0          vddb 0 sg13g2_buf_1
xbuf_ce  CE    0          vddb 0 sg13g2_buf_1
xbuf_we  WE    0          vddb 0 sg13g2_buf_1
xbuf_a0  A0    0          vddb 0 sg13g2_buf_1
xbuf_a1  A1    0          vddb 0 sg13g2_buf_1
xbuf_a2  A2    0          vddb 0 sg13g2_buf_1
xbuf_a3  A3    0          vddb 0 sg13g2_buf_1
xbuf_a4  A4    0          vddb 0 sg13g2_buf_1
xbuf_a5  A5    0          vddb 0 sg13g2_buf_1
xbuf_d0  D0    0          vddb 0 sg13g2_buf_1
xbuf_d1  D1    0          vddb 0 sg13g2_buf_1
xbuf_d2  D2    0          vddb 0 sg13g2_buf_1
xbuf_d3  D3    0          vddb 0 sg13g2_buf_1

.include $ROOT/bench/include/start.hold

* mean current over the last 100 ns, after 100 ns to settle
.tran 100p 200n 0 1n

.control
set num_threads=1
.include $ROOT/bench/control/saves.ctl
run

.include $ROOT/bench/include/start.vec
let half         = v(vdd)[length(v(vdd)) - 1] / 2
let cell_errors  = 0
let start_errors = 0
let missing      = 0
.include $ROOT/bench/control/start.ctl

* cells still at the start pattern at the end
let check_time = 199.9e-9
let memory = memory_start
.include $ROOT/bench/control/cells.ctl
let cell_errors = cell_errors + cell_failures

let i_mean = -99
meas tran i_mean avg i(vdd) from=100n to=200n
let missing = missing + (i_mean eq -99)

if missing gt 0
  echo "error: $&missing measurements failed"
  quit 1
end

let i_leak_ua = -i_mean * 1e6
echo "cell_errors = $&cell_errors"
echo "start_errors = $&start_errors"

* a cell that lost its level, or a wrong start, voids the run
if cell_errors + start_errors eq 0
  echo "i_leak_ua = $&i_leak_ua"
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
