* Caurix differential variant standby current
.include ../../spice/caurix_lna_diff.spice

* The supply ramps from zero with uic because the all-off operating point
* does not converge at 125 C.
Vsup vsup 0 pwl(0 0 200n {vdd})
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven enp 0 0
Ren enp en 100
xlna rfin outp outn 0 en vdd 0 caurix_lna_diff

.option method=gear reltol=1e-4

.control
.include ../lib/standby_run.inc
.endc
.end
