* whole amplifier with the enable held low
* kit typical
* expect no nf_db
* expect text bias: off
.include ../../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0
xlna rfin rfout en vdd 0 caurix_lna

.control
optran 1 1 1 0 0 0
op
.include ../../benches/lib/probe.inc
.include ../../benches/lib/guard.inc
if bias_ok
  noise v(rfout) Vsrc lin 1 79G 79G
  let rsource = 50
  .include ../../benches/lib/nf.inc
end
.endc
.end
