* 3 dB resistive pad at 290 K: noise figure
* expect nf_db 3.0 0.02
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 noisy=0
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
Rload out 0 50 noisy=0
.temp 16.85

.control
noise v(out) Vsrc lin 1 79G 79G
let rsource = 50
.include ../../benches/lib/nf.inc
.endc
.end
