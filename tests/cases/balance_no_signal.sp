* outn carries no signal into the second of two loads
* expect no amplitude_balance_db
* expect no phase_balance_deg
* expect no cmrr_db
* expect amplitude_balance_probe_db 1 0.0001
* expect no amplitude_balance_open_db
* expect text balance: an output carries no signal into the open load
* expect text balance: 1 of 2 loads gave figures, no worst
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 2
set load = probe
let adb = 1 + 0*frequency
let pdeg = 10 + 0*frequency
.include balance_load.inc
set load = open
let balance_vp = 1 + 0*frequency
let balance_vn = 0*frequency
.include ../../benches/lib/balance.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
