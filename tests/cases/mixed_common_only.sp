* an output pair that carries only the common mode
* expect no gain_min_db
* expect no cmrr_db
* expect text balance: no differential output into the matched load
* expect no amplitude_balance_db
* expect no phase_balance_deg
* S21 = S31 = 2 at 30 degrees, so Sds21 = 0: there is no differential gain
* to print and no CMRR. Equal and in phase, the outputs are 180 degrees from
* opposition.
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
let s21 = 2*(cos(30*pi/180) + j(sin(30*pi/180)))*one
let s31 = 2*(cos(30*pi/180) + j(sin(30*pi/180)))*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
