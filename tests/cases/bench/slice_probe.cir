* Stand-in for the circuit of bench/slice.sp, written for the tests of its
* measurement. SAE crosses half VDD (0.6 V) at 225 ps. With low_side = 0
* SOB crosses it at @SOB@ and SO ends at @LOSER_ONE@ of VDD; with
* low_side = 1 SO crosses at @SO@ and SOB ends at @LOSER_ZERO@ of VDD.
.param vdd = 1.2
.param low_side = 0
vdd  vdd 0 {vdd}
vsae sae 0 pwl(0 0 200p 0 250p {vdd})
vsob sob 0 pwl(0 0 {@SOB@ - 25p} 0 {@SOB@ + 25p} {vdd*(1 - low_side + low_side*@LOSER_ZERO@)})
vso  so  0 pwl(0 0 {@SO@ - 25p} 0 {@SO@ + 25p} {vdd*(low_side + (1 - low_side)*@LOSER_ONE@)})
.tran 2p 1n 0 20p
