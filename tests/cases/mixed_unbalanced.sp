* balance of real outputs of unequal size, worse outside the band
* expect gain_min_db 7.8710 0.001
* expect s11_max_db -20 0.001
* expect amplitude_balance_db 2.4988 0.001
* expect phase_balance_deg 0 0.001
* expect cmrr_db 16.9020 0.001
* expect sdd22_max_db -13.9794 0.001
* In the band S21 = 2 and S31 = -1.5, both real: 20 log 4/3 = 2.50 dB apart and
* exactly out of phase. Sds21 = 3.5/sqrt2, 7.87 dB, Scs21 = 0.5/sqrt2, so the
* CMRR is 20 log 7 = 16.90 dB; Sdd22 = (0.25 - 0.05 - 0.05 + 0.25)/2 = 0.2.
* Outside the band S31 = -0.5 and S11 = 0.5, which would read 12.04 dB apart
* and -6.02 dB, so those points must drop out.
* a two-port only for the frequency scale
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50

.control
sp lin 41 70G 90G
let one = unitvec(length(frequency))
let inside = (real(frequency) ge 76e9) and (real(frequency) le 81e9)
let s11 = 0.5*one - 0.4*inside
let s12 = 0.01*one
let s13 = 0.01*one
let s22 = 0.25*one
let s23 = 0.05*one
let s32 = 0.05*one
let s33 = 0.25*one
let s21 = 2*one
let s31 = -0.5*one - inside
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
