* 79 GHz tone through a 3 dB resistive pad
* expect gain_db -3.0 0.05
Vsig sig 0 dc 0 sin(0 6.3246m 79G 1n)
Rsig sig in 50
R1 in 0 292.4
R2 in out 17.61
R3 out 0 292.4
Rload out 0 50

.control
tran 0.5p 12n 0 0.5p
let vout = v(out)
let vsrc_amp = 6.3246m
let fsig = 79G
let tstart = 2n
let tstop = 12n
.include ../../benches/lib/tone.inc
.endc
.end
