* differential figures of an ideal balun from controlled sources
* expect gain_min_db 15.0515 0.001
* expect s11_max_db -9.5424 0.001
* expect no amplitude_balance_db
* expect no phase_balance_deg
* expect sdd22_max_db -9.5424 0.001
* expect no cmrr_db
* expect text balance: no common-mode output into the matched load, rejection unbounded
* Every port sees 100 ohm against its 50 ohm, so S11 = S22 = S33 = 1/3 and
* S23 = 0. The input holds 2/3 V of the 1 V source, and each output takes
* 90 mS * 2/3 V = 60 mA into 100 || 50 ohm, 2 V. S21 = -S31, of magnitude
* twice that, 4, so Sds21 = 8/sqrt2, 15.05 dB, and Sdd22 = (S22 + S33)/2 = 1/3.
* The sources mirror each other, so Scs21 is exactly 0 and the CMRR unbounded.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 outp 0 dc 0 ac 1 portnum 2 z0 50
V3 outn 0 dc 0 ac 1 portnum 3 z0 50
Rin in 0 100
Gp 0 outp in 0 90m
Gn outn 0 in 0 90m
Rp outp 0 100
Rn outn 0 100

.control
sp lin 26 76G 81G
let s11 = S_1_1
let s12 = S_1_2
let s13 = S_1_3
let s21 = S_2_1
let s22 = S_2_2
let s23 = S_2_3
let s31 = S_3_1
let s32 = S_3_2
let s33 = S_3_3
.include ../../benches/lib/mixed.inc
.include ../../benches/lib/differential.inc
.include matched_balance.inc
.endc
.end
