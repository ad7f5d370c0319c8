* imbalance falling through the band, worst at 76 GHz and worse still below it
* expect amplitude_balance_db 1.0 0.0001
* expect phase_balance_deg 7 0.0001
* expect cmrr_db 21.5199 0.001
* The mirror of balance_slope_81: 1.2 dB and 9 degrees at 74 GHz, 1.0 dB and
* 7 degrees at 76 GHz, the worst in the band; 74 and 75 GHz must drop out.
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 1
set load = falling
let x = real(frequency)/1e9 - 76
let adb = 1.0 - 0.1*x
let pdeg = 7 - x
.include balance_load.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
