* Stand-in for the circuit of bench/bl_diff.sp, written for the tests of
* its measurement. Sources give each net of the bench a known edge at
* half VDD (0.6 V): active 125 ps, wl5 275 ps, rwl 335 ps, sae_rd as
* @SAE_RD@ sets it (1025 ps in the known answer). The word line falls
* through a tenth of VDD at 1390 ps. From the word
* line's crossing, the line on the side of a stored 1 (sblb) falls at
* @R1@ V/ns when stored = 1, and sbl at @R0@ V/ns when stored = 0.
.param vdd = 1.2
.param stored = 1
vdd    vdd    0 {vdd}
vact   active 0 pwl(0 0 100p 0 150p {vdd})
vwl    wl5    0 pwl(0 0 250p 0 300p {vdd} 1300p {vdd} 1400p 0)
vrwl   rwl    0 pwl(0 0 310p 0 360p {vdd})
vsaerd sae_rd 0 @SAE_RD@
bsbl   sbl    0 v = {vdd} - (1 - {stored})*@R0@e9*max(time - 275p, 0)
bsblb  sblb   0 v = {vdd} - {stored}*@R1@e9*max(time - 275p, 0)
.tran 10p 2n 0 10p
