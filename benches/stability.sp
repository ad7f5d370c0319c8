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
* ngspice names the nodes inside xlna as xlna.b1 and so on, so these sources
* reach the stage nodes without a port on the amplifier.
Itb1 0 xlna.b1 dc 0 ac 0
Itc1 0 xlna.c1 dc 0 ac 0
Itb2 0 xlna.b2 dc 0 ac 0
Itc2 0 xlna.c2 dc 0 ac 0
Itb3 0 xlna.b3 dc 0 ac 0
Itc3 0 xlna.c3 dc 0 ac 0

.control
optran 1 1 1 0 0 0
op
let ic1 = @q.xlna.xcore.xq1.xq.qnpn13g2[ic]
let ic2 = @q.xlna.xst2.xq.qnpn13g2[ic]
let ic3 = @q.xlna.xst3.xq.qnpn13g2[ic]
let i0 = @q.xlna.xcore.xptat.xq1.qnpn13g2[ic]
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
  end

  * One unit current at a time gives one column of the node impedance
  * matrix with the rest of the amplifier in place. Each run's plot name is
  * kept, and {$name}.vector reads a vector back from that plot.
  alter @Itb1[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b1)
  let zc = v(xlna.c1)
  set from_b1 = $curplot
  alter @Itb1[acmag] = 0
  alter @Itc1[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b1)
  let zc = v(xlna.c1)
  set from_c1 = $curplot
  alter @Itc1[acmag] = 0
  alter @Itb2[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b2)
  let zc = v(xlna.c2)
  set from_b2 = $curplot
  alter @Itb2[acmag] = 0
  alter @Itc2[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b2)
  let zc = v(xlna.c2)
  set from_c2 = $curplot
  alter @Itc2[acmag] = 0
  alter @Itb3[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b3)
  let zc = v(xlna.c3)
  set from_b3 = $curplot
  alter @Itb3[acmag] = 0
  alter @Itc3[acmag] = 1
  ac dec 200 1G 200G
  let zb = v(xlna.b3)
  let zc = v(xlna.c3)
  set from_c3 = $curplot
  alter @Itc3[acmag] = 0

  * Z to S at 50 ohm, then K and mu for each stage
  let z0 = 50
  let z11 = {$from_b1}.zb
  let z21 = {$from_b1}.zc
  let z12 = {$from_c1}.zb
  let z22 = {$from_c1}.zc
  let den = (z11 + z0) * (z22 + z0) - z12 * z21
  let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / den
  let s12 = 2 * z0 * z12 / den
  let s21 = 2 * z0 * z21 / den
  let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / den
  .include lib/kmu.inc
  if kmu_ok
    let k_stage1 = k_low
    let mu_stage1 = mu_low
    print k_stage1 mu_stage1
  end

  let z11 = {$from_b2}.zb
  let z21 = {$from_b2}.zc
  let z12 = {$from_c2}.zb
  let z22 = {$from_c2}.zc
  let den = (z11 + z0) * (z22 + z0) - z12 * z21
  let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / den
  let s12 = 2 * z0 * z12 / den
  let s21 = 2 * z0 * z21 / den
  let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / den
  .include lib/kmu.inc
  if kmu_ok
    let k_stage2 = k_low
    let mu_stage2 = mu_low
    print k_stage2 mu_stage2
  end

  let z11 = {$from_b3}.zb
  let z21 = {$from_b3}.zc
  let z12 = {$from_c3}.zb
  let z22 = {$from_c3}.zc
  let den = (z11 + z0) * (z22 + z0) - z12 * z21
  let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / den
  let s12 = 2 * z0 * z12 / den
  let s21 = 2 * z0 * z21 / den
  let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / den
  .include lib/kmu.inc
  if kmu_ok
    let k_stage3 = k_low
    let mu_stage3 = mu_low
    print k_stage3 mu_stage3
  end

end
.endc
.end
