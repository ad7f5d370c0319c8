* caurix_lna_diff stability: the three-port with each mode's termination swept, and each stage in place
.include ../../spice/caurix_lna_diff.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm at rfin and at each output, also the terminations in the ac runs
Vin rfin 0 dc 0 ac 0 portnum 1 z0 50
Vp outp 0 dc 0 ac 0 portnum 2 z0 50
Vn outn 0 dc 0 ac 0 portnum 3 z0 50
* centre tap tied, later open through a mixer's bias
Rcm cm 0 1m

xlna rfin outp outn cm en vdd 0 caurix_lna_diff

* test currents into each stage's base and collector
Itb1 0 xlna.b1 dc 0 ac 0
Itc1 0 xlna.xamp.c1 dc 0 ac 0
Itb2 0 xlna.xamp.b2 dc 0 ac 0
Itc2 0 xlna.xamp.c2 dc 0 ac 0
Itb3 0 xlna.xamp.b3 dc 0 ac 0
Itc3 0 xlna.xamp.c3 dc 0 ac 0

.control
optran 1 1 1 0 0 0
op
.include ../lib/probe.inc
.include ../lib/guard.inc

if bias_ok
  * centre tap tied
  sp dec 200 1G 200G
  .include ../lib/sparam3.inc
  .include ../lib/mixed.inc
  .include ../lib/kmu_swept.inc
  let tied_ok = swept_ok
  if tied_ok
    let k_tied = k_dd_low
    let mu_tied = mu_dd_low
    let mu_cm_tied = mu_cc_low
    print k_tied mu_tied mu_cm_tied
  end
  set tied = $curplot
  foreach n 1 2 3
    .include ../lib/stage_kmu.inc
  end

  * centre tap open at RF, through a mixer's bias
  alter Rcm 10k
  sp dec 200 1G 200G
  .include ../lib/sparam3.inc
  .include ../lib/mixed.inc
  .include ../lib/kmu_swept.inc
  if swept_ok
    let k_open = k_dd_low
    let mu_open = mu_dd_low
    let mu_cm_open = mu_cc_low
    print k_open mu_open mu_cm_open
  end
  * the smaller of the two, as the locked figures
  * if does not expand {$tied}, so the tied figures are copied first.
  let tied_ok = {$tied}.tied_ok
  if swept_ok and tied_ok
    let k_tied = {$tied}.k_tied
    let mu_tied = {$tied}.mu_tied
    let mu_cm_tied = {$tied}.mu_cm_tied
    let k_min = k_open
    let mu_min = mu_open
    let mu_cm_min = mu_cm_open
    if k_tied lt k_min
      let k_min = k_tied
    end
    if mu_tied lt mu_min
      let mu_min = mu_tied
    end
    if mu_cm_tied lt mu_cm_min
      let mu_cm_min = mu_cm_tied
    end
    print k_min mu_min mu_cm_min
  end
  foreach n 1 2 3
    .include ../lib/stage_kmu.inc
  end
end
.endc
.end
