* balance of outputs in phase, at 0 and 0 degrees
* expect phase_balance_deg 180 0.001
* expect amplitude_balance_db 6.0206 0.001
* expect gain_min_db -3.0103 0.001
* expect cmrr_db -9.5424 0.001
* S21 = 2 and S31 = 1: S21/S31 = 2 at 0 degrees, 180 degrees from opposition
* and 20 log 2 = 6.02 dB apart. Sds21 = 1/sqrt2, -3.01 dB, and Scs21 = 3/sqrt2,
* so the CMRR is 20 log 1/3 = -9.54 dB.
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 11 76G 81G
let one = unitvec(length(frequency))
let s11 = 0.1*one
let s12 = 0.01*one
let s13 = 0.01*one
let s22 = 0.25*one
let s23 = 0.05*one
let s32 = 0.05*one
let s33 = 0.25*one
let s21 = 2*(cos(0) + j(sin(0)))*one
let s31 = (cos(0) + j(sin(0)))*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
