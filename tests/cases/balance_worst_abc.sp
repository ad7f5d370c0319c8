* three loads in the order a b c, each figure's worst from a different one
* expect amplitude_balance_db 1.5 0.0001
* expect phase_balance_deg 9.5 0.0001
* expect cmrr_db 20.1565 0.001
* expect cmrr_a_db 21.2523 0.001
* expect cmrr_b_db 21.5261 0.001
* expect amplitude_balance_b_db 0.2 0.0001
* Load a is 1.5 dB and 1 degree out, b -0.2 dB (outn the larger) and 9.5
* degrees, c 1.2 dB and 8 degrees, so the worst amplitude is a's, the worst
* phase b's and the worst rejection c's, 20.16 dB.
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 3
set load = a
let adb = 1.5 + 0*frequency
let pdeg = 1 + 0*frequency
.include balance_load.inc
set load = b
let adb = -0.2 + 0*frequency
let pdeg = 9.5 + 0*frequency
.include balance_load.inc
set load = c
let adb = 1.2 + 0*frequency
let pdeg = 8 + 0*frequency
.include balance_load.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
