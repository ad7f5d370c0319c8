* balance of outputs at -178 and 0 degrees
* expect phase_balance_deg 2 0.001
* expect amplitude_balance_db 0 0.001
* expect cmrr_db 35.1616 0.001
* S21/S31 = 1 at -178 degrees, 2 degrees short of opposition. Sds21/Scs21 is
* (1 - S31/S21)/(1 + S31/S21), of magnitude cot 1 degree: CMRR 35.16 dB.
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
let s21 = 2*(cos(-178*pi/180) + j(sin(-178*pi/180)))*one
let s31 = 2*(cos(0*pi/180) + j(sin(0*pi/180)))*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
