* band edges without an S21 vector
* expect no gain_min_db
* expect no s11_max_db
* expect error
* expect text vector s21db is not available
* expect text band: no valid points in 76 to 81 GHz
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R2 in out 17.61

.control
sp lin 200 1G 200G
let s11db = db(S_1_1)
.include ../../benches/lib/band.inc
.endc
.end
