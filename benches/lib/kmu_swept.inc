* kmu_swept: worst mu of each output mode with the other mode's termination swept
let swept_ok = 0

if mixed_ok
  * differential K with the common mode matched
  * A unilateral two-port divides by 0 here; carry such a point as +-1e30,
  * past the finite limit, instead of stopping on the division.
  let swept_delta = mm11*mmdd - mm1d*mmd1
  let swept_numerator = 1 - mag(mm11)^2 - mag(mmdd)^2 + mag(swept_delta)^2
  let swept_denominator = 2*mag(mm1d*mmd1)
  let swept_unbounded = (swept_denominator eq 0)
  let swept_kfactor = swept_numerator/(swept_denominator + swept_unbounded) + 1e30*swept_unbounded*(2*(swept_numerator gt 0) - 1)
  let k_dd_low = vecmin(swept_kfactor)
  let swept_total = mean(swept_kfactor)

  * 16 points on the unit circle, plus the matched point at index 0
  let swept_steps = 16
  let mu_dd_low = 1e30
  let mu_cc_low = 1e30
  let swept_resonances = 0
  let swept_index = 0
  while swept_index le swept_steps
    let swept_angle = 2*pi*(swept_index - 1)/swept_steps
    let swept_gamma = (swept_index gt 0)*(cos(swept_angle) + j(sin(swept_angle)))

    * differential two-port, common mode terminated
    * 1 - mm*G = 0 leaves the reduction without a value: count it and divide by 1.
    let swept_loop = 1 - mmcc*swept_gamma
    let swept_resonant = (mag(swept_loop) eq 0)
    let swept_resonances = swept_resonances + vecmax(swept_resonant)
    let swept_through = swept_gamma/(swept_loop + swept_resonant)
    let swept_dd11 = mm11 + mm1c*swept_through*mmc1
    let swept_dd12 = mm1d + mm1c*swept_through*mmcd
    let swept_dd21 = mmd1 + mmdc*swept_through*mmc1
    let swept_dd22 = mmdd + mmdc*swept_through*mmcd

    * common-mode two-port, differential mode terminated
    let swept_loop = 1 - mmdd*swept_gamma
    let swept_resonant = (mag(swept_loop) eq 0)
    let swept_resonances = swept_resonances + vecmax(swept_resonant)
    let swept_through = swept_gamma/(swept_loop + swept_resonant)
    let swept_cc11 = mm11 + mm1d*swept_through*mmd1
    let swept_cc12 = mm1c + mm1d*swept_through*mmdc
    let swept_cc21 = mmc1 + mmcd*swept_through*mmd1
    let swept_cc22 = mmcc + mmcd*swept_through*mmdc

    * mu of both, unbounded points as for K
    foreach mode dd cc
      let swept_delta = swept_{$mode}11*swept_{$mode}22 - swept_{$mode}12*swept_{$mode}21
      let swept_numerator = 1 - mag(swept_{$mode}11)^2
      let swept_denominator = mag(swept_{$mode}22 - swept_delta*conj(swept_{$mode}11)) + mag(swept_{$mode}12*swept_{$mode}21)
      let swept_unbounded = (swept_denominator eq 0)
      let swept_mu = swept_numerator/(swept_denominator + swept_unbounded) + 1e30*swept_unbounded*(2*(swept_numerator gt 0) - 1)
      let swept_total = swept_total + mean(swept_mu)

      * if leaves {$mode} unexpanded, so compare through a fixed name
      let swept_low = mu_{$mode}_low
      if vecmin(swept_mu) lt swept_low
        let mu_{$mode}_low = vecmin(swept_mu)
      end
    end
    let swept_index = swept_index + 1
  end

  * vecmin passes over a NaN, so the means of every curve are summed as well
  let swept_ok = (swept_total*0 eq 0) and (swept_resonances eq 0) and (abs(mu_dd_low) lt 1e6) and (abs(mu_cc_low) lt 1e6) and (abs(k_dd_low) lt 1e6)
  if swept_ok eq 0
    if (swept_total*0 ne 0) or (swept_resonances gt 0)
      echo "kmu_swept: reduced S-parameters not finite"
    else
      if (abs(mu_dd_low) lt 1e6) and (abs(mu_cc_low) lt 1e6)
        echo "kmu_swept: K not finite"
      else
        echo "kmu_swept: mu not finite"
      end
    end
  end
else
  echo "kmu_swept: no valid mixed-mode S-parameters"
end
