* no vector for outn
* expect no amplitude_balance_db
* expect no amplitude_balance_probe_db
* expect text balance: an output voltage is missing for the probe load
* expect text balance: 0 of 1 loads gave figures, no worst
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 1
set load = probe
let balance_vp = 1 + 0*frequency
.include ../../benches/lib/balance.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
