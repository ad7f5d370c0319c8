* swept mu of a resistive three-port
* expect mu_dd_low > 1
* expect mu_cc_low > 1
* expect k_dd_low > 1
* expect mu_dd_low 2.9729 0.001
* expect mu_cc_low 2.7259 0.001
* expect k_dd_low 125.008 0.01
* Passive and reciprocal, so every reduced two-port with a passive
* termination is passive and mu is above 1. The values follow from the port
* admittance matrix with the inner node x eliminated, S = (1 + 50Y)^-1 (1 - 50Y),
* the mixed-mode matrix of S and the 17 terminations. The differential
* two-port is worst with the common mode shorted (G = -1), the common-mode
* one with the differential mode open (G = +1), neither at the matched point.
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50
V3 c 0 dc 0 ac 1 portnum 3 z0 50
Ra a x 30
Rb b x 20
Rc c x 70
Rx x 0 40
Rbc b c 150
Rshunt a 0 200

.control
sp lin 11 76G 81G
let s11 = S_1_1
let s12 = S_1_2
let s13 = S_1_3
let s21 = S_2_1
let s22 = S_2_2
let s23 = S_2_3
let s31 = S_3_1
let s32 = S_3_2
let s33 = S_3_3
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/kmu_swept.inc
if swept_ok
  print mu_dd_low mu_cc_low k_dd_low
end
.endc
.end
