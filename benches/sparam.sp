* try
.include ../spice/caurix_inductor.spice
V1 in 0 dc 1 ac 1
X1 in out caurix_inductor l=100p
R2 out 0 50
.control
ac lin 3 70G 90G
let g = db(v(out))
.include lib/try.inc
if zz > 2
meas ac gain_min_db min g from=76G to=81G
end
let s11_max_db = zz
print s11_max_db
.endc
.end
