* half-power resistive pad: S-parameters, K and mu
* expect gain_min_db -3.0103 0.001
* expect s11_max_db < -60
* expect k_min 1.25 0.001
* expect mu_min 2.0 0.001
* Shunt arms 50(3 + 2 sqrt 2) and a series arm 25 sqrt 2 match 50 ohm and pass
* half the power: S11 = S22 = 0, S21 = S12 = 1/sqrt 2, delta = -1/2.
* K = (1 + 1/4)/(2 * 1/2) = 1.25 and mu = 1/(1/2) = 2.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 291.42136
R2 in out 17.67767
R3 out 0 291.42136

.control
sp lin 200 1G 200G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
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
