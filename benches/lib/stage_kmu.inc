* stage_kmu: K and mu of stage $n in place, from two unit-current ac runs
alter @Itb{$n}[acmag] = 1
ac dec 200 1G 200G
.include stage_z.inc
set from_b = $curplot
alter @Itb{$n}[acmag] = 0
alter @Itc{$n}[acmag] = 1
ac dec 200 1G 200G
.include stage_z.inc
set from_c = $curplot
alter @Itc{$n}[acmag] = 0

* Z to S at 50 ohm, then K and mu of the stage
let z0 = 50
let z11 = {$from_b}.zb
let z21 = {$from_b}.zc
let z12 = {$from_c}.zb
let z22 = {$from_c}.zc
.include z_to_s.inc
.include kmu.inc
if kmu_ok
  let k_stage{$n} = k_low
  let mu_stage{$n} = mu_low
  print k_stage{$n} mu_stage{$n}
end
