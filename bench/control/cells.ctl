* ------------------------------------------------------------------
* cells.ctl  level and sign of every cell at one time
* ------------------------------------------------------------------

* memory holds the level that each cell must have at check_time, 16 a
* row. A cell fails unless its nodes are 0.8 VDD apart that way round.
let cell_failures = 0
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    let cell_q = -99
    meas tran cell_q find v(xdut.xarray.xcol{$&column}.xcell{$&row}.q) at=$&check_time
    let missing = missing + (cell_q eq -99)
    let cell_qb = -99
    meas tran cell_qb find v(xdut.xarray.xcol{$&column}.xcell{$&row}.qb) at=$&check_time
    let missing = missing + (cell_qb eq -99)

    let sign = 2 * memory[16 * row + column] - 1
    let cell_failures = cell_failures + (sign * (cell_q - cell_qb) lt 1.6 * half)
    let column = column + 1
  end
  let row = row + 1
end
