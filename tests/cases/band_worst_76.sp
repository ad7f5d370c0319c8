* band edges: gain and S11 worst at 76 GHz, worse still below the band
* expect gain_min_db 18.5371 0.002
* expect s11_max_db -13.7663 0.002
* S11 = -jX/(100 - jX) with X = 1/(w C1), S21 = 2 gm 50/(100 - jX) (50 || 50 || L2),
* so both improve with frequency. At 81 GHz they are 18.8397 and -14.2978 dB,
* at 75.8 GHz 18.5242 and -13.7443 dB, and at 70 GHz 18.1165 and -13.0845 dB.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
C1 in mid 100f
R1 mid 0 50
Gm 0 out mid 0 0.5
R2 out 0 50
L2 out 0 50p

.control
sp lin 101 70G 90G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
.endc
.end
