* caurix_lna_diff_model: the balun-output amplifier with three model stages
* Needs what caurix_model_stages needs.
.include ../spice/caurix_input_net.spice
.include ../spice/caurix_frame.spice
.include ../spice/caurix_bypass.spice
.include ../spice/caurix_balun.spice
.include caurix_model_stages.spice

.subckt caurix_lna_diff_model rfin outp outn cm vdd vss
xin rfin b1 nb1 vss caurix_input_net
xframe b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 vdd vss caurix_frame
xout c3 outp outn cm vdd vss caurix_balun
xbypass vdd vss caurix_bypass

* model stages and their bias
xstages b1q c1q e1 nb1 b2q c2q e2 nb2 b3q c3q e3 nb3 vss caurix_model_stages
.ends caurix_lna_diff_model
