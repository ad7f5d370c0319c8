* tone window past the end of the run
* expect no gain_db
Bout out 0 v = 12.619e-3*sin(2*pi*79e9*time)
Rout out 0 50

.control
tran 0.5p 5n 0 0.5p
let vout = v(out)
let vsrc_amp = 6.3246m
let fsig = 79G
let tstart = 2n
let tstop = 12n
.include ../../benches/lib/tone.inc
.endc
.end
