* Q and inductance of xind between node a and ground
Iq 0 a dc 0 ac 1

.control
* 1 GHz steps, so 20, 34, 79, 150 and 200 GHz are points 0, 14, 59, 130 and 180
ac lin 181 20G 200G
let zq = v(a)
let qind = imag(zq)/real(zq)
let q_20 = qind[0]
let q_34 = qind[14]
let q_79 = qind[59]
let q_150 = qind[130]
let q_200 = qind[180]
let l_79_ph = imag(zq[59])/(2*pi*79e9)*1e12
print q_20 q_34 q_79 q_150 q_200 l_79_ph
.endc
