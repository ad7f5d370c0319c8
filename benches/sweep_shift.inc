* sweep_shift: one stage's collector current moved to sweep_scale of nominal
* sweep_stage picks the stage, 0 leaves every stage at nominal. The shift is a
* current into (or out of) the stage's reference node, so the drawn core
* keeps its own sources and no product netlist takes a parameter.
.param sweep_stage=0 sweep_scale=1
Vsweep_stage stage_pick 0 {sweep_stage}
Vsweep_scale scale_pick 0 {sweep_scale}
Ishift1 0 xlna.xamp.xcore.ib1 dc 0
Ishift2 0 xlna.xamp.ib2 dc 0
Ishift3 0 xlna.xamp.ib3 dc 0

.control
optran 1 1 1 0 0 0
op
.include lib/probe.inc
* The op leaves v(stage_pick) a hair off a whole number, so it is rounded.
let picked_stage = (abs(v(stage_pick) - 1) lt 0.5) + 2*(abs(v(stage_pick) - 2) lt 0.5) + 3*(abs(v(stage_pick) - 3) lt 0.5)
if picked_stage gt 0
  let picked_nominal = (picked_stage eq 1)*ic1 + (picked_stage eq 2)*ic2 + (picked_stage eq 3)*ic3
  let picked_target = v(scale_pick)*picked_nominal
  let picked_first = (picked_target - picked_nominal)/4

  * Each op starts a plot of its own, so the values carried from one to the
  * next are kept in variables.
  set shift_stage = "$&picked_stage"
  set shift_nominal = "$&picked_nominal"
  set shift_target = "$&picked_target"
  set shift_current = "$&picked_first"
  set shift_last_current = 0
  set shift_last_ic = $shift_nominal

  * secant steps from nominal, the first guessed from the 1:4 reference
  set shift_step = 0
  while $shift_step lt 4
    alter @Ishift1[dc] = ($shift_stage eq 1)*($shift_current)
    alter @Ishift2[dc] = ($shift_stage eq 2)*($shift_current)
    alter @Ishift3[dc] = ($shift_stage eq 3)*($shift_current)
    op
    .include lib/probe.inc
    let shift_ic = ($shift_stage eq 1)*ic1 + ($shift_stage eq 2)*ic2 + ($shift_stage eq 3)*ic3
    let shift_slope = (shift_ic - $shift_last_ic)/(($shift_current) - ($shift_last_current))
    let shift_done = (abs(shift_ic/$shift_target - 1) lt 1e-4) or ($shift_step ge 3)
    if shift_done
      break
    end
    * a NaN fails every comparison too
    if (shift_slope gt 0) eq 0
      echo "shift: stage current does not follow its reference"
      break
    end
    let shift_next = $shift_current + ($shift_target - shift_ic)/shift_slope
    let shift_count = $shift_step + 1
    set shift_last_current = $shift_current
    set shift_last_ic = "$&shift_ic"
    set shift_current = "$&shift_next"
    set shift_step = "$&shift_count"
  end

  * The bench's own operating point follows with the sources as left here.
  let shift_ua = $shift_current*1e6
  let ic_change_pct = 100*(shift_ic/$shift_nominal - 1)
  print shift_ua ic_change_pct
end

* The bench names its plots as in a run of its own (noise1 for its first
* noise analysis), so these plots are dropped first.
destroy all
.endc
