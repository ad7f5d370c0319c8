* caurix stage1_match: Q1 noise parameters, loaded input and the stub match at 79 GHz
.include ../spice/caurix_lna.spice

* whole amplifier with its input network
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0
xlna rfin rfout en vdd 0 caurix_lna

* amplifier without its input network, on its own supply
* The deck checks its gain from b1 to the output against caurix_lna's.
Vsupq vsupq 0 {vdd}
Rbondq vsupq vbondq 0.1
Lbondq vbondq vddq 0.5n
xamp b1 nb1 outq en vddq 0 caurix_amp
Rloadq outq 0 50 noisy=0

* stage 1 bias through an RF choke in place of the stub
Lchoke nb1 b1 1

* noiseless source admittance behind an ideal DC block
Iinj 0 b1 dc 0 ac 1
Cblock b1 ys 1
Rgs ys 0 50 noisy=0
Cbs ys 0 0
Lbs ys 0 1

* input network alone, for the source it presents at the base
Rsrcn rfinn 0 50 noisy=0
xinn rfinn b1n nb1n 0 caurix_input_net
Rnb1n nb1n 0 1e9 noisy=0
Iinjn 0 b1n dc 0 ac 1

.control
optran 1 1 1 0 0 0
op
.include lib/probe.inc
let ic1_bench = -@l.xamp.xframe.xis1.xlc.l1[i]
.include lib/guard.inc

* caurix_amp alone must sit at the same bias
let ic1_bench_ma = ic1_bench*1e3
print ic1_bench_ma
if abs(ic1_bench/ic1 - 1) > 0.01
  let bias_ok = 0
  echo "bias: caurix_amp alone is off"
end

* Results stay in the const plot, which every later plot can read.
set oplot = $curplot
setplot const
let run_ok = {$oplot}.bias_ok

if run_ok
  let kt0 = 1.380649e-23*290
  let omega = 2*pi*79e9
  let y0 = 0.02
  let g0 = 0.02
  let g1 = 0.01
  let bstep = 0.01

  * F times Gs at four source admittances
  alter rgs = 1/g0
  noise v(outq) Iinj lin 1 79G 79G
  set last = $curplot
  setplot const
  let fg1 = (1 + {$last}.inoise_spectrum^2/(4*kt0*g0))*g0

  alter rgs = 1/g1
  noise v(outq) Iinj lin 1 79G 79G
  set last = $curplot
  setplot const
  let fg2 = (1 + {$last}.inoise_spectrum^2/(4*kt0*g1))*g1

  alter rgs = 1/g0
  alter cbs = bstep/omega
  noise v(outq) Iinj lin 1 79G 79G
  set last = $curplot
  setplot const
  let fg3 = (1 + {$last}.inoise_spectrum^2/(4*kt0*g0))*g0

  alter cbs = 0
  alter lbs = 1/(omega*bstep)
  noise v(outq) Iinj lin 1 79G 79G
  set last = $curplot
  setplot const
  let fg4 = (1 + {$last}.inoise_spectrum^2/(4*kt0*g0))*g0
  alter lbs = 1

  * F Gs = Rn |Ys|^2 + A Gs + B' Bs + C
  let rn = (fg3 + fg4 - 2*fg1)/(2*bstep^2)
  let bterm = (fg3 - fg4)/(2*bstep)
  let aterm = (fg2 - fg1)/(g1 - g0) - rn*(g1 + g0)
  let cterm = fg1 - rn*g0^2 - aterm*g0
  let bopt = -bterm/(2*rn)
  let gopt = sqrt(cterm/rn - bopt^2)
  let fmin = aterm + 2*rn*gopt
  let nfmin_db = 10*log10(fmin)
  let rn_ohm = rn
  let gopt_ms = gopt*1e3
  let bopt_ms = bopt*1e3
  let yopt = gopt + j(bopt)
  let gamma_opt = (y0 - yopt)/(y0 + yopt)
  let gamma_opt_mag = mag(gamma_opt)
  let gamma_opt_deg = 180/pi*ph(gamma_opt)

  * loaded input at the base
  ac lin 1 79G 79G
  set last = $curplot
  setplot const
  let ysource = 1/(1/(1/50) + 1/(j(omega*1)))
  let yin = 1/{$last}.v(b1) - ysource
  let gin_ms = real(yin)*1e3
  let bin_ms = imag(yin)*1e3
  let gamma_in = (y0 - yin)/(y0 + yin)
  let gamma_in_mag = mag(gamma_in)
  let gamma_in_deg = 180/pi*ph(gamma_in)

  * source the input network presents, and its mismatch to Gamma_opt
  let gain_copy = {$last}.v(outq)/{$last}.v(b1)
  let gain_lna = {$last}.v(rfout)/{$last}.v(xlna.b1)
  let copy_deviation = mag(gain_copy/gain_lna - 1)

  let ystub = 1/{$last}.v(b1n)
  let gs_ms = real(ystub)*1e3
  let bs_ms = imag(ystub)*1e3
  let gamma_s = (y0 - ystub)/(y0 + ystub)
  let rho = mag((gamma_opt - gamma_s)/(1 - conj(gamma_s)*gamma_opt))
  let vswr_circle = (1 + rho)/(1 - rho)

  if copy_deviation > 0.01
    let run_ok = 0
    echo "copy: caurix_amp alone differs from caurix_lna"
  end
end

if run_ok
  print nfmin_db rn_ohm gopt_ms bopt_ms gamma_opt_mag gamma_opt_deg
  print gin_ms bin_ms gamma_in_mag gamma_in_deg
  print gs_ms bs_ms vswr_circle copy_deviation

  * whole input network with the stub in place
  noise v(rfout) Vsrc lin 1 79G 79G
  let rsource = 50
  .include lib/nf.inc

  ac lin 11 76G 81G
  let s11 = 2*v(rfin) - 1
  let s11db = db(s11)
  let s11_db = s11db[6]
  let s11_band_db = vecmax(s11db)
  print s11_db s11_band_db
end
.endc
.end
