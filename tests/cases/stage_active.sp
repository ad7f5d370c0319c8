* active two-port in place of stage 2, and with its ports exchanged in place of stage 3
* expect k_stage2 0.8 0.001
* expect mu_stage2 0.875 0.001
* expect k_stage3 0.8 0.001
* expect mu_stage3 0.93548 0.001
* The network of active_sparam, Y = [6 -2; -40 12] mS, unterminated between
* the nodes that stability.sp reads: K = 0.8, mu = 7/8 in its own order and
* mu' = 29/31 with base and collector exchanged.
.subckt active_twoport p1 p2
R1 p1 0 250
R2 p2 0 100
Rf p1 p2 500
Gm 0 p2 p1 0 38m
.ends active_twoport

.subckt active_amp vss
xforward b2 c2 active_twoport
xswapped c3 b3 active_twoport
.ends active_amp

.subckt active_lna vss
xamp vss active_amp
.ends active_lna

xlna 0 active_lna

Itb2 0 xlna.xamp.b2 dc 0 ac 0
Itc2 0 xlna.xamp.c2 dc 0 ac 0
Itb3 0 xlna.xamp.b3 dc 0 ac 0
Itc3 0 xlna.xamp.c3 dc 0 ac 0

.control
op
foreach n 2 3
  alter @Itb{$n}[acmag] = 1
  ac lin 20 1G 200G
  .include ../../benches/lib/stage_z.inc
  set from_b = $curplot
  alter @Itb{$n}[acmag] = 0
  alter @Itc{$n}[acmag] = 1
  ac lin 20 1G 200G
  .include ../../benches/lib/stage_z.inc
  set from_c = $curplot
  alter @Itc{$n}[acmag] = 0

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
