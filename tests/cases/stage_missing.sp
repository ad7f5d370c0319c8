* stage in place with no stage 2 nodes in the circuit
* expect no k_stage2
* expect no mu_stage2
* expect error
* expect text vector xlna.xamp.b2 is not available
* expect text kmu: K or mu not finite
.subckt pad_amp b1 vss
R1 b1 vss 291.42136
R2 b1 c1 17.67767
R3 c1 vss 291.42136
.ends pad_amp

.subckt pad_lna vss
xamp b1 vss pad_amp
.ends pad_lna

xlna 0 pad_lna

Itb1 0 xlna.b1 dc 0 ac 1
Itc1 0 xlna.xamp.c1 dc 0 ac 0

.control
op
foreach n 2
  ac lin 20 1G 200G
  .include ../../benches/lib/stage_z.inc
  set from_b = $curplot
  ac lin 20 1G 200G
  .include ../../benches/lib/stage_z.inc
  set from_c = $curplot

  let z0 = 50
  let z11 = {$from_b}.zb
  let z21 = {$from_b}.zc
  let z12 = {$from_c}.zb
  let z22 = {$from_c}.zc
  .include ../../benches/lib/z_to_s.inc
  .include ../../benches/lib/kmu.inc
  if kmu_ok
    let k_stage{$n} = k_low
    let mu_stage{$n} = mu_low
    print k_stage{$n} mu_stage{$n}
  end
end
.endc
.end
