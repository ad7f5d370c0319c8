* startup: stage currents after the supply ramp and an enable cycle
save @l.xlna.xamp.xframe.xis1.xlc.l1[i] @l.xlna.xamp.xframe.xis2.xlc.l1[i] @l.xlna.xamp.xout.xlc.l1[i] xlna.xamp.xcore.ptat
tran 1n 13u 0 10n uic

.include probe.inc

.include restart.inc
