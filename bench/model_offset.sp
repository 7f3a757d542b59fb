* model_offset
* ------------------------------------------------------------------
* model_offset.sp  amplifier offset for one device shift
* ------------------------------------------------------------------

* scripts/model.tcl runs this deck once as it stands and once for each
* shift of a device's threshold or current factor, in its own copy of
* the amplifier (sense_amp_model), and takes the offset sigma from the
* sensitivities. The corner's netlist carries no mismatch, so the
* bisection finds the offset of the one shift alone.

.include $ROOT/netlist/column.spice

.options klu

* ------------------------------------------------------------------
* Supply, sense enable and step
* ------------------------------------------------------------------

vdd  vdd 0 {vdd}
vsae sae_in 0 pwl(0 0 100p 0 150p {vdd})
xbsae sae sae_in vdd 0 sg13g2_buf_2

vk  k  0 pwl(0 0 40p 0 60p 0)
vkb kb 0 pwl(0 0 40p 0 60p 0)
xck  k  bl  cparasitic C=2f
xckb kb blb cparasitic C=2f

* ------------------------------------------------------------------
* Slice from its leaves, held in its sensing state
* ------------------------------------------------------------------

xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xpre0 bl   blb   vdd vdd precharge
xpre1 vdd  vdd   vdd vdd precharge
xpre2 vdd  vdd   vdd vdd precharge
xpre3 vdd  vdd   vdd vdd precharge
xmux0 bl   blb   sbl sblb wbl wblb 0   0 vdd 0 colmux
xmux1 vdd  vdd   sbl sblb wbl wblb vdd 0 vdd 0 colmux
xmux2 vdd  vdd   sbl sblb wbl wblb vdd 0 vdd 0 colmux
xmux3 vdd  vdd   sbl sblb wbl wblb vdd 0 vdd 0 colmux
xamp  sbl  sblb  sae vdd so sob vdd 0 sense_amp_model
xwd 0 wbl wblb vdd 0 wdriver
xlat so sob q vdd 0 dout_latch

* Sense-line wiring of the drawn slice's extraction, 12.7 and 13.2 fF
* (design notes, 8.9), taken as 13 fF on each side so that only the
* device shift parts them
xw_sbl  sbl  0 cparasitic C=13f
xw_sblb sblb 0 cparasitic C=13f

bapart apart 0 v = abs(v(so) - v(sob))
rso_probe  so  0 1e12
rsob_probe sob 0 1e12

* ------------------------------------------------------------------
* Initial state
* ------------------------------------------------------------------

.ic v(bl)={vdd} v(blb)={vdd} v(sbl)={vdd} v(sblb)={vdd}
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

* Ten steps over +/-64 mV give 0.125 mV, against the 5 to 15 mV that a
* shift of 20 mV or 10% moves the offset. Each step decides on the sign
* of SO - SOB once they are 0.85 VDD apart, or at 3 ns, where a decision
* short of 0.8 VDD stops the run.
.control
set num_threads=1
save vdd bl blb so sob apart

alter @vkb[pwl] = [ 0 0 40p 0 60p -0.2 ]
tran 2p 110p 0 20p
let before = time le 100.5p
let k = mean(before)*length(before) - 1
let ratio = 0
let ratio = (bl[k] - blb[k])/0.2
if (ratio lt 0.01) or (ratio gt 1)
  echo "error: coupling ratio outside 0.01 to 1"
  quit 1
end
set ratio = "$&ratio"
let stop_level = 0.85*v(vdd)[0]
set stop_level = "$&stop_level"
destroy all

stop when v(apart) > $stop_level

set low = -0.064
set high = 0.064
set seen_low = -0.064
set seen_high = 0.064
let step = 0
let undecided = 0
while step lt 10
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

if undecided gt 0
  echo "error: $&undecided amplifier decisions below 0.8 VDD"
  quit 1
end
if ($high ge 0.064) or ($low le -0.064)
  echo "error: the search reached the end of the +/-64 mV range"
  quit 1
end
let vos_mv = ($seen_low + $seen_high)/2*1000
echo "vos_mv = $&vos_mv"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
