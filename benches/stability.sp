* caurix stability: K and mu of the amplifier and of each stage in place
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm ports, also the terminations in the ac runs
Vin rfin 0 dc 0 ac 0 portnum 1 z0 50
Vout rfout 0 dc 0 ac 0 portnum 2 z0 50

xlna rfin rfout en vdd 0 caurix_lna

* test currents into each stage's base and collector
* ngspice names a node inside xlna by its instance path, so these sources
* reach the stage nodes without a port on the amplifier.
Itb1 0 xlna.b1 dc 0 ac 0
Itc1 0 xlna.xamp.c1 dc 0 ac 0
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
  * whole amplifier
  sp dec 200 1G 200G
  let s11 = S_1_1
  let s12 = S_1_2
  let s21 = S_2_1
  let s22 = S_2_2
  .include lib/kmu.inc
  if kmu_ok
    let k_min = k_low
    let mu_min = mu_low
    print k_min mu_min
    wrdata stability.dat kfactor mufactor
  end

  * One unit current at a time gives one column of the node impedance
  * matrix with the rest of the amplifier in place. Each run's plot name is
  * kept, and {$name}.vector reads a vector back from that plot.
  foreach n 1 2 3
    .include lib/stage_kmu.inc
  end
end
.endc
.end
