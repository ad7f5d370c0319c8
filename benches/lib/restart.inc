* restart: stage currents after the ramp and after an enable cycle

* after the ramp
meas tran ic1_ramp find ic1 at=11u
meas tran ic2_ramp find ic2 at=11u
meas tran ic3_ramp find ic3 at=11u
meas tran vptat_ramp find vptat at=11u

* after the enable cycle
meas tran ic1_cycle find ic1 at=13u
meas tran ic2_cycle find ic2 at=13u
meas tran ic3_cycle find ic3 at=13u
meas tran vptat_cycle find vptat at=13u

let ic1_ramp_ma = ic1_ramp * 1e3
let ic2_ramp_ma = ic2_ramp * 1e3
let ic3_ramp_ma = ic3_ramp * 1e3
let ic1_cycle_ma = ic1_cycle * 1e3
let ic2_cycle_ma = ic2_cycle * 1e3
let ic3_cycle_ma = ic3_cycle * 1e3
let ptat_ramp_mv = vptat_ramp * 1e3
let ptat_cycle_mv = vptat_cycle * 1e3
print ic1_ramp_ma ic2_ramp_ma ic3_ramp_ma ptat_ramp_mv
print ic1_cycle_ma ic2_cycle_ma ic3_cycle_ma ptat_cycle_mv

* A dead bias after the cycle too would give 0/0, so the figure is withheld.
if ic1_cycle < 0.5m or ic2_cycle < 0.5m or ic3_cycle < 0.5m
  echo bias: off
else
  let error1 = abs(ic1_ramp - ic1_cycle) / ic1_cycle
  let error2 = abs(ic2_ramp - ic2_cycle) / ic2_cycle
  let error3 = abs(ic3_ramp - ic3_cycle) / ic3_cycle
  let ic_error_pct = 100 * max(error1, max(error2, error3))
  print ic_error_pct
end
