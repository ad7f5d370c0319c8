* balance: gain, match and balance of the differential output, 76 to 81 GHz
if mixed_ok
  * db() stops on a zero, so a zero reads as -6000 dB and fails the range checks
  let balance_sds21 = db(mag(mmd1) + 1e-300*(mag(mmd1) eq 0))
  let balance_scs21 = db(mag(mmc1) + 1e-300*(mag(mmc1) eq 0))
  let balance_s21 = db(mag(s21) + 1e-300*(mag(s21) eq 0))
  let balance_s31 = db(mag(s31) + 1e-300*(mag(s31) eq 0))
  let balance_sdd22 = db(mag(mmdd) + 1e-300*(mag(mmdd) eq 0))

  * differential gain and input match
  let s21db = balance_sds21
  let s11db = db(mag(s11) + 1e-300*(mag(s11) eq 0))
  .include band.inc

  * points outside the band drop out of every minimum and maximum
  let balance_out = 1e6*(1 - band_in)
  let balance_gain = vecmin(balance_sds21 + balance_out)
  let balance_s21_low = vecmin(balance_s21 + balance_out)
  let balance_s31_low = vecmin(balance_s31 + balance_out)

  * ph() reads 0 for any real vector, negative or not, so add j(0)
  let balance_cross = s21*conj(s31) + j(0)
  let balance_amplitude = vecmax(abs(balance_s21 - balance_s31) - balance_out)
  let balance_phase = vecmax(abs(180 - 180/pi*abs(ph(balance_cross))) - balance_out)
  let balance_cmrr = vecmin(balance_sds21 - balance_scs21 + balance_out)
  let balance_reflection = vecmax(balance_sdd22 - balance_out)

  if band_points ge 2
    * amplitude and phase balance
    if (balance_s21_low gt -1e3) and (balance_s31_low gt -1e3) and (balance_amplitude lt 1e3)
      let amplitude_balance_db = balance_amplitude
      let phase_balance_deg = balance_phase
      print amplitude_balance_db phase_balance_deg
    else
      echo "balance: an output carries no signal, no amplitude or phase balance"
    end

    * common-mode rejection
    if balance_gain gt -1e3
      if (balance_cmrr gt -1e3) and (balance_cmrr lt 1e3)
        let cmrr_db = balance_cmrr
        print cmrr_db
      else
        echo "balance: no common-mode gain, CMRR unbounded"
      end
    else
      echo "balance: no differential gain, no gain or CMRR"
    end

    * differential output match
    if (balance_reflection gt -1e3) and (balance_reflection lt 1e3)
      let sdd22_max_db = balance_reflection
      print sdd22_max_db
    else
      echo "balance: no differential output reflection, Sdd22 unbounded"
    end
  else
    echo "balance: no valid points in 76 to 81 GHz"
  end
else
  echo "balance: no valid mixed-mode S-parameters"
end
