* ------------------------------------------------------------------
* saves.ctl  nodes that the macro checks read
* ------------------------------------------------------------------

save v(vdd) i(vdd) v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xdut.PRE_N)

let row = 0
while row lt 16
  save v(xdut.WL{$&row})
  let column = 0
  while column lt 16
    save v(xdut.xarray.xcol{$&column}.xcell{$&row}.q)
    save v(xdut.xarray.xcol{$&column}.xcell{$&row}.qb)
    let column = column + 1
  end
  let row = row + 1
end
