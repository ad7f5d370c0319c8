* caurix sparam: gain and input match, 76 to 81 GHz
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm ports
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 1 portnum 2 z0 50

xlna rfin rfout en vdd 0 caurix_lna

.control
optran 1 1 1 0 0 0
op
.include lib/probe.inc
.include lib/guard.inc

if bias_ok
  * 0.2 GHz steps, 26 points in the band
  sp lin 101 70G 90G
  let s21db = db(S_2_1)
  let s11db = db(S_1_1)
  .include lib/band.inc

  * curves for the plots
  let s22db = db(S_2_2)
  wrdata sparam.dat s21db s11db s22db
end
.endc
.end
