* caurix_lna_diff sparam: differential gain, input match, balance and output match
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm at rfin and at each output
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp outp 0 dc 0 ac 0 portnum 2 z0 50
Vn outn 0 dc 0 ac 0 portnum 3 z0 50
* centre tap tied, later open through a mixer's bias
Rcm cm 0 1m

xlna rfin outp outn cm en vdd 0 caurix_lna_diff

.control
optran 1 1 1 0 0 0
op
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  * every figure with the centre tap tied, then open; curves tied
  foreach rcm 1m 10k
    alter Rcm $rcm
    sp lin 101 70G 90G
    .include ../lib/sparam3.inc
    .include ../lib/mixed.inc
    if mixed_ok
      .include ../lib/balance.inc
      if $rcm eq 1m
        let gain_curve = db(mmd1)
        let amplitude_curve = db(s21/s31)
        let phase_curve = 180 - abs(cph(s21/s31))*180/pi
        let cmrr_curve = db(mmd1) - db(mmc1)
        let sdd22_curve = db(mmdd)
        wrdata sparam.dat gain_curve amplitude_curve phase_curve cmrr_curve sdd22_curve
      end
    end
  end
end
.endc
.end
