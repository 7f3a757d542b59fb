* ------------------------------------------------------------------
* start.ctl  start state before the first clock edge
* ------------------------------------------------------------------

* Word lines float up during the supply ramp, while the cells are held,
* so they are watched only from the end of the hold.
let check_time = first_edge - 0.1e-9

* cells at the start pattern
let memory = memory_start
.include $ROOT/bench/control/cells.ctl
let start_errors = start_errors + cell_failures

* no word line up
let row = 0
while row lt 16
  let word_line = -99
  meas tran word_line max v(xdut.WL{$&row}) from=$&hold_end to=$&check_time
  let missing = missing + (word_line eq -99)
  let start_errors = start_errors + (word_line gt half)
  let row = row + 1
end

* precharge on
let precharge_n = -99
meas tran precharge_n find v(xdut.PRE_N) at=$&check_time
let missing = missing + (precharge_n eq -99)
let start_errors = start_errors + (precharge_n gt half)

* Q low
let bit = 0
while bit lt 4
  let q_start = -99
  meas tran q_start find v(Q{$&bit}) at=$&check_time
  let missing = missing + (q_start eq -99)
  let start_errors = start_errors + (q_start gt half)
  let bit = bit + 1
end
