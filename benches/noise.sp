* caurix noise: noise figure at 79 GHz
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* noiseless 50 ohm source and load
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

xlna rfin rfout en vdd 0 caurix_lna

.control
optran 1 1 1 0 0 0
op
.include lib/probe.inc
.include lib/guard.inc

if bias_ok
  noise v(rfout) Vsrc lin 1 79G 79G
  setplot noise1
  let rsource = 50
  .include lib/nf.inc
end
.endc
.end
