* one load of the balance cases: Vn = 1 and Vp = -10^(adb/20) at pdeg short
* of opposition, from the vectors adb and pdeg
let balance_vp = -(10^(adb/20))*(cos(pdeg*pi/180) - j(sin(pdeg*pi/180)))
let balance_vn = 1 + 0*adb
.include ../../benches/lib/balance.inc
