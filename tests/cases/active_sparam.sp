* active two-port with feedback: K below 1
* expect k_min < 1
* expect k_min 0.8 0.001
* expect mu_min 0.875 0.001
* Y = [6 -2; -40 12] mS, frequency independent. K = (2 g11 g22 - Re y12 y21)/|y12 y21|
* = (144 - 80)/80 = 0.8. With y = 50 Y, S = (1 + y)^-1 (1 - y) = [33 5; 100 18]/47
* and delta = 2/47, so mu = (1 - |S11|^2)/(|S22 - delta S11*| + |S12 S21|) = 1120/1280 = 7/8.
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
let s22 = S_2_2
.include ../../benches/lib/kmu.inc
if kmu_ok
  let k_min = k_low
  let mu_min = mu_low
  print k_min mu_min
end
.endc
.end
