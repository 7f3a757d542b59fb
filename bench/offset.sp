* offset
* ------------------------------------------------------------------
* offset.sp  amplifier offset by bisection behind a real bit-line
* ------------------------------------------------------------------

* scripts/offset.tcl runs this deck twice with the same seed: as it
* stands, and with sense_slice_plain on the slice instance. Every other
* device comes in the same order in both runs, so it draws the same
* mismatch, and the two offsets form a pair.

.include $ROOT/netlist/column.spice

.options klu

* ------------------------------------------------------------------
* Supply and sense enable
* ------------------------------------------------------------------

vdd  vdd 0 {vdd}
vsae sae_in 0 pwl(0 0 100p 0 150p {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_2

* Differential: a step on a small coupling capacitor at the cell end
* pulls one line of the pair down, which then floats as after a read.
* The control block changes the step heights between runs, so no reset,
* which parses the models again, is needed. The differential is read back
* from the lines themselves.
vk  k  0 pwl(0 0 40p 0 60p 0)
vkb kb 0 pwl(0 0 40p 0 60p 0)
xck  k  bl  cparasitic C=2f
xckb kb blb cparasitic C=2f

* ------------------------------------------------------------------
* Slice behind a real bit-line
* ------------------------------------------------------------------

* The read is frozen in its sensing state: precharge off and column 0
* selected throughout. The other three columns sit precharged at VDD.
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xslice bl blb vdd vdd vdd vdd vdd vdd wbl wblb vdd 0 vdd vdd vdd 0 0 0 0 sae so sob vdd 0 sense_slice
xwd 0 wbl wblb vdd 0 wdriver
xlat so sob q vdd 0 dout_latch

* Output separation, for the breakpoint that ends each transient once
* the amplifier has decided
bapart apart 0 v = abs(v(so) - v(sob))
* 1 Tohm on each output, so that an output missing from the slice reads
* 0 V as undecided rather than leaving a floating node to the probe
rso_probe  so  0 1e12
rsob_probe sob 0 1e12

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------

* Lines start precharged. Precharge itself stays off, as in the sensing
* phase, and the cells hold a checkerboard.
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

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------

* Nine steps over +/-128 mV give 0.5 mV, whose rounding (0.14 mV rms)
* adds under 0.1% to a sigma of 6 mV. The range holds the planted
* input-pair fault, whose sigma is 4.7 to 5.5 times the design's and
* whose largest offset was -110.7 mV (fault rerun of the CI run of
* aff540a); at +/-64 mV, 3 of its 40 samples at typ fell outside in a
* scratch run of the patched 1768ef9.
* Each step decides on the sign of SO - SOB at the end of a 3 ns
* transient: near the end of the search the input lies within a
* millivolt of the offset, and at slow such a latch was still short of
* 0.8 VDD at 2 ns in a scratch run of the extracted slice. A decision
* short of 0.8 VDD at the end stops the run. The share run starts 40 mV
* from the offset, so 2 ns serve it. The first run, 110 ps long, only
* measures how much of a step reaches the line; the offset itself is
* read back from the lines.
.control
set num_threads=1
save vdd bl blb so sob apart xslice.sbl xslice.sblb

* coupling ratio
alter @vkb[pwl] = [ 0 0 40p 0 60p -0.2 ]
tran 2p 110p 0 20p
let before = time le 100.5p
let k = mean(before)*length(before) - 1
let ratio = 0
let ratio = (bl[k] - blb[k])/0.2
* A step that does not reach the line leaves a ratio of 0: no offset.
if (ratio lt 0.01) or (ratio gt 1)
  echo "error: coupling ratio outside 0.01 to 1"
  quit 1
end
set ratio = "$&ratio"
let stop_level = 0.85*v(vdd)[0]
set stop_level = "$&stop_level"
destroy all

* Each transient stops when the outputs are 0.85 VDD apart. Near the
* offset both outputs can rise together before the latch parts them, so
* the breakpoint is on their difference, not on either output. A scratch
* sample at typ gave the same offset to 1 uV, with 65 to 86 time points a
* step instead of 172.
stop when v(apart) > $stop_level

set low = -0.128
set high = 0.128
set seen_low = -0.128
set seen_high = 0.128
let step = 0
let undecided = 0
while step lt 9
  let mid = ($low + $high)/2
  let height = mid/$ratio
  let step_bl = (height lt 0)*height
  let step_blb = (height gt 0)*(-height)
  alter @vk[pwl] = [ 0 0 40p 0 60p $&step_bl ]
  alter @vkb[pwl] = [ 0 0 40p 0 60p $&step_blb ]
  set mid = "$&mid"
  tran 2p 3n 0 20p
  let before = time le 100.5p
  let k = mean(before)*length(before) - 1
  let last = length(time) - 1
  let seen = bl[k] - blb[k]
  * an output that cannot be read counts as undecided
  let sense = 0
  let full = 1e3
  let sense = so[last] - sob[last]
  let full = 0.8*v(vdd)[last]
  let undecided = undecided + (abs(sense) lt full)
  if sense gt 0
    set high = $mid
    set seen_high = "$&seen"
  else
    set low = $mid
    set seen_low = "$&seen"
  end
  destroy all
  let step = step + 1
end

* A latch that did not reach 0.8 VDD, or a search that never turned at
* one end of the range, gives no offset: the run stops with an error.
if undecided gt 0
  echo "error: $&undecided amplifier decisions below 0.8 VDD"
  quit 1
end
if ($high ge 0.128) or ($low le -0.128)
  echo "error: the search reached the end of the +/-128 mV range"
  quit 1
end
let vos_mv = ($seen_low + $seen_high)/2*1000
set vos = "$&vos_mv"

* ------------------------------------------------------------------
* Share kept through firing
* ------------------------------------------------------------------

* 40 mV beyond the offset, away from zero, so that the input is never
* small. The share is the input difference when the outputs are a tenth
* of VDD apart over the difference before SAE rises.
let beyond = $vos/1000 + 0.04*((($vos) ge 0) - (($vos) lt 0))
let height = beyond/$ratio
let step_bl = (height lt 0)*height
let step_blb = (height gt 0)*(-height)
alter @vk[pwl] = [ 0 0 40p 0 60p $&step_bl ]
alter @vkb[pwl] = [ 0 0 40p 0 60p $&step_blb ]
tran 2p 2n 0 20p
let before = time le 100.5p
let k = mean(before)*length(before) - 1
let tenth = 0.1*v(vdd)[0]
let apart = abs(v(so) - v(sob))
let t_decide = -1
meas tran t_decide when apart=$&tenth rise=1
if t_decide lt 0
  echo "error: the outputs did not part in the share run"
  quit 1
end
let input = v(xslice.sbl) - v(xslice.sblb)
let kept = -99
meas tran kept find input at=t_decide
if kept eq -99
  echo "error: the input difference was not read in the share run"
  quit 1
end
let share = kept/input[k]

echo "vos_mv = $vos"
echo "share = $&share"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
