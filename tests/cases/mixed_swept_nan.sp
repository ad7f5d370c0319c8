* swept mu with a NaN in S22
* expect no mu_dd_low
* expect no mu_cc_low
* expect no k_dd_low
* expect text kmu_swept: no valid mixed-mode S-parameters
* The ring of mixed_ring with one NaN in the middle of the sweep.
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 11 76G 81G
let one = unitvec(length(frequency))
let s11 = 0*one
let s12 = 0.5/sqrt(2)*one
let s13 = 0.5/sqrt(2)*one
let s21 = 10/sqrt(2)*one
let s31 = -10/sqrt(2)*one
let s22 = 0.15*one
let s23 = -0.15*one
let s32 = 0.15*one
let s33 = -0.15*one
let overflow = 1e308*10
let s22[5] = overflow - overflow
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/kmu_swept.inc
if swept_ok
  print mu_dd_low mu_cc_low k_dd_low
end
.endc
.end
