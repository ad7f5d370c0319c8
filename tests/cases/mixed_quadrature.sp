* balance of outputs at -90 and +90 degrees
* expect phase_balance_deg 0 0.001
* expect amplitude_balance_db 0 0.001
* expect gain_min_db 9.0309 0.001
* S21/S31 = 1 at -180 degrees, exactly out of phase. Sds21 = (S21 - S31)/sqrt2
* = -4j/sqrt2, 20 log 2 sqrt2 = 9.03 dB.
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
let s21 = 2*(cos(-90*pi/180) + j(sin(-90*pi/180)))*one
let s31 = 2*(cos(90*pi/180) + j(sin(90*pi/180)))*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
