* ------------------------------------------------------------------
* offset.sp  offset of stabilized and plain amplifier by bisection
* ------------------------------------------------------------------

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/sense_slice.spice

* ------------------------------------------------------------------
* Plain twin of sense_slice
* ------------------------------------------------------------------

.subckt plain_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WBL WBLB PRE_N
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE SO SOB VDD VSS
xpre0 BL0 BLB0 PRE_N VDD precharge
xpre1 BL1 BLB1 PRE_N VDD precharge
xpre2 BL2 BLB2 PRE_N VDD precharge
xpre3 BL3 BLB3 PRE_N VDD precharge
xmux0 BL0 BLB0 SBL SBLB WBL WBLB RSEL_N0 WSEL0 VDD VSS colmux
xmux1 BL1 BLB1 SBL SBLB WBL WBLB RSEL_N1 WSEL1 VDD VSS colmux
xmux2 BL2 BLB2 SBL SBLB WBL WBLB RSEL_N2 WSEL2 VDD VSS colmux
xmux3 BL3 BLB3 SBL SBLB WBL WBLB RSEL_N3 WSEL3 VDD VSS colmux
xamp SBL SBLB SAE PRE_N SO SOB VDD VSS sense_amp_plain
* same wire loads as sense_slice
xwsbl   SBL   VSS cparasitic C=2f
xwsblb  SBLB  VSS cparasitic C=2f
xwwbl   WBL   VSS cparasitic C=1f
xwwblb  WBLB  VSS cparasitic C=1f
xwpre   PRE_N VSS cparasitic C=1.5f
xwsae   SAE   VSS cparasitic C=1.5f
.ends plain_slice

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
vk_s  k_s  0 pwl(0 0 40p 0 60p 0)
vkb_s kb_s 0 pwl(0 0 40p 0 60p 0)
vk_p  k_p  0 pwl(0 0 40p 0 60p 0)
vkb_p kb_p 0 pwl(0 0 40p 0 60p 0)
xck_s  k_s  bl_s  cparasitic C=2f
xckb_s kb_s blb_s cparasitic C=2f
xck_p  k_p  bl_p  cparasitic C=2f
xckb_p kb_p blb_p cparasitic C=2f

* ------------------------------------------------------------------
* Stabilized slice behind a real bit-line
* ------------------------------------------------------------------

* The read is frozen in its sensing state: precharge off and column 0
* selected throughout. The other three columns sit precharged at VDD.
xcol_s bl_s blb_s 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xslice bl_s blb_s vdd vdd vdd vdd vdd vdd wbl_s wblb_s vdd
+ 0 vdd vdd vdd 0 0 0 0 sae so_s sob_s vdd 0 sense_slice
xwd_s 0 wbl_s wblb_s vdd 0 wdriver
xlat_s so_s sob_s q_s vdd 0 dout_latch

* ------------------------------------------------------------------
* Plain twin behind its own bit-line
* ------------------------------------------------------------------

xcol_p bl_p blb_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xplain bl_p blb_p vdd vdd vdd vdd vdd vdd wbl_p wblb_p vdd
+ 0 vdd vdd vdd 0 0 0 0 sae so_p sob_p vdd 0 plain_slice
xwd_p 0 wbl_p wblb_p vdd 0 wdriver
xlat_p so_p sob_p q_p vdd 0 dout_latch

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------

* The floating amplifier nodes get a starting guess, which saves a gmin
* stepping in every operating point.
.nodeset v(xslice.xamp.int1)={vdd - 0.16} v(xslice.xamp.int2)={vdd - 0.16} v(xslice.xamp.tail)={vdd - 0.16}
.nodeset v(xplain.xamp.int1)={vdd - 0.16} v(xplain.xamp.int2)={vdd - 0.16} v(xplain.xamp.tail)={vdd - 0.16}
* Lines start precharged. Precharge itself stays off, as in the sensing phase.
.ic v(bl_s)={vdd} v(blb_s)={vdd} v(bl_p)={vdd} v(blb_p)={vdd}
.ic v(xlat_s.l)=0 v(xlat_s.lb)={vdd} v(xlat_p.l)=0 v(xlat_p.lb)={vdd}
.ic v(xcol_s.xcell0.q)={vdd} v(xcol_s.xcell0.qb)=0
.ic v(xcol_s.xcell1.q)=0 v(xcol_s.xcell1.qb)={vdd}
.ic v(xcol_s.xcell2.q)={vdd} v(xcol_s.xcell2.qb)=0
.ic v(xcol_s.xcell3.q)=0 v(xcol_s.xcell3.qb)={vdd}
.ic v(xcol_s.xcell4.q)={vdd} v(xcol_s.xcell4.qb)=0
.ic v(xcol_s.xcell5.q)=0 v(xcol_s.xcell5.qb)={vdd}
.ic v(xcol_s.xcell6.q)={vdd} v(xcol_s.xcell6.qb)=0
.ic v(xcol_s.xcell7.q)=0 v(xcol_s.xcell7.qb)={vdd}
.ic v(xcol_s.xcell8.q)={vdd} v(xcol_s.xcell8.qb)=0
.ic v(xcol_s.xcell9.q)=0 v(xcol_s.xcell9.qb)={vdd}
.ic v(xcol_s.xcell10.q)={vdd} v(xcol_s.xcell10.qb)=0
.ic v(xcol_s.xcell11.q)=0 v(xcol_s.xcell11.qb)={vdd}
.ic v(xcol_s.xcell12.q)={vdd} v(xcol_s.xcell12.qb)=0
.ic v(xcol_s.xcell13.q)=0 v(xcol_s.xcell13.qb)={vdd}
.ic v(xcol_s.xcell14.q)={vdd} v(xcol_s.xcell14.qb)=0
.ic v(xcol_s.xcell15.q)=0 v(xcol_s.xcell15.qb)={vdd}
.ic v(xcol_p.xcell0.q)={vdd} v(xcol_p.xcell0.qb)=0
.ic v(xcol_p.xcell1.q)=0 v(xcol_p.xcell1.qb)={vdd}
.ic v(xcol_p.xcell2.q)={vdd} v(xcol_p.xcell2.qb)=0
.ic v(xcol_p.xcell3.q)=0 v(xcol_p.xcell3.qb)={vdd}
.ic v(xcol_p.xcell4.q)={vdd} v(xcol_p.xcell4.qb)=0
.ic v(xcol_p.xcell5.q)=0 v(xcol_p.xcell5.qb)={vdd}
.ic v(xcol_p.xcell6.q)={vdd} v(xcol_p.xcell6.qb)=0
.ic v(xcol_p.xcell7.q)=0 v(xcol_p.xcell7.qb)={vdd}
.ic v(xcol_p.xcell8.q)={vdd} v(xcol_p.xcell8.qb)=0
.ic v(xcol_p.xcell9.q)=0 v(xcol_p.xcell9.qb)={vdd}
.ic v(xcol_p.xcell10.q)={vdd} v(xcol_p.xcell10.qb)=0
.ic v(xcol_p.xcell11.q)=0 v(xcol_p.xcell11.qb)={vdd}
.ic v(xcol_p.xcell12.q)={vdd} v(xcol_p.xcell12.qb)=0
.ic v(xcol_p.xcell13.q)=0 v(xcol_p.xcell13.qb)={vdd}
.ic v(xcol_p.xcell14.q)={vdd} v(xcol_p.xcell14.qb)=0
.ic v(xcol_p.xcell15.q)=0 v(xcol_p.xcell15.qb)={vdd}

* ------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------

* Eleven steps over +/-80 mV give 0.08 mV. Over +/-40 mV, samples 13,
* 23 and 25 lay outside the range at fast or fs in the CI run of
* e257f8a.
* Each step decides on the sign of SO - SOB at the end of a 3 ns
* transient, and both amplifiers are searched in the same runs. Near
* the end of the search the input lies within a millivolt of the offset,
* and at slow such a latch was still short of full swing at 1.2 ns in a
* scratch run.
* The first run only measures how much of a step reaches the line.
.control
set num_threads=1
save vdd bl_s blb_s bl_p blb_p so_s sob_s so_p sob_p

* coupling ratio
alter @vkb_s[pwl] = [ 0 0 40p 0 60p -0.2 ]
alter @vkb_p[pwl] = [ 0 0 40p 0 60p -0.2 ]
tran 2p 3n 0 20p
let before = time le 100.5p
let k = mean(before)*length(before) - 1
let ratio_s = 0
let ratio_p = 0
let ratio_s = (bl_s[k] - blb_s[k])/0.2
let ratio_p = (bl_p[k] - blb_p[k])/0.2
* A step that does not reach the line leaves a ratio of 0: no offset.
let bad_ratio = (ratio_s lt 0.01) + (ratio_s gt 1) + (ratio_p lt 0.01) + (ratio_p gt 1)
if bad_ratio gt 0
  echo "error: coupling ratio outside 0.01 to 1"
  quit 1
end
set ratio_s = "$&ratio_s"
set ratio_p = "$&ratio_p"
destroy all

set lows = -0.08
set highs = 0.08
set lowp = -0.08
set highp = 0.08
set seen_lows = -0.08
set seen_highs = 0.08
set seen_lowp = -0.08
set seen_highp = 0.08
let step = 0
let undecided = 0
while step lt 11
  let mids = ($lows + $highs)/2
  let midp = ($lowp + $highp)/2
  let heights = mids/$ratio_s
  let heightp = midp/$ratio_p
  let steps_bl = (heights lt 0)*heights
  let steps_blb = (heights gt 0)*(-heights)
  let stepp_bl = (heightp lt 0)*heightp
  let stepp_blb = (heightp gt 0)*(-heightp)
  alter @vk_s[pwl] = [ 0 0 40p 0 60p $&steps_bl ]
  alter @vkb_s[pwl] = [ 0 0 40p 0 60p $&steps_blb ]
  alter @vk_p[pwl] = [ 0 0 40p 0 60p $&stepp_bl ]
  alter @vkb_p[pwl] = [ 0 0 40p 0 60p $&stepp_blb ]
  set mids = "$&mids"
  set midp = "$&midp"
  tran 2p 3n 0 20p
  let before = time le 100.5p
  let k = mean(before)*length(before) - 1
  let last = length(time) - 1
  let seens = bl_s[k] - blb_s[k]
  let seenp = bl_p[k] - blb_p[k]
  * an output that cannot be read counts as undecided
  let sense_s = 0
  let sense_p = 0
  let full = 1e3
  let sense_s = so_s[last] - sob_s[last]
  let sense_p = so_p[last] - sob_p[last]
  let full = 0.8*v(vdd)[last]
  let undecided = undecided + (abs(sense_s) lt full) + (abs(sense_p) lt full)
  if sense_s gt 0
    set highs = $mids
    set seen_highs = "$&seens"
  else
    set lows = $mids
    set seen_lows = "$&seens"
  end
  if sense_p gt 0
    set highp = $midp
    set seen_highp = "$&seenp"
  else
    set lowp = $midp
    set seen_lowp = "$&seenp"
  end
  destroy all
  let step = step + 1
end

* A latch that did not reach 0.8 VDD, or a search that never turned at
* one end of the range, gives no offset: the run stops with an error.
let pinned = ($highs ge 0.08) + ($lows le -0.08) + ($highp ge 0.08) + ($lowp le -0.08)
if undecided gt 0
  echo "error: $&undecided amplifier decisions below 0.8 VDD"
  quit 1
end
if pinned gt 0
  echo "error: the search reached the end of the +/-80 mV range"
  quit 1
end

let vos_mv = ($seen_lows + $seen_highs)/2*1000
let vos_plain_mv = ($seen_lowp + $seen_highp)/2*1000
echo "vos_mv = $&vos_mv"
echo "vos_plain_mv = $&vos_plain_mv"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
