* Stand-in for the circuit of bench/offset.sp, written for the tests of
* its measurement. Each line follows its coupling source with a ratio of
* 0.25. Each amplifier is an ideal comparator: SO goes to @SWING@ of VDD
* when BL - BLB exceeds its offset (@VOS_S@ V stabilized, @VOS_P@ V plain),
* and SOB otherwise.
.param vdd = 1.2
vdd    vdd  0 {vdd}
vk_s   k_s  0 pwl(0 0 40p 0 60p 0)
vkb_s  kb_s 0 pwl(0 0 40p 0 60p 0)
vk_p   k_p  0 pwl(0 0 40p 0 60p 0)
vkb_p  kb_p 0 pwl(0 0 40p 0 60p 0)
bbl_s  bl_s  0 v = v(vdd) + 0.25*v(k_s)
bblb_s blb_s 0 v = v(vdd) + 0.25*v(kb_s)
bbl_p  bl_p  0 v = v(vdd) + 0.25*v(k_p)
bblb_p blb_p 0 v = v(vdd) + 0.25*v(kb_p)
bso_s  so_s  0 v = (v(bl_s) - v(blb_s) > @VOS_S@) ? @SWING@*v(vdd) : 0
bsob_s sob_s 0 v = (v(bl_s) - v(blb_s) > @VOS_S@) ? 0 : @SWING@*v(vdd)
bso_p  so_p  0 v = (v(bl_p) - v(blb_p) > @VOS_P@) ? @SWING@*v(vdd) : 0
bsob_p sob_p 0 v = (v(bl_p) - v(blb_p) > @VOS_P@) ? 0 : @SWING@*v(vdd)
