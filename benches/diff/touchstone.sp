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

.control
optran 1 1 1 0 0 0
op
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  * 0.1 GHz steps, 1991 points
  sp lin 1991 1G 200G
  .include ../lib/sparam3.inc
  * wrs2p writes two ports only: real and imaginary parts, row by row
  let r11 = real(s11)
  let i11 = imag(s11)
  let r12 = real(s12)
  let i12 = imag(s12)
  let r13 = real(s13)
  let i13 = imag(s13)
  let r21 = real(s21)
  let i21 = imag(s21)
  let r22 = real(s22)
  let i22 = imag(s22)
  let r23 = real(s23)
  let i23 = imag(s23)
  let r31 = real(s31)
  let i31 = imag(s31)
  let r32 = real(s32)
  let i32 = imag(s32)
  let r33 = real(s33)
  let i33 = imag(s33)
  set wr_singlescale
  wrdata caurix_diff.dat r11 i11 r12 i12 r13 i13 r21 i21 r22 i22 r23 i23 r31 i31 r32 i32 r33 i33
  let points = length(frequency)
  print points
end
.endc
.end
