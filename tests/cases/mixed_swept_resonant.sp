* swept mu with the common mode fully reflected
* expect no mu_dd_low
* expect no mu_cc_low
* expect no k_dd_low
* expect text kmu_swept: reduced S-parameters not finite
* The ring of mixed_ring with mmcc = 1: terminated in G = +1 the common mode
* sees 1 - mmcc G = 0, and the reduced differential two-port has no value.
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 11 76G 81G
let one = unitvec(length(frequency))

* the ring with 0.5 added to s22, s23, s32 and s33
let s11 = 0*one
let s12 = 0.5/sqrt(2)*one
let s13 = 0.5/sqrt(2)*one
let s21 = 10/sqrt(2)*one
let s31 = -10/sqrt(2)*one
let s22 = 0.65*one
let s23 = 0.35*one
let s32 = 0.65*one
let s33 = 0.35*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/kmu_swept.inc
if swept_ok
  print mu_dd_low mu_cc_low k_dd_low
end
.endc
.end
