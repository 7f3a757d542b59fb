* bl_diff
* ------------------------------------------------------------------
* bl_diff.sp  bit-line differential at sense enable
* ------------------------------------------------------------------

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/rowdec.spice

.param stored = 1

* Gear keeps the PSP models clear of 'timestep too small' over the
* mismatch samples. With the control's gates in, the operating point
* failed in 1 or 2 of 64 samples at slow in scratch runs until every
* node was given 1 Tohm to ground (1 pA at VDD). noopiter skips the plain
* Newton attempt, which failed in every run looked at and handed over to
* gmin stepping: in a scratch run at sf it cut the iterations of both
* analyses from 1083 to 880 and left dv_mv the same to 1 uV.
.options method=gear reltol=1e-4 rshunt=1e12 noopiter klu

* supply and stimulus
* The source stands for the control's access flag. The NAND and inverter
* make ACTIVE as the control's driver does, and the gates below are those
* of the control netlist between ACTIVE and the precharge and mux.
vdd  vdd 0 {vdd}
vact act_src 0 pwl(0 0 100p 0 150p {vdd})
vlow low    0 0
vhigh high  0 {vdd}
xact_gate  active_n act_src high vdd 0 sg13g2_nand2_1
xact_drv   active   active_n vdd 0 sg13g2_inv_4
xwire_act  active   0 cparasitic C=3f

* precharge held off until the replica word line falls
xpre_gate pre_on active rwl vdd 0 sg13g2_nor2_2
xpre_drv  pre_n  pre_on vdd 0 sg13g2_inv_8

* read select of column 0
xrsel_gate rsel_nn active high vdd 0 sg13g2_nand2_1
xrsel_drv  rsel_n  rsel_nn vdd 0 sg13g2_buf_4
* RSEL_N0 also drives column 0's mux in the other three slices; their
* lines sit at VDD as if precharged, so only the read PMOS gates load it
xmux_load vdd rsel_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=6

xbuf_wsel  wsel   low    vdd 0 sg13g2_buf_2
xbuf_data  data   low    vdd 0 sg13g2_buf_1

* registered read, high for a read
xrd rd low vdd 0 sg13g2_inv_2

* row address 5
xbuf_ra0 ra0 high vdd 0 sg13g2_buf_1
xbuf_ra1 ra1 low  vdd 0 sg13g2_buf_1
xbuf_ra2 ra2 high vdd 0 sg13g2_buf_1
xbuf_ra3 ra3 low  vdd 0 sg13g2_buf_1

* row decoder
xrowdec ra0 ra1 ra2 ra3 active rd sae_early_n write_tap_n wlon wl0 wl1 wl2 wl3 wl4
+ wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* selected column
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 column
xpre bl blb pre_n vdd precharge
xmux bl blb sbl sblb wbl wblb rsel_n wsel vdd 0 colmux
* the three unselected columns of the slice, off, on the same SBL/SBLB
xmux1 vdd vdd sbl sblb wbl wblb high low vdd 0 colmux
xmux2 vdd vdd sbl sblb wbl wblb high low vdd 0 colmux
xmux3 vdd vdd sbl sblb wbl wblb high low vdd 0 colmux
xwdrv data wbl wblb vdd 0 wdriver
xamp sbl sblb sae_rd pre_n so sob vdd 0 sense_amp

* the other three amplifiers load SAE_RD with their tails and output
* precharge, and PRE_N with their input precharge, as gates with source
* and drain on a rail. Whole amplifiers there left floating latch nodes
* that failed the operating point in 2 of 46 samples at slow in a
* scratch run. Sizes are those of sense_amp.
* tail MNT, 3.0/0.13, one in each of three amplifiers
xload_tail 0   sae_rd 0   0   sg13_lv_nmos w=3.0u l=0.13u ng=1 m=3
* output precharge MPO1 and MPO2, 0.8/0.13, two in each of three
xload_opre vdd sae_rd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=6
* input precharge and equalizer MPI1, MPI2 and MPIE, 0.5/0.13, three
* in each of three
xload_ipre vdd pre_n  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=9

* fifteen more precharge stages on PRE_N, their lines at VDD, as their
* gates: two 0.4 um PMOS and the 0.4 um equalizer each
xpre_load    vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=30
xpre_load_eq vdd pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=15

* wires as in the macro: 3 fF from the control on PRE_N, SAE_RD and
* RSEL_N, and inside each of the four slices the wire capacitance that
* the extraction of the drawn slice gives (signoff extract of
* signoff/sense_slice.toml, summed by scripts/net_caps.tcl): PRE_N 6.3 fF,
* SAE 8.2 fF, RSEL_N0 4.3 fF, SBL 12.7 fF, SBLB 13.2 fF, BL0 2.1 fF and
* BLB0 2.8 fF
xwire_pre   pre_n  0 cparasitic C=28f
xwire_saerd sae_rd 0 cparasitic C=36f
xwire_rsel  rsel_n 0 cparasitic C=20f
xwire_sbl   sbl    0 cparasitic C=12.7f
xwire_sblb  sblb   0 cparasitic C=13.2f
xwire_bl    bl     0 cparasitic C=2.1f
xwire_blb   blb    0 cparasitic C=2.8f

* rest of word line 5: the access devices of fifteen cells, whose lines
* sit at VDD as if precharged. On the side that holds 0 the access device
* reads into the cell's pull-down; on the side that holds 1 it sits
* between two nodes at VDD.
xrow_read vdd  wl5 rowq 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=15
xrow_pull rowq vdd 0    0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
xrow_held vdd  wl5 vdd  0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=15

* replica and sense timing
xreplica wlon rwl vdd 0 wl_replica
xchain rwl active rd sae_early_n sae sae_rd write_tap_n wdone vdd 0 sae_chain

* the control's done multiplexer on SAE_RD and WDONE
xload_done done sae_rd wdone low vdd 0 sg13g2_mux2_1
* SAE_RD and WDONE return 25 um to the control, and RD comes the same
* way, at 0.2 fF/um
xwire_sae   sae_rd 0 cparasitic C=5f
xwire_wdone wdone  0 cparasitic C=5f
xwire_rd    rd     0 cparasitic C=5f

* The amplifier's inner nodes float while SAE_RD is low; a starting
* guess keeps the operating point out of gmin stepping.
.nodeset v(xamp.int1)={vdd - 0.16} v(xamp.int2)={vdd - 0.16} v(xamp.tail)={vdd - 0.16}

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

* SAE_RD crossed half VDD at 1.15 ns and the word line fell below a
* tenth of VDD at 1.31 ns at the latest, at slow, in scratch runs of
* fa3f99e with 64 samples at each corner
.tran 10p 2n 0 50p

.control
set num_threads=1
save v(active) v(wl5) v(rwl) v(sae_rd) v(sbl) v(sblb) v(vdd)

* read of a stored 1
run
* A measure that finds no crossing leaves its -1, and the run stops below.
let t_act = -1
let t_wl = -1
let t_rwl = -1
let t_fire = -1
let t_wl_off = -1
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
meas tran t_act when v(active)=$&half rise=1
meas tran t_wl  when v(wl5)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_fire when v(sae_rd)=$&half rise=1
meas tran t_wl_off when v(wl5)=$&tenth fall=1
let missing = (t_act lt 0) + (t_wl lt 0) + (t_rwl lt 0) + (t_fire lt 0) + (t_wl_off lt 0)
if missing gt 0
  echo "error: $&missing of the five edges were not found in the read of a stored 1"
  quit 1
end
* a differential that cannot be read keeps -99 and stops the run
let dv_one = -99
let diff_one = v(sbl) - v(sblb)
meas tran dv_one find diff_one at=t_fire
if dv_one eq -99
  echo "error: the differential was not read for a stored 1"
  quit 1
end
set dv1 = $&dv_one
set tfire = $&t_fire
set twloff = $&t_wl_off
set trwl = $&t_rwl
set twl = $&t_wl
set tact = $&t_act

* read of a stored 0, same mismatch sample
alterparam stored = 0
reset
run
let t_fire0 = -1
let half = v(vdd)[0]/2
meas tran t_fire0 when v(sae_rd)=$&half rise=1
if t_fire0 lt 0
  echo "error: SAE_RD did not rise in the read of a stored 0"
  quit 1
end
let dv_zero = -99
let diff_zero = v(sblb) - v(sbl)
meas tran dv_zero find diff_zero at=t_fire0
if dv_zero eq -99
  echo "error: the differential was not read for a stored 0"
  quit 1
end

* figures
let dv1_mv = $dv1*1000
let dv0_mv = dv_zero*1000
if dv1_mv < dv0_mv
  let dv_mv = dv1_mv
else
  let dv_mv = dv0_mv
end
let t_se_ps = ($tfire - $trwl)*1e12
let t_wl_off_ps = ($twloff - $tfire)*1e12
let t_wl_ps = ($twl - $tact)*1e12
let t_wl_rwl_ps = ($trwl - $twl)*1e12
echo "dv_mv = $&dv_mv"
echo "dv1_mv = $&dv1_mv"
echo "dv0_mv = $&dv0_mv"
echo "t_se_ps = $&t_se_ps"
echo "t_wl_ps = $&t_wl_ps"
echo "t_wl_rwl_ps = $&t_wl_rwl_ps"
echo "t_wl_off_ps = $&t_wl_off_ps"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
