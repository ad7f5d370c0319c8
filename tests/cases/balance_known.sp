* a balun 1 dB and 10 degrees out, the same at every frequency
* expect amplitude_balance_db 1 0.0001
* expect phase_balance_deg 10 0.0001
* expect cmrr_db 19.6017 0.001
* expect amplitude_balance_probe_db 1 0.0001
* Vp/Vn = 10^(1/20) at 170 degrees: abs(Vp - Vn)/abs(Vp + Vn) is 19.60 dB,
* under the 20 dB that the balance rows alone would suggest.
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 1
set load = probe
let adb = 1 + 0*frequency
let pdeg = 10 + 0*frequency
.include balance_load.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
