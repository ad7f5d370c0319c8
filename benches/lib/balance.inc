* balance: amplitude, phase and rejection of the outputs into one load, 76 to 81 GHz
* Reads balance_vp and balance_vn, the output node voltages against vss with
* rfin driven, and the load's name in $load. The worst over the loads is kept
* in shell variables, because each load's run leaves its vectors in a plot of
* its own: the bench sets balance_count to 0 before its first load, and
* balance_worst.inc prints the worst after the last.

* Start low: a let that fails on a missing vector keeps the value it had.
let balance_size = -1
let balance_points = -1
let balance_size = mean(mag(balance_vp) + mag(balance_vn))
let balance_points = length(balance_vp)
let balance_lengths = (length(balance_vn) eq balance_points)

if balance_size lt 0
  echo "balance: an output voltage is missing for the $load load"
else
  if (balance_size*0 ne 0) or (balance_lengths eq 0)
    echo "balance: output voltages not finite or of unequal length for the $load load"
  else
    let balance_f = real(frequency)
    let balance_in = (balance_f ge 76e9) and (balance_f le 81e9)
    let balance_out = 1e6*(1 - balance_in)
    let balance_band = mean(balance_in)*length(balance_in)

    * db() stops on a zero, so a zero reads as -6000 dB and fails the range checks
    let balance_p_db = db(mag(balance_vp) + 1e-300*(mag(balance_vp) eq 0))
    let balance_n_db = db(mag(balance_vn) + 1e-300*(mag(balance_vn) eq 0))
    let balance_d = mag(balance_vp - balance_vn)
    let balance_c = mag(balance_vp + balance_vn)
    let balance_d_db = db(balance_d + 1e-300*(balance_d eq 0))
    let balance_c_db = db(balance_c + 1e-300*(balance_c eq 0))
    let balance_p_low = vecmin(balance_p_db + balance_out)
    let balance_n_low = vecmin(balance_n_db + balance_out)
    let balance_d_low = vecmin(balance_d_db + balance_out)

    * each figure at every frequency, then its worst in the band
    * ph() reads 0 for any real vector, negative or not, so add j(0)
    let balance_cross = balance_vp*conj(balance_vn) + j(0)
    let balance_amplitude_curve = abs(balance_p_db - balance_n_db)
    let balance_phase_curve = abs(180 - 180/pi*abs(ph(balance_cross)))
    let balance_rejection_curve = balance_d_db - balance_c_db
    let balance_amplitude = vecmax(balance_amplitude_curve - balance_out)
    let balance_phase = vecmax(balance_phase_curve - balance_out)
    let balance_rejection = vecmin(balance_rejection_curve + balance_out)

    if balance_band lt 2
      echo "balance: no valid points in 76 to 81 GHz for the $load load"
    else
      if (balance_p_low lt -1e3) or (balance_n_low lt -1e3)
        echo "balance: an output carries no signal into the $load load"
      else
        if balance_d_low lt -1e3
          echo "balance: no differential output into the $load load"
        else
          if balance_rejection gt 1e3
            echo "balance: no common-mode output into the $load load, rejection unbounded"
          else
            let amplitude_balance_{$load}_db = balance_amplitude
            let phase_balance_{$load}_deg = balance_phase
            let cmrr_{$load}_db = balance_rejection
            print amplitude_balance_{$load}_db phase_balance_{$load}_deg cmrr_{$load}_db

            * worst so far
            if $balance_count eq 0
              set balance_amplitude_worst = $&balance_amplitude
              set balance_phase_worst = $&balance_phase
              set balance_rejection_worst = $&balance_rejection
            else
              if balance_amplitude gt $balance_amplitude_worst
                set balance_amplitude_worst = $&balance_amplitude
              end
              if balance_phase gt $balance_phase_worst
                set balance_phase_worst = $&balance_phase
              end
              if balance_rejection lt $balance_rejection_worst
                set balance_rejection_worst = $&balance_rejection
              end
            end
            let balance_next = $balance_count + 1
            set balance_count = $&balance_next
          end
        end
      end
    end
  end
end
