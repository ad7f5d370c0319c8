* imbalance rising through the band, worst at 81 GHz and worse still above it
* expect amplitude_balance_db 1.0 0.0001
* expect phase_balance_deg 7 0.0001
* expect cmrr_db 21.5199 0.001
* From 74 to 83 GHz in 1 GHz steps the amplitude error is 0.3 to 1.2 dB and
* the phase error 0 to 9 degrees. Inside 76 to 81 GHz the worst is 1.0 dB and
* 7 degrees at 81 GHz, where the rejection is 21.52 dB; 82 and 83 GHz must
* drop out.
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 1
set load = rising
let x = real(frequency)/1e9 - 76
let adb = 0.5 + 0.1*x
let pdeg = 2 + x
.include balance_load.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
