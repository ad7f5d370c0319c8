* caurix power: supply power while enabled, and the idle output
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* enable rises at 5 ns
Ven enp 0 pulse(0 {vdd} 5n 100p 100p 1 2)
Ren enp en 100

* quiet 50 ohm ports
Rin rfin 0 50 noisy=0
Rout rfout 0 50 noisy=0

xlna rfin rfout en vdd 0 caurix_lna

.option method=gear reltol=1e-4
.save i(Vsup) v(vsup) v(rfout)

.control
tran 5p 200n 0 5p

* average over the last 50 ns
meas tran idd_avg avg i(Vsup) from=150n to=200n
let out_abs = abs(v(rfout))
meas tran out_peak max out_abs from=150n to=200n
meas tran vsupply avg v(vsup) from=150n to=200n
let supply_mw = -idd_avg * vsupply * 1000
let idle_peak_mv = out_peak * 1000
print supply_mw
print idle_peak_mv
.endc
.end
