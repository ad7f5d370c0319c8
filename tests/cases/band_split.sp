* band edges: gain worst at 76 GHz and S11 worst at 81 GHz
* expect gain_min_db 18.5679 0.002
* expect s11_max_db -14.0019 0.002
* S11 = jX/(100 + jX) with X = w L1 gets worse with frequency, and
* S21 = 2 gm 50/(100 + jX) (50 || 50 || L2) improves. The gain is 18.8278 dB at
* 81 GHz and 18.5567 dB at 75.8 GHz; S11 is -14.5346 dB at 76 GHz and
* -13.9813 dB at 81.2 GHz.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
L1 in mid 40p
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
