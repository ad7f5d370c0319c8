* caurix_lna_diff function: 79 GHz tone gain to the differential output after the enable rises
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n

* enable rises at 10 ns
Ven enp 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren enp en 100

* -40 dBm available from 50 ohm, from 110 ns, once every stage has woken
Vsig sig 0 dc 0 sin(0 6.3246m 79G 110n)
Rsig sig rfin 50 noisy=0
Rloadp outp 0 50 noisy=0
Rloadn outn 0 50 noisy=0

xlna rfin outp outn 0 en vdd 0 caurix_lna_diff

* Trapezoidal steps, because gear's damping takes about 0.25 dB off the tone
* gain at 79 GHz. trtol=1 holds the steps near 0.26 ps while the tone runs, which
* keeps the gain within 0.1 dB of the ac result at every corner.
.option method=trap reltol=1e-4 trtol=1
.save v(outp) v(outn)

.control
* 50 ps at most through wake-up
tran 10p 113n 0 50p

* As a 50 ohm wave, so the tone gain is the transducer gain into 100 ohm
let vout = (v(outp) - v(outn))/sqrt(2)
let vsrc_amp = 6.3246m
let fsig = 79G
* 158 whole periods after 1 ns of settling. In a run made while designing with
* the tone on from 100 ns, the 1 ns windows from 101 to 120 ns read within
* 0.01 dB of each other at typical and slow_cold, and the first one 0.2 dB low.
let tstart = 111n
let tstop = 113n
.include ../lib/tone.inc
.endc
.end
