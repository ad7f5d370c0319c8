* band: smallest S21 and largest S11, 76 to 81 GHz
let band_f = real(frequency)
let band_in = (band_f ge 76e9) and (band_f le 81e9)
let band_points = mean(band_in)*length(band_in)
let band_gain = vecmin(real(s21db) + 1e6*(1 - band_in))
let band_s11 = vecmax(real(s11db) - 1e6*(1 - band_in))

* a sweep that misses the band or a NaN prints nothing
if (band_points ge 2) and (band_gain gt -1e3) and (band_gain lt 1e3) and (band_s11 gt -1e3) and (band_s11 lt 1e3)
  let gain_min_db = band_gain
  let s11_max_db = band_s11
  print gain_min_db s11_max_db
else
  echo "band: no valid points in 76 to 81 GHz"
end
