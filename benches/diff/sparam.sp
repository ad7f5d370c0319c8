* caurix_lna_diff sparam: differential gain, input and output match, balance into a mixer's loads
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm at rfin and at each output, also the source and the 25 ohm load of the ac runs
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp pp 0 dc 0 ac 0 portnum 2 z0 50
Vn pn 0 dc 0 ac 0 portnum 3 z0 50
Rpp outp pp 1m
Rpn outn pn 1m

* a mixer's loads: 100 ohm across, and 20 fF a side
Rdiff outp outn 1e12
Cp outp 0 1e-21
Cn outn 0 1e-21

* centre tap tied, later open through a mixer's bias
Rcm cm 0 1m

xlna rfin outp outn cm en vdd 0 caurix_lna_diff

.control
optran 1 1 1 0 0 0
op
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  set balance_count = 0
  set balance_loads = 6
  foreach rcm 1m 10k
    alter Rcm $rcm

    * matched ports: gain, input and output match
    sp lin 101 70G 90G
    .include ../lib/sparam3.inc
    .include ../lib/mixed.inc
    .include ../lib/differential.inc
    if $rcm eq 1m
      let gain_curve = db(mmd1)
      let sdd22_curve = db(mmdd)
      wrdata sparam.dat gain_curve sdd22_curve
    end

    * common mode in 25 ohm, the probe station
    set load = r25_cm$rcm
    ac lin 101 70G 90G
    let balance_vp = v(outp)
    let balance_vn = v(outn)
    .include ../lib/balance.inc
    set r25 = $curplot

    * common mode open, a Gilbert pair on its tail
    alter Rpp 1e12
    alter Rpn 1e12
    alter Rdiff 100
    set load = open_cm$rcm
    ac lin 101 70G 90G
    let balance_vp = v(outp)
    let balance_vn = v(outn)
    .include ../lib/balance.inc
    set open = $curplot

    * 20 fF a side, a Gilbert pair's input
    alter Cp 20f
    alter Cn 20f
    set load = c20_cm$rcm
    ac lin 101 70G 90G
    let balance_vp = v(outp)
    let balance_vn = v(outn)
    .include ../lib/balance.inc

    * curves, worst of the three loads at each frequency, cm tied
    if $rcm eq 1m
      let amplitude_curve = {$r25}.balance_amplitude_curve
      let phase_curve = {$r25}.balance_phase_curve
      let cmrr_curve = {$r25}.balance_rejection_curve
      foreach other $open $curplot
        let other_amplitude = {$other}.balance_amplitude_curve
        let other_phase = {$other}.balance_phase_curve
        let other_cmrr = {$other}.balance_rejection_curve
        let amplitude_curve = amplitude_curve + (other_amplitude - amplitude_curve)*(other_amplitude gt amplitude_curve)
        let phase_curve = phase_curve + (other_phase - phase_curve)*(other_phase gt phase_curve)
        let cmrr_curve = cmrr_curve + (other_cmrr - cmrr_curve)*(other_cmrr lt cmrr_curve)
      end
      wrdata balance.dat amplitude_curve phase_curve cmrr_curve
    end
    alter Cp 1e-21
    alter Cn 1e-21
    alter Rdiff 1e12
    alter Rpp 1m
    alter Rpn 1m
  end
  .include ../lib/balance_worst.inc
end
.endc
.end
