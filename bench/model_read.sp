* model_read
* ------------------------------------------------------------------
* model_read.sp  two reads of the whole macro, for the model's check
* ------------------------------------------------------------------

* scripts/model.tcl runs this deck beside the model. Word 2 (1111) is
* read at the edge at 5 ns and word 0 (0000) at 10 ns, so every Q rises
* and then falls. The macro starts from the fixed pattern of the
* whole-macro benches.

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/rowdec.spice
.include $ROOT/build/ctrl/ctrl.spice
.include $ROOT/netlist/control.spice
.include $ROOT/netlist/zapsen.spice

.options method=gear klu

* ------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------

* Both supplies rise from 0 V in four pieces, as in the whole-macro
* benches, so the operating point is all zeros.
vdd  vdd  0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd})
vddb vddb 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd})

xdut CLK CE WE RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 vdd 0 zapsen

* each Q drives a kit buffer and 10 fF of wire
xload0 q_out0 Q0 vddb 0 sg13g2_buf_1
xload1 q_out1 Q1 vddb 0 sg13g2_buf_1
xload2 q_out2 Q2 vddb 0 sg13g2_buf_1
xload3 q_out3 Q3 vddb 0 sg13g2_buf_1
cwire0 Q0 0 10f
cwire1 Q1 0 10f
cwire2 Q2 0 10f
cwire3 Q3 0 10f

* clock, reset and inputs through kit buffers; A1 falls half a period
* before the second edge
vclk clk_source 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})
va1  a1_source  0 pwl(0 {vdd} 7.475n {vdd} 7.525n 0)
xbuf_clk CLK   clk_source vddb 0 sg13g2_buf_4
xbuf_rst RST_N rst_source vddb 0 sg13g2_buf_1
xbuf_ce  CE    vddb       vddb 0 sg13g2_buf_1
xbuf_we  WE    0          vddb 0 sg13g2_buf_1
xbuf_a0  A0    0          vddb 0 sg13g2_buf_1
xbuf_a1  A1    a1_source  vddb 0 sg13g2_buf_1
xbuf_a2  A2    0          vddb 0 sg13g2_buf_1
xbuf_a3  A3    0          vddb 0 sg13g2_buf_1
xbuf_a4  A4    0          vddb 0 sg13g2_buf_1
xbuf_a5  A5    0          vddb 0 sg13g2_buf_1
xbuf_d0  D0    0          vddb 0 sg13g2_buf_1
xbuf_d1  D1    0          vddb 0 sg13g2_buf_1
xbuf_d2  D2    0          vddb 0 sg13g2_buf_1
xbuf_d3  D3    0          vddb 0 sg13g2_buf_1

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------

.include $ROOT/bench/include/start.hold

.tran 10p 15n 0 50p

.control
set num_threads=1
save CLK Q0 Q1 Q2 Q3 vdd xdut.SAE_RD xdut.BL2 xdut.BLB2 xdut.SO0 xdut.SOB0
+ xdut.xslice0.sbl xdut.xslice0.sblb xdut.WL0
run

* The read of word 2 raises every Q after the edge at 5 ns and the read
* of word 0 drops it after 10 ns. A crossing that is not found keeps -1.
let half = v(vdd)[length(v(vdd)) - 1]/2
let t_access = 0
let missing = 0
let bit_index = 0
while bit_index lt 4
  let t_rise = -1
  let t_fall = -1
  if bit_index eq 0
    meas tran t_rise trig v(CLK) val=$&half rise=1 td=4.8n targ v(Q0) val=$&half rise=1 td=5n
    meas tran t_fall trig v(CLK) val=$&half rise=1 td=9.8n targ v(Q0) val=$&half fall=1 td=10n
  end
  if bit_index eq 1
    meas tran t_rise trig v(CLK) val=$&half rise=1 td=4.8n targ v(Q1) val=$&half rise=1 td=5n
    meas tran t_fall trig v(CLK) val=$&half rise=1 td=9.8n targ v(Q1) val=$&half fall=1 td=10n
  end
  if bit_index eq 2
    meas tran t_rise trig v(CLK) val=$&half rise=1 td=4.8n targ v(Q2) val=$&half rise=1 td=5n
    meas tran t_fall trig v(CLK) val=$&half rise=1 td=9.8n targ v(Q2) val=$&half fall=1 td=10n
  end
  if bit_index eq 3
    meas tran t_rise trig v(CLK) val=$&half rise=1 td=4.8n targ v(Q3) val=$&half rise=1 td=5n
    meas tran t_fall trig v(CLK) val=$&half rise=1 td=9.8n targ v(Q3) val=$&half fall=1 td=10n
  end
  let missing = missing + (t_rise lt 0) + (t_fall lt 0)
  if t_rise gt t_access
    let t_access = t_rise
  end
  if t_fall gt t_access
    let t_access = t_fall
  end
  let bit_index = bit_index + 1
end
if missing gt 0
  echo "error: $&missing of the eight Q edges were not found"
  quit 1
end

* waveforms of bit 0's read for the datasheet's plots
wrdata read_wave.txt v(CLK) v(xdut.WL0) v(xdut.BL2) v(xdut.BLB2) v(xdut.xslice0.sbl)
+ v(xdut.xslice0.sblb) v(xdut.SAE_RD) v(xdut.SO0) v(xdut.SOB0) v(Q0)

let macro_access_ns = t_access*1e9
echo "macro_access_ns = $&macro_access_ns"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
