* differential: gain, input match and output match of the differential output, 76 to 81 GHz
if mixed_ok
  * db() stops on a zero, so a zero reads as -6000 dB and fails the range checks
  let s21db = db(mag(mmd1) + 1e-300*(mag(mmd1) eq 0))
  let s11db = db(mag(s11) + 1e-300*(mag(s11) eq 0))
  .include band.inc

  * differential output match
  let differential_sdd22 = db(mag(mmdd) + 1e-300*(mag(mmdd) eq 0))
  let differential_reflection = vecmax(differential_sdd22 - 1e6*(1 - band_in))
  if band_points ge 2
    if (differential_reflection gt -1e3) and (differential_reflection lt 1e3)
      let sdd22_max_db = differential_reflection
      print sdd22_max_db
    else
      echo "differential: no differential output reflection, Sdd22 unbounded"
    end
  end
else
  echo "differential: no valid mixed-mode S-parameters"
end
