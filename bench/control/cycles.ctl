* ------------------------------------------------------------------
* cycles.ctl  reads, held Q and cells over a cycle list
* ------------------------------------------------------------------

* A failed measure leaves its vector as it was, so each one starts at
* -99, which no measure returns, and is counted as missing if it stays.
let half         = v(vdd)[length(v(vdd)) - 1] / 2
let read_errors  = 0
let q_changes    = 0
let cell_errors  = 0
let start_errors = 0
let access_count = 0
let t_access     = 0
let missing      = 0

.include $ROOT/bench/control/start.ctl

* A read is right when Q, late in the cycle, is on the expected side of
* half supply. Its access time is taken only where Q differs at the
* clock edge and late in the cycle, so that the crossing exists. In a
* write or idle cycle, Q that moves by more than half supply is an error.
let cycle = 0
while cycle lt cycles
  let edge    = first_edge + cycle * period
  let late    = edge + 0.9 * period
  let stop    = edge + period
  let trigger = edge - 0.2e-9
  let kind    = cycle_kind[cycle]
  let bit = 0
  while bit lt 4
    if kind eq 2
      let want = q_expected[4 * cycle + bit]
      let q_late = -99
      meas tran q_late find v(Q{$&bit}) at=$&late
      let missing = missing + (q_late eq -99)
      let read_errors = read_errors + (want eq 1) * (q_late lt half) + (want eq 0) * (q_late gt half)

      let q_edge = -99
      meas tran q_edge find v(Q{$&bit}) at=$&edge
      let missing = missing + (q_edge eq -99)
      if (q_edge gt half) ne (q_late gt half)
        let t_read = -99
        meas tran t_read trig v(CLK) val=$&half rise=1 td=$&trigger targ v(Q{$&bit}) val=$&half cross=1 td=$&edge
        let missing = missing + (t_read eq -99)
        let access_count = access_count + 1
        if t_read gt t_access
          let t_access = t_read
        end
      end
    else
      let q_high = -99
      meas tran q_high max v(Q{$&bit}) from=$&edge to=$&stop
      let missing = missing + (q_high eq -99)
      let q_low = -99
      meas tran q_low min v(Q{$&bit}) from=$&edge to=$&stop
      let missing = missing + (q_low eq -99)
      let q_changes = q_changes + ((q_high - q_low) gt half)
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* cells at the contents that the list leaves
let check_time = first_edge + cycles * period - 0.1e-9
let memory = memory_end
.include $ROOT/bench/control/cells.ctl
let cell_errors = cell_errors + cell_failures

if missing gt 0
  echo "error: $&missing measurements failed"
  quit 1
end

* A read whose Q never moves has no access time and is given the period
if access_count lt moving_reads
  let t_access = period
end
let t_access_ns = t_access * 1e9

* every error counts against the bits that the bench declares
let bits_correct = bits_total - read_errors - q_changes - cell_errors - start_errors
if bits_correct lt 0
  let bits_correct = 0
end
