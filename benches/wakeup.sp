* Caurix wake-up from power-down
.include ../spice/caurix_lna.spice

* The supply ramps from zero with uic because the all-off operating point
* does not converge at 125 C. The amplifier then sits powered down until the edge.
Vsup vsup 0 pwl(0 0 200n {vdd})
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven enp 0 pwl(0 0 1u 0 1.0001u {vdd})
Ren enp en 100
xlna rfin rfout en vdd 0 caurix_lna

.option method=gear reltol=1e-4

.control
save @l.xlna.xamp.xframe.xis1.xlc.l1[i] @l.xlna.xamp.xframe.xis2.xlc.l1[i] @l.xlna.xamp.xframe.xout.xlc.l1[i] xlna.xamp.xcore.ptat
tran 0.5n 1.5u 0 1n uic

.include lib/probe.inc
let t_edge = 1u

* final currents
let last = length(time) - 1
let ic1_ma = ic1[last] * 1e3
let ic2_ma = ic2[last] * 1e3
let ic3_ma = ic3[last] * 1e3
let ptat_mv = vptat[last] * 1e3
print ic1_ma ic2_ma ic3_ma ptat_mv

.include lib/settle.inc

* curves for the plots
wrdata wakeup.dat ic1 ic2 ic3
.endc
.end
