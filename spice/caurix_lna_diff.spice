* caurix_lna_diff: three-stage 79 GHz LNA, differential output for a mixer
* The drawn core and the leaf blocks come from the sign-off netlists.
.include caurix_input_net.spice
.include caurix_amp_diff.spice

.subckt caurix_lna_diff rfin outp outn cm en vdd vss
xin rfin b1 nb1 vss caurix_input_net
xamp b1 nb1 outp outn cm en vdd vss caurix_amp_diff
.ends caurix_lna_diff
