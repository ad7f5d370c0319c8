* band edges: gain and S11 worst at 81 GHz, worse still above the band
* expect gain_min_db 13.0255 0.002
* expect s11_max_db -14.0019 0.002
* S11 = jX/(100 + jX) with X = w L1, S21 = 2 gm 50/(100 + jX) (50 || 50 || C2),
* so both get worse with frequency. At 76 GHz they are 13.5214 and -14.5346 dB,
* at 81.2 GHz 13.0061 and -13.9813 dB, and at 90 GHz 12.1818 and -13.1271 dB.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
L1 in mid 40p
R1 mid 0 50
Gm 0 out mid 0 0.5
R2 out 0 50
C2 out 0 200f

.control
sp lin 101 70G 90G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
.endc
.end
