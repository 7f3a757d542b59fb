* bl_diff
* ------------------------------------------------------------------
* bl_diff.sp  bit-line differential at sense enable
* ------------------------------------------------------------------

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/rowdec.spice

.param stored = 1

* Gear keeps the PSP models clear of 'timestep too small' over the
* mismatch samples.
.options method=gear reltol=1e-4

* supply and stimulus
vdd  vdd 0 {vdd}
vact active 0 pwl(0 0 100p 0 150p {vdd})
vlow low    0 0
vhigh high  0 {vdd}

* control outputs, each from its own kit buffer
xbuf_wlen  wlen   active vdd 0 sg13g2_buf_4
xbuf_rwlen rwlen  active vdd 0 sg13g2_buf_4
xbuf_pre   pre_n  active vdd 0 sg13g2_buf_4
xinv_rsel  rsel_n active vdd 0 sg13g2_inv_2
xbuf_wsel  wsel   low    vdd 0 sg13g2_buf_2
xbuf_sae   sae_rd low    vdd 0 sg13g2_buf_2
xbuf_data  data   low    vdd 0 sg13g2_buf_1

* row address 5
xbuf_ra0 ra0 high vdd 0 sg13g2_buf_1
xbuf_ra1 ra1 low  vdd 0 sg13g2_buf_1
xbuf_ra2 ra2 high vdd 0 sg13g2_buf_1
xbuf_ra3 ra3 low  vdd 0 sg13g2_buf_1

* row decoder
xrowdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* selected column
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 column
xpre bl blb pre_n vdd precharge
xmux bl blb sbl sblb wbl wblb rsel_n wsel vdd 0 colmux
xwdrv data wbl wblb vdd 0 wdriver
xamp sbl sblb sae_rd pre_n so sob vdd 0 sense_amp

* rest of word line 5
* Their bit-lines sit on VDD as if precharged, since only the word-line
* load matters here.
xrowcell1   vdd vdd wl5 vdd 0 bitcell
xrowcell2   vdd vdd wl5 vdd 0 bitcell
xrowcell3   vdd vdd wl5 vdd 0 bitcell
xrowcell4   vdd vdd wl5 vdd 0 bitcell
xrowcell5   vdd vdd wl5 vdd 0 bitcell
xrowcell6   vdd vdd wl5 vdd 0 bitcell
xrowcell7   vdd vdd wl5 vdd 0 bitcell
xrowcell8   vdd vdd wl5 vdd 0 bitcell
xrowcell9   vdd vdd wl5 vdd 0 bitcell
xrowcell10  vdd vdd wl5 vdd 0 bitcell
xrowcell11  vdd vdd wl5 vdd 0 bitcell
xrowcell12  vdd vdd wl5 vdd 0 bitcell
xrowcell13  vdd vdd wl5 vdd 0 bitcell
xrowcell14  vdd vdd wl5 vdd 0 bitcell
xrowcell15  vdd vdd wl5 vdd 0 bitcell

* replica and sense timing
xreplica rwlen rwl vdd 0 wl_replica
xchain rwl sae wdone vdd 0 sae_chain

* control inputs on SAE and WDONE
xload_sae1 sae_and  sae   high vdd 0 sg13g2_nand2_1
xload_sae2 done_sel sae   high vdd 0 sg13g2_nand2_1
xload_wd   done_wr  wdone low  vdd 0 sg13g2_nand2_1
* about 20 um of Metal2 from the chain to the control at 0.2 fF/um
xwire_sae   sae   0 cparasitic C=4f
xwire_wdone wdone 0 cparasitic C=4f

* stored data
* The read cell holds the value of 'stored' and the other 15 cells of its
* column hold the opposite, so that their leakage works against the read.
.ic v(xcol.xcell5.q)={stored*vdd}       v(xcol.xcell5.qb)={(1-stored)*vdd}
.ic v(xcol.xcell0.q)={(1-stored)*vdd}   v(xcol.xcell0.qb)={stored*vdd}
.ic v(xcol.xcell1.q)={(1-stored)*vdd}   v(xcol.xcell1.qb)={stored*vdd}
.ic v(xcol.xcell2.q)={(1-stored)*vdd}   v(xcol.xcell2.qb)={stored*vdd}
.ic v(xcol.xcell3.q)={(1-stored)*vdd}   v(xcol.xcell3.qb)={stored*vdd}
.ic v(xcol.xcell4.q)={(1-stored)*vdd}   v(xcol.xcell4.qb)={stored*vdd}
.ic v(xcol.xcell6.q)={(1-stored)*vdd}   v(xcol.xcell6.qb)={stored*vdd}
.ic v(xcol.xcell7.q)={(1-stored)*vdd}   v(xcol.xcell7.qb)={stored*vdd}
.ic v(xcol.xcell8.q)={(1-stored)*vdd}   v(xcol.xcell8.qb)={stored*vdd}
.ic v(xcol.xcell9.q)={(1-stored)*vdd}   v(xcol.xcell9.qb)={stored*vdd}
.ic v(xcol.xcell10.q)={(1-stored)*vdd}  v(xcol.xcell10.qb)={stored*vdd}
.ic v(xcol.xcell11.q)={(1-stored)*vdd}  v(xcol.xcell11.qb)={stored*vdd}
.ic v(xcol.xcell12.q)={(1-stored)*vdd}  v(xcol.xcell12.qb)={stored*vdd}
.ic v(xcol.xcell13.q)={(1-stored)*vdd}  v(xcol.xcell13.qb)={stored*vdd}
.ic v(xcol.xcell14.q)={(1-stored)*vdd}  v(xcol.xcell14.qb)={stored*vdd}
.ic v(xcol.xcell15.q)={(1-stored)*vdd}  v(xcol.xcell15.qb)={stored*vdd}

* checkerboard on the rest of the word line
.ic v(xrowcell1.q)=0         v(xrowcell1.qb)={vdd}    v(xrowcell2.q)={vdd}     v(xrowcell2.qb)=0
.ic v(xrowcell3.q)=0         v(xrowcell3.qb)={vdd}    v(xrowcell4.q)={vdd}     v(xrowcell4.qb)=0
.ic v(xrowcell5.q)=0         v(xrowcell5.qb)={vdd}    v(xrowcell6.q)={vdd}     v(xrowcell6.qb)=0
.ic v(xrowcell7.q)=0         v(xrowcell7.qb)={vdd}    v(xrowcell8.q)={vdd}     v(xrowcell8.qb)=0
.ic v(xrowcell9.q)=0         v(xrowcell9.qb)={vdd}    v(xrowcell10.q)={vdd}    v(xrowcell10.qb)=0
.ic v(xrowcell11.q)=0        v(xrowcell11.qb)={vdd}   v(xrowcell12.q)={vdd}    v(xrowcell12.qb)=0
.ic v(xrowcell13.q)=0        v(xrowcell13.qb)={vdd}   v(xrowcell14.q)={vdd}    v(xrowcell14.qb)=0
.ic v(xrowcell15.q)=0        v(xrowcell15.qb)={vdd}

.tran 10p 1.1n 0 50p

.control
set num_threads=1
save v(active) v(wl5) v(rwl) v(sae) v(sbl) v(sblb) v(vdd)

* read of a stored 1
run
let half = v(vdd)[0]/2
meas tran t_act when v(active)=$&half rise=1
meas tran t_wl  when v(wl5)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
let diff_one = v(sbl) - v(sblb)
meas tran dv_one find diff_one at=t_sae
set dv1 = $&dv_one
set tse = $&t_sae
set trwl = $&t_rwl
set twl = $&t_wl
set tact = $&t_act

* read of a stored 0, same mismatch sample
alterparam stored = 0
reset
run
let half = v(vdd)[0]/2
meas tran t_sae0 when v(sae)=$&half rise=1
let diff_zero = v(sblb) - v(sbl)
meas tran dv_zero find diff_zero at=t_sae0

* figures
let dv1_mv = $dv1*1000
let dv0_mv = dv_zero*1000
if dv1_mv < dv0_mv
  let dv_mv = dv1_mv
else
  let dv_mv = dv0_mv
end
let t_se_ps = ($tse - $trwl)*1e12
let t_wl_ps = ($twl - $tact)*1e12
let t_wl_rwl_ps = ($trwl - $twl)*1e12
echo "dv_mv = $&dv_mv"
echo "dv1_mv = $&dv1_mv"
echo "dv0_mv = $&dv0_mv"
echo "t_se_ps = $&t_se_ps"
echo "t_wl_ps = $&t_wl_ps"
echo "t_wl_rwl_ps = $&t_wl_rwl_ps"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
