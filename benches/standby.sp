* Caurix standby current
.include ../spice/caurix_lna.spice

* The supply ramps from zero with uic because the all-off operating point
* does not converge at 125 C.
Vsup vsup 0 pwl(0 0 200n {vdd})
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven enp 0 0
Ren enp en 100
xlna rfin rfout en vdd 0 caurix_lna

.option method=gear reltol=1e-4

.control
save vsup#branch xlna.xamp.xcore.ptat
tran 1n 3u 0 10n uic

* average over the last microsecond
meas tran idd_avg avg vsup#branch from=2u to=3u
let idd_ua = abs(idd_avg) * 1e6
let vptat = v(xlna.xamp.xcore.ptat)
let ptat_mv = vptat[length(time) - 1] * 1e3
print idd_ua ptat_mv
.endc
.end
