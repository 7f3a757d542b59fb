* model_sense
* ------------------------------------------------------------------
* model_sense.sp  bit-line capacitance and amplifier resolution
* ------------------------------------------------------------------

* scripts/model.tcl runs this deck for the model's C_BL and for the
* amplifier's resolution time against its input. The slice is held in
* its sensing state as in the offset bench: precharge off, column 0
* selected, the other three columns at VDD. The amplifiers fire from the
* replica and chain, so SAE_RD has the macro's edge.

.include $ROOT/netlist/column.spice

.options method=gear reltol=1e-4 klu

* ------------------------------------------------------------------
* Supply, firing and stimulus
* ------------------------------------------------------------------

vdd  vdd  0 {vdd}
vrd  rd   0 {vdd}
vfire fire_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbuf_fire active fire_source vdd 0 sg13g2_buf_2
xwlon active rd sae_early_n write_tap_n wlon vdd 0 wlon_driver
xreplica wlon rwl vdd 0 wl_replica
xchain rwl active rd sae_early_n sae sae_rd write_tap_n wdone vdd 0 sae_chain

* WLON's line: the inputs of the sixteen word-line drivers as gates, and
* 51 um of Metal2. The chain's taps run 15 um to the WLON driver.
xwlon_p  vdd wlon vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=16
xwlon_n  0   wlon 0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1 m=16
xw_wlon  wlon        0 cparasitic C=10f
xw_early sae_early_n 0 cparasitic C=3f
xw_tap   write_tap_n 0 cparasitic C=3f

* The differential is a step through 2 fF at the cell end of BLB, as in
* the offset bench, and C_BL is found from a 50 uA pull on BL, about
* one cell's read current, before the chain fires. The
* control block sets both; a run reads the input back from the lines.
vkb kb 0 pwl(0 0 40p 0 60p 0)
xckb kb blb cparasitic C=2f
ipull bl 0 pwl(0 0 50p 0 60p 0 250p 0 260p 0)

* ------------------------------------------------------------------
* Column, slice and output
* ------------------------------------------------------------------

xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xslice bl blb vdd vdd vdd vdd vdd vdd wbl wblb vdd 0 vdd vdd vdd 0 0 0 0 sae_rd so sob
+ vdd 0 sense_slice
xwd 0 wbl wblb vdd 0 wdriver
xlat so sob q vdd 0 dout_latch
xload q_out q vdd 0 sg13g2_buf_1
cwire q 0 10f

* three more slices on SAE_RD, as gates, and the wires of the path deck
xload_tail 0   sae_rd 0   0   sg13_lv_nmos w=3.0u l=0.13u ng=1 m=3
xload_opre vdd sae_rd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=6
xw_sae_rd sae_rd 0 cparasitic C=32.6f
xw_so     so     0 cparasitic C=1f
xw_sob    sob    0 cparasitic C=1f

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------

.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xlat.l)=0 v(xlat.lb)={vdd}
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.control
set num_threads=1
save vdd bl blb sae_rd so sob q

* ------------------------------------------------------------------
* Bit-line capacitance
* ------------------------------------------------------------------

* 50 uA for 0.2 ns moves a 30 fF line by 0.33 V, as far as a read
alter @ipull[pwl] = [ 0 0 50p 0 60p 50u 250p 50u 260p 0 ]
tran 2p 0.28n 0 10p
let v_start = -99
let v_end = -99
meas tran v_start find v(bl) at=50p
meas tran v_end find v(bl) at=0.26n
if (v_start eq -99) or (v_end eq -99)
  echo "error: the bit-line was not read in the capacitance run"
  quit 1
end
let swing = v_start - v_end
if (swing lt 0.05) or (swing gt 0.8)
  echo "error: the 50 uA pull moved the bit-line by $&swing V"
  quit 1
end
let c_bl_ff = 50e-6*0.2e-9/swing*1e15
set c_bl_ff = "$&c_bl_ff"
destroy all
alter @ipull[pwl] = [ 0 0 50p 0 60p 0 250p 0 260p 0 ]

* ------------------------------------------------------------------
* Resolution against input
* ------------------------------------------------------------------

* The first step is 0.5 V, about 30 mV at the line, and gives the
* coupling ratio by which the next two are sized for 100 and 300 mV.
* Each run reads its input back at SAE_RD. Resolution runs from SAE_RD to the outputs half a supply
* apart, and the output delay from there to Q at half supply.
let ratio = 0
let run = 0
let targets = vector(3)
let targets[1] = 0.1
let targets[2] = 0.3
let inputs = vector(3)
let resolves = vector(3)
let outputs = vector(3)
let failed = 0
while run lt 3
  if run eq 0
    let height = 0.5
  else
    let height = targets[run]/ratio
  end
  alter @vkb[pwl] = [ 0 0 40p 0 60p -$&height ]
  tran 5p 2.5n 0 20p
  let half = v(vdd)[0]/2
  let t_fire = -1
  let t_decide = -1
  let t_q = -1
  let apart = abs(v(so) - v(sob))
  meas tran t_fire when v(sae_rd)=$&half rise=1
  meas tran t_decide when apart=$&half rise=1
  meas tran t_q when v(q)=$&half rise=1
  let failed = failed + (t_fire lt 0) + (t_decide lt 0) + (t_q lt 0)
  let input = -99
  let diff = v(bl) - v(blb)
  meas tran input find diff at=t_fire
  let failed = failed + (input eq -99)
  if run eq 0
    let ratio = input/0.5
    if (ratio lt 0.01) or (ratio gt 1)
      echo "error: coupling ratio outside 0.01 to 1"
      quit 1
    end
  end
  let inputs[run] = input
  let resolves[run] = t_decide - t_fire
  let outputs[run] = t_q - t_decide
  destroy all
  let run = run + 1
end
if failed gt 0
  echo "error: $&failed edges of the resolution runs were not found"
  quit 1
end

echo "c_bl_ff = $c_bl_ff"
let index = 0
while index lt 3
  let input_mv = inputs[index]*1000
  let resolve_ns = resolves[index]*1e9
  let output_ns = outputs[index]*1e9
  echo "resolve_$&index = $&input_mv $&resolve_ns $&output_ns"
  let index = index + 1
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
