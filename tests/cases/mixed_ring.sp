* swept mu of a ring of one-way gains 1 -> d -> c -> 1
* expect mu_dd_low 0.6667 0.001
* expect mu_cc_low 0.6667 0.001
* expect text kmu_swept: K not finite
* mmd1 = 10, mmcd = 0.3 and mm1c = 0.5, every other entry 0, so the loop gain
* is 1.5. With c terminated in G the differential two-port has S11 = S22 = 0,
* S21 = 10 and S12 = 0.15 G, so mu = 1/(1.5 |G|); with d terminated the
* common-mode two-port has S12 = 0.5 and S21 = 3 G, the same mu. The smallest
* mu is 1/1.5, at every point on the circle. Matched, both two-ports are
* unilateral and mu is unbounded; K, taken only there, is unbounded too, so
* the flag stays low and mu is printed without it.
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 11 76G 81G
let one = unitvec(length(frequency))

* s12 = s13 = mm1c/sqrt2, s21 = -s31 = mmd1/sqrt2, s22 = s32 = -s23 = -s33 = mmcd/2
let s11 = 0*one
let s12 = 0.5/sqrt(2)*one
let s13 = 0.5/sqrt(2)*one
let s21 = 10/sqrt(2)*one
let s31 = -10/sqrt(2)*one
let s22 = 0.15*one
let s23 = -0.15*one
let s32 = 0.15*one
let s33 = -0.15*one
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/kmu_swept.inc
print mu_dd_low mu_cc_low
.endc
.end
