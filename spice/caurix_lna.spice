* caurix_lna: three-stage 79 GHz LNA, single-ended
* The drawn core and the leaf blocks come from the sign-off netlists.
.include caurix_input_net.spice
.include caurix_amp.spice

.subckt caurix_lna rfin rfout en vdd vss
xin rfin b1 nb1 vss caurix_input_net
xamp b1 nb1 rfout en vdd vss caurix_amp
.ends caurix_lna
