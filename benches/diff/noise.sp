* caurix_lna_diff noise: noise figure at the differential output, 79 GHz
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* noiseless 50 ohm source and loads, centre tap tied
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rloadp outp 0 50 noisy=0
Rloadn outn 0 50 noisy=0

xlna rfin outp outn 0 en vdd 0 caurix_lna_diff

.control
optran 1 1 1 0 0 0
op
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  noise v(outp, outn) Vsrc lin 1 79G 79G
  setplot noise1
  let rsource = 50
  .include ../lib/nf.inc

  * NF over the band for the plots
  noise v(outp, outn) Vsrc lin 51 76G 81G
  setplot noise2
  let nf_curve = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*noise1.rsource))
  wrdata noise.dat nf_curve
end
.endc
.end
