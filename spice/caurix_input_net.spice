* caurix_input_net: input pad, pad inductor and noise-match stub
.subckt caurix_input_net rfin b1 nb1 vss

* pad and shunt inductor
xpad rfin vss caurix_pad
xwrfin rfin vss cparasitic c=3f
* 58p with the small DC block forms a high-pass L match to the stub plane
xlpad rfin retin caurix_inductor l=58p

* low-frequency termination
* 52 ohm keeps rfin resistive below 10 GHz
xrterm retin vss vss rsil w=2u l=13.6u
* 2 x 0.28 pF, series resonant near 79 GHz
xcterm1 retin vss vss cap_rfcmim w=13.5u l=13.5u
xcterm2 retin vss vss cap_rfcmim w=13.5u l=13.5u

* DC block
* 0.11 pF, its reactance is part of the match
xdc rfin b1 vss cap_rfcmim w=8u l=8u

* shunt stub
* 130p, with the pad inductor and block, sits between the noise match and
* the input match, so S11 keeps its margin over mismatch at the fast corners
* with the extracted core's wiring at b1
xstub b1 nb1 caurix_inductor l=130p

* stub bypass, one 0.28 pF unit, series resonant near 79 GHz
* One unit, so that below the band the damper and not the bank sets the
* stub return.
xbyp1 nb1 vss vss cap_rfcmim w=13.5u l=13.5u

* damper at the stub return, 19 ohm into 4.7 pF
xrdamp nb1 damp vss rsil w=2u l=4u
xcdamp damp vss vss cap_rfcmim w=56.2u l=56.2u
.ends caurix_input_net
