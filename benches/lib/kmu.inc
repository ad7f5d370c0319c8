* Rollett K and mu over the sweep
let kmu_delta = s11*s22 - s12*s21
let kmu_s11c = real(s11) - j(imag(s11))
let kfactor = (1 - mag(s11)^2 - mag(s22)^2 + mag(kmu_delta)^2)/(2*mag(s12*s21))
let mufactor = (1 - mag(s11)^2)/(mag(s22 - kmu_delta*kmu_s11c) + mag(s12*s21))
let k_low = vecmin(kfactor)
let mu_low = vecmin(mufactor)

* a NaN, an empty sweep or a missing vector leaves the flag low
let kmu_ok = 0
let kmu_ok = (length(kfactor) ge 2) and (k_low gt -1e6) and (k_low lt 1e6) and (mu_low gt -1e6) and (mu_low lt 1e6)
if kmu_ok eq 0
  echo "kmu: K or mu not finite"
end
