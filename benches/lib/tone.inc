* tone gain: one DFT bin over the window
let tone_c = vout*cos(2*pi*fsig*time)
let tone_s = vout*sin(2*pi*fsig*time)
meas tran tone_ci integ tone_c from=$&tstart to=$&tstop
meas tran tone_si integ tone_s from=$&tstart to=$&tstop
let tone_amp = 2*sqrt(tone_ci^2 + tone_si^2)/(tstop - tstart)

* a window outside the run, or no tone, prints nothing
if (tstop le time[length(time) - 1]) and (tone_amp gt 1e-12) and (vsrc_amp gt 0)
  let gain_db = 20*log10(2*tone_amp/vsrc_amp)
  print gain_db
else
  echo "tone: no tone in the window"
end
