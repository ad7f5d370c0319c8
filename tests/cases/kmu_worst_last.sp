* K and mu smallest at the last point of the sweep
* expect k_min 1.8009 0.001
* expect mu_min 1.4503 0.001
* The network of active_sparam with its transconductance behind a 100 GHz
* high pass, so K and mu fall along the sweep to 100 GHz, where H = (1 + j)/2.
* There y12 y21 = (42 + 38j) uS^2 and K = 51/sqrt 802, as in kmu_worst_first.
* At 1 GHz K is 34.3.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 250
R2 p2 0 100
Rf p1 p2 500
Ebuffer drive 0 p1 0 1
Cpole drive control 1.59154943f
Rpole control 0 1k
Gm 0 p2 control 0 38m

.control
sp lin 100 1G 100G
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
