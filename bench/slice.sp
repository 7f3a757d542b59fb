* slice
* ------------------------------------------------------------------
* slice.sp  resolve time and losing output of the drawn slice
* ------------------------------------------------------------------

* 0 reads with BL0 the lower line, 1 with BLB0
.param low_side = 0
.param dv = 0.03

.options method=gear reltol=1e-4 klu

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

.tran 2p 2n 0 20p

.control
set num_threads=1
save v(sae) v(so) v(sob) v(vdd)

* BL0 lower: O2 falls first, SOB rises and SO is the loser
run
let t_sae = -1
let t_out = -1
let loser = -1
let half = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_out when v(sob)=$&half rise=1
meas tran loser max v(so)
if (t_sae lt 0) or (t_out lt 0)
  echo "error: SAE or SOB did not cross half VDD with BL0 lower"
  quit 1
end
if loser lt 0
  echo "error: no excursion of SO with BL0 lower"
  quit 1
end
let t_first_ns = (t_out - t_sae)*1e9
let loser_first = loser/v(vdd)[0]
set one_ns = $&t_first_ns
set one_loser = $&loser_first

* BLB0 lower: SO rises and SOB is the loser
alterparam low_side = 1
reset
run
let t_sae = -1
let t_out = -1
let loser = -1
let half = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_out when v(so)=$&half rise=1
meas tran loser max v(sob)
if (t_sae lt 0) or (t_out lt 0)
  echo "error: SAE or SO did not cross half VDD with BLB0 lower"
  quit 1
end
if loser lt 0
  echo "error: no excursion of SOB with BLB0 lower"
  quit 1
end
let t_zero_ns = (t_out - t_sae)*1e9
let loser_zero = loser/v(vdd)[0]
let t_one_ns = $one_ns
let loser_one = $one_loser

* figures
if t_one_ns > t_zero_ns
  let t_resolve_ns = t_one_ns
else
  let t_resolve_ns = t_zero_ns
end
if loser_one > loser_zero
  let loser_max = loser_one
else
  let loser_max = loser_zero
end
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_one_ns = $&t_one_ns"
echo "t_zero_ns = $&t_zero_ns"
echo "loser_max = $&loser_max"
echo "loser_one = $&loser_one"
echo "loser_zero = $&loser_zero"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc

.end
