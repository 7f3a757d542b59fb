* model_cell
* ------------------------------------------------------------------
* model_cell.sp  read current of the bitcell, both stored values
* ------------------------------------------------------------------

* scripts/model.tcl runs this deck for the model's cell current. The
* word line and both bit-lines sit at VDD, as at the start of a read;
* the line that the cell pulls down is read through a 0 V source.

.options method=gear reltol=1e-4 klu

vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}

* cell_one holds 1 and reads on BLB, cell_zero holds 0 and reads on BL
vbl_one   bl_one   0 {vdd}
vblb_one  blb_one  0 {vdd}
vbl_zero  bl_zero  0 {vdd}
vblb_zero blb_zero 0 {vdd}
xcell_one  bl_one  blb_one  wl vdd 0 bitcell
xcell_zero bl_zero blb_zero wl vdd 0 bitcell

.nodeset v(xcell_one.q)={vdd}  v(xcell_one.qb)=0
.nodeset v(xcell_zero.q)=0     v(xcell_zero.qb)={vdd}

.control
set num_threads=1
op

* The source current is negative when the cell draws from the line
let i_one_ua = -i(vblb_one)*1e6
let i_zero_ua = -i(vbl_zero)*1e6
let q_one = v(xcell_one.q) - v(xcell_one.qb)
let q_zero = v(xcell_zero.qb) - v(xcell_zero.q)
if (q_one lt 0.5*v(vdd)) or (q_zero lt 0.5*v(vdd))
  echo "error: a cell lost its value in the read bias"
  quit 1
end
echo "i_cell1_ua = $&i_one_ua"
echo "i_cell0_ua = $&i_zero_ua"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
