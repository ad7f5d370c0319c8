* caurix_lna_diff touchstone: three-port S-parameters, 1 to 200 GHz, for system simulation
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm at rfin and at each output
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp outp 0 dc 0 ac 0 portnum 2 z0 50
Vn outn 0 dc 0 ac 0 portnum 3 z0 50
* centre tap tied, as through a mixer's bias bypass
Rcm cm 0 1m

xlna rfin outp outn cm en vdd 0 caurix_lna_diff

* the corner's inductor law, printed for the file's header
Vqlow qlow 0 {inductor_q_low}

.control
optran 1 1 1 0 0 0
op
let inductor_q_low = v(qlow)
print inductor_q_low
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  * 0.1 GHz steps, 1991 points
  sp lin 1991 1G 200G
  .include ../lib/sparam3.inc
  * wrs2p writes two ports only; wrdata writes each complex vector as its
  * real and imaginary parts, row by row of the S-matrix
  set wr_singlescale
  wrdata caurix_diff.dat s11 s12 s13 s21 s22 s23 s31 s32 s33
  let points = length(frequency)
  print points
end
.endc
.end
