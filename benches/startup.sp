* Caurix start-up after a slow supply ramp
.include ../spice/caurix_lna.spice

* 10 us ramp with the enable tied to the supply, then an enable cycle
Vsup vsup 0 pwl(0 0 10u {vdd})
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven enp 0 pwl(0 0 10u {vdd} 11.2u {vdd} 11.2001u 0 12u 0 12.0001u {vdd})
Ren enp en 100
xlna rfin rfout en vdd 0 caurix_lna

.option method=gear reltol=1e-4

.control
.include lib/startup_run.inc
.endc
.end
