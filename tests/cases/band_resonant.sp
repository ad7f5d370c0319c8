* band edges: resonant input and output, worse on both sides of the band
* expect gain_min_db 24.8069 0.002
* expect s11_max_db -14.4907 0.002
* The series L1 C1 resonates at 78.50 GHz and the output tank at 78.41 GHz.
* S11 = jX/(100 + jX) with X = w L1 - 1/(w C1), S21 = 2 gm 50/(100 + jX) (50 || R2 || L2 || C2).
* In the band the gain is least at 81 GHz (24.8698 dB at 76 GHz) and S11 largest
* at 76 GHz (-14.7938 dB at 81 GHz). Just outside, the gain is 24.6902 dB at
* 75.8 GHz and 24.6367 dB at 81.2 GHz, S11 -13.8380 and -14.1580 dB.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
L1 in series 600p
C1 series mid 6.85f
R1 mid 0 50
Gm 0 out mid 0 0.5
R2 out 0 200
L2 out 0 10p
C2 out 0 412f

.control
sp lin 101 70G 90G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
.endc
.end
