* both outputs in phase: no differential output
* expect no amplitude_balance_db
* expect no amplitude_balance_probe_db
* expect text balance: no differential output into the probe load
V1 a 0 dc 0 ac 1
R1 a 0 50

.control
ac lin 10 74G 83G
set balance_count = 0
set balance_loads = 1
set load = probe
let balance_vp = 2 + 0*frequency
let balance_vn = 2 + 0*frequency
.include ../../benches/lib/balance.inc
.include ../../benches/lib/balance_worst.inc
.endc
.end
