* balance into matched loads, where the output voltages go as S21 and S31
set balance_count = 0
set balance_loads = 1
set load = matched
let balance_vp = s21
let balance_vn = s31
.include ../../benches/lib/balance.inc
.include ../../benches/lib/balance_worst.inc
