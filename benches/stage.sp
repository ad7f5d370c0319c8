* caurix stage: mu of each placement of the drawn gain stage in place
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm ports, the terminations in the ac runs
Vin rfin 0 dc 0 ac 0 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50

xlna rfin rfout en vdd 0 caurix_lna

* test currents at stages 2 and 3, the placements of caurix_stage
Itb2 0 xlna.xamp.b2 dc 0 ac 0
Itc2 0 xlna.xamp.c2 dc 0 ac 0
Itb3 0 xlna.xamp.b3 dc 0 ac 0
Itc3 0 xlna.xamp.c3 dc 0 ac 0

.control
optran 1 1 1 0 0 0
op
.include lib/probe.inc
.include lib/guard.inc

if bias_ok
  * stage 2, then stage 3 in the plot of its own last run
  set n = 2
  .include lib/stage_kmu.inc
  set stage2_plot = $curplot
  set n = 3
  .include lib/stage_kmu.inc

  * smallest over the placements
  let mu_min = mu_stage3
  let mu_other = {$stage2_plot}.mu_stage2
  if mu_other lt mu_min
    let mu_min = mu_other
  end
  print mu_min
end
.endc
.end
