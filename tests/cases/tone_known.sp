* tone of known size with an offset and a harmonic
* expect gain_db 12.0 0.05
Bout out 0 v = 0.1 + 12.589e-3*sin(2*pi*79e9*time + 0.7) + 3e-3*sin(2*pi*158e9*time)
Rout out 0 50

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
