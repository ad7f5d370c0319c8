* active two-port of active_sparam with its ports exchanged
* expect k_min 0.8 0.001
* expect mu_min 0.93548 0.001
* K does not depend on the port order. mu becomes the other port's
* mu' = (1 - |S22|^2)/(|S11 - delta S22*| + |S12 S21|) = 1885/2015 = 29/31
* with S = [33 5; 100 18]/47 and delta = 2/47 of the network in its own order.
V1 p2 0 dc 0 ac 1 portnum 1 z0 50
V2 p1 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 250
R2 p2 0 100
Rf p1 p2 500
Gm 0 p2 p1 0 38m

.control
sp lin 20 1G 200G
let s11 = S_1_1
let s12 = S_1_2
let s21 = S_2_1
let s22 = S_2_2
.include ../../benches/lib/kmu.inc
if kmu_ok
  let k_min = k_low
  let mu_min = mu_low
  print k_min mu_min
end
.endc
.end
