* band edges from a sweep that stops below the band
* expect no gain_min_db
* expect text band: no valid points
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R2 in out 17.61

.control
sp lin 50 1G 50G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
.endc
.end
