* K and mu without an S22 vector
* expect no k_min
* expect no mu_min
* expect error
* expect text vector s22 is not available
* expect text kmu: K or mu not finite
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 250
R2 p2 0 100
Rf p1 p2 500
Gm 0 p2 p1 0 38m

.control
sp lin 20 1G 200G
let s11 = S_1_1
let s12 = S_1_2
let s21 = S_2_1
.include ../../benches/lib/kmu.inc
if kmu_ok
  let k_min = k_low
  let mu_min = mu_low
  print k_min mu_min
end
.endc
.end
