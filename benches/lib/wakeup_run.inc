* wakeup: stage currents from the enable edge
save @l.xlna.xamp.xframe.xis1.xlc.l1[i] @l.xlna.xamp.xframe.xis2.xlc.l1[i] @l.xlna.xamp.xout.xlc.l1[i] xlna.xamp.xcore.ptat
tran 0.5n 1.5u 0 1n uic

.include probe.inc
let t_edge = 1u

* final currents
let last = length(time) - 1
let ic1_ma = ic1[last] * 1e3
let ic2_ma = ic2[last] * 1e3
let ic3_ma = ic3[last] * 1e3
let ptat_mv = vptat[last] * 1e3
print ic1_ma ic2_ma ic3_ma ptat_mv

.include settle.inc

* curves for the plots
wrdata wakeup.dat ic1 ic2 ic3
