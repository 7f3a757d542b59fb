* slice
* ------------------------------------------------------------------
* slice.sp  resolve time of the drawn slice from 30 mV
* ------------------------------------------------------------------

* 0 reads with BL0 the lower line, 1 with BLB0
.param low_side = 0
.param dv = 0.03

.options method=gear reltol=1e-4

* supply and controls
* Precharge is off and column 0 selected throughout, as in the sensing
* phase. SAE is an ideal 50 ps edge in place of the chain's last stage.
vdd   vdd   0 {vdd}
vlow  low   0 0
vsae  sae   0 pwl(0 0 200p 0 250p {vdd})

* slice, column 0 selected, the other lines precharged
xslice bl0 blb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low vdd vdd vdd low low low low sae so sob vdd 0 sense_slice

* column 0's lines: the column's 10 fF of wire and sixteen access
* junctions of the bitcell (0.20/0.13) with their word lines low
xwire_bl  bl0  0 cparasitic C=10f
xwire_blb blb0 0 cparasitic C=10f
xacc_bl   bl0  0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
xacc_blb  blb0 0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16

* output latch inputs
xso_p  vdd so  vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xso_n  0   so  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsob_p vdd sob vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xsob_n 0   sob 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* lines precharged, one of them dv lower
.ic v(bl0)={vdd - dv*(1 - low_side)} v(blb0)={vdd - dv*low_side}

.tran 2p 1n 0 20p

.control
set num_threads=1
save v(sae) v(so) v(sob) v(vdd)

* BL0 lower: O2 falls first and SOB rises
run
let t_sae = -1
let t_out = -1
let wrong = -1
let half = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_out when v(sob)=$&half rise=1
meas tran wrong max v(so)
if (t_sae lt 0) or (t_out lt 0)
  echo "error: SAE or SOB did not cross half VDD with BL0 lower"
  quit 1
end
if (wrong lt 0) or (wrong gt half)
  echo "error: SO rose with BL0 lower"
  quit 1
end
set first = $&t_out
set first_sae = $&t_sae

* BLB0 lower: SO rises
alterparam low_side = 1
reset
run
let t_sae = -1
let t_out = -1
let wrong = -1
let half = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_out when v(so)=$&half rise=1
meas tran wrong max v(sob)
if (t_sae lt 0) or (t_out lt 0)
  echo "error: SAE or SO did not cross half VDD with BLB0 lower"
  quit 1
end
if (wrong lt 0) or (wrong gt half)
  echo "error: SOB rose with BLB0 lower"
  quit 1
end

* figures
let t_one_ns = ($first - $first_sae)*1e9
let t_zero_ns = (t_out - t_sae)*1e9
if t_one_ns > t_zero_ns
  let t_resolve_ns = t_one_ns
else
  let t_resolve_ns = t_zero_ns
end
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_one_ns = $&t_one_ns"
echo "t_zero_ns = $&t_zero_ns"
rusage time
.endc

.end
