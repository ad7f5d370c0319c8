* caurix_lna_diff power: supply power while enabled, and the idle outputs
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* enable rises at 5 ns
Ven enp 0 pulse(0 {vdd} 5n 100p 100p 1 2)
Ren enp en 100

* quiet 50 ohm ports, centre tap tied
Rin rfin 0 50 noisy=0
Routp outp 0 50 noisy=0
Routn outn 0 50 noisy=0

xlna rfin outp outn 0 en vdd 0 caurix_lna_diff

.option method=gear reltol=1e-4
.save i(Vsup) v(vsup) v(outp) v(outn)

.control
* 5 ps steps throughout, to show an idle tone near 100 GHz
tran 5p 105n 0 5p

* average over the last 5 ns
* The supply current still creeps up after wake-up, with a time constant near
* 12 ns. In a 200 ns run at typical, 10 ns averages from 90, 100 and 110 ns read
* 0.13%, 0.05% and 0.02% under the 150 to 200 ns average.
meas tran idd_avg avg i(Vsup) from=100n to=105n
* larger of the two outputs
let out_abs = (abs(v(outp)) + abs(v(outn)) + abs(abs(v(outp)) - abs(v(outn))))/2
meas tran out_peak max out_abs from=100n to=105n
meas tran vsupply avg v(vsup) from=100n to=105n
let supply_mw = -idd_avg * vsupply * 1000
let idle_peak_mv = out_peak * 1000
print supply_mw
print idle_peak_mv
.endc
.end
