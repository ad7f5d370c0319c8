* differential figures from a sweep that stops below the band
* expect no gain_min_db
* expect no s11_max_db
* expect no amplitude_balance_db
* expect no phase_balance_deg
* expect no cmrr_db
* expect no sdd22_max_db
* expect text balance: no valid points in 76 to 81 GHz for the matched load
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 50 1G 50G
let one = unitvec(length(frequency))
let s11 = 0.1*one
let s12 = 0.01*one
let s13 = 0.01*one
let s22 = 0.25*one
let s23 = 0.05*one
let s32 = 0.05*one
let s33 = 0.25*one
let s21 = 2*one
let s31 = -1.5*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
