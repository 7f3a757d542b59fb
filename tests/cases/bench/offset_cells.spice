* Stand-in cells for the tests of bench/offset.sp and scripts/offset.tcl.
* Each slice is an ideal comparator on BL0 - BLB0: SO goes to @SWING@ of
* VDD 50 ps after SAE when the difference exceeds the slice's offset
* (@VOS_S@ V for sense_slice, @VOS_P@ V for sense_slice_plain), and SOB
* otherwise. After SAE the difference at SBL/SBLB is @SHARE@ of that at
* the lines. The lines see only 1 Tohm to VDD from the slice, so that
* the operating point has a solution.

.subckt cparasitic plus minus C=1f
c1 plus minus {C}
.ends cparasitic

.subckt sg13g2_buf_2 x a vdd vss
bx x vss v = v(a)
.ends sg13g2_buf_2

.subckt bitcell bl blb wl vdd vss
rq q vss 1g
rqb qb vss 1g
.ends bitcell

.subckt wdriver d wbl wblb vdd vss
rw wbl wblb 1g
.ends wdriver

.subckt dout_latch so sob q vdd vss
rl l vss 1g
rlb lb vss 1g
rq q vss 1g
.ends dout_latch

.subckt sense_slice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wbl wblb pre_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 sae so sob vdd vss
rline0  bl0  vdd 1e12
rline1  blb0 vdd 1e12
bsbl  sbl  vss v = v(vdd) + ((v(sae) < 0.5*v(vdd)) ? 1 : @SHARE@)*(v(bl0) - v(vdd))
bsblb sblb vss v = v(vdd) + ((v(sae) < 0.5*v(vdd)) ? 1 : @SHARE@)*(v(blb0) - v(vdd))
bso   so   vss v = (time > 200p && v(bl0) - v(blb0) > @VOS_S@) ? @SWING@*v(vdd) : 0
bsob  sob  vss v = (time > 200p && v(bl0) - v(blb0) <= @VOS_S@) ? @SWING@*v(vdd) : 0
.ends sense_slice

.subckt sense_slice_plain bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 wbl wblb pre_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 sae so sob vdd vss
rline0  bl0  vdd 1e12
rline1  blb0 vdd 1e12
bsbl  sbl  vss v = v(vdd) + ((v(sae) < 0.5*v(vdd)) ? 1 : @SHARE@)*(v(bl0) - v(vdd))
bsblb sblb vss v = v(vdd) + ((v(sae) < 0.5*v(vdd)) ? 1 : @SHARE@)*(v(blb0) - v(vdd))
bso   so   vss v = (time > 200p && v(bl0) - v(blb0) > @VOS_P@) ? @SWING@*v(vdd) : 0
bsob  sob  vss v = (time > 200p && v(bl0) - v(blb0) <= @VOS_P@) ? @SWING@*v(vdd) : 0
.ends sense_slice_plain
