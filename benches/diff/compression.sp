* caurix_lna_diff compression: 79 GHz tone gain to the differential output at small signal and at pin_dbm
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* pin_dbm available from 50 ohm, set for each run
.param pin={pin_dbm}
.param drive={sqrt(8*50*1e-3*pow(10, pin/10))}
Vsig sig 0 dc 0 sin(0 {drive} 79G 0)
Rsig sig rfin 50 noisy=0
Rloadp outp 0 50 noisy=0
Rloadn outn 0 50 noisy=0
Rcm cm 0 1m

xlna rfin outp outn cm en vdd 0 caurix_lna_diff

* trapezoidal steps, as in the function bench
.option method=trap reltol=1e-4 trtol=1 klu
.save v(outp) v(outn)

.control
optran 1 1 1 0 0 0
op

* driven, then at -50 dBm
* The differential voltage is scaled by 1/sqrt(2), as in the model bench.
* The stage bias settles within 0.02 dB by 2 ns in the model.
tran 1p 3n 0 1p
let vout = (v(outp) - v(outn))/sqrt(2)
let vsrc_amp = @vsig[sin][1]
let fsig = 79G
let tstart = 2n
let tstop = 3n
.include ../lib/tone.inc
set drive_plot = $curplot

alter @vsig[sin] = [ 0 2m 79G 0 ]
tran 1p 3n 0 1p
let vout = (v(outp) - v(outn))/sqrt(2)
let vsrc_amp = @vsig[sin][1]
let fsig = 79G
let tstart = 2n
let tstop = 3n
.include ../lib/tone.inc
let compression_db = gain_db - {$drive_plot}.gain_db
print compression_db
.endc
.end
