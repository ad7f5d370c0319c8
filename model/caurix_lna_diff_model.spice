* caurix_lna_diff_model: the balun-output amplifier with three model stages
* Needs the .model cards caurix_stage1 to 3 and the bias parameters that
* model/characterise.tcl writes for the corner.
.include ../spice/caurix_input_net.spice
.include ../spice/caurix_frame.spice
.include ../spice/caurix_bypass.spice
.include ../spice/caurix_balun.spice

.subckt caurix_lna_diff_model rfin outp outn cm vdd vss
xin rfin b1 nb1 vss caurix_input_net
xframe b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 vdd vss caurix_frame
xout c3 outp outn cm vdd vss caurix_balun
xbypass vdd vss caurix_bypass

* stages, each collector through a sense source
n1 c1s b1q e1 caurix_stage1
vsense1 c1q c1s 0
n2 c2s b2q e2 caurix_stage2
vsense2 c2q c2s 0
n3 c3s b3q e3 caurix_stage3
vsense3 c3q c3s 0

* bias, as the core's Thevenin source at each bias node
vbias1 th1 vss {vth1}
rbias1 th1 nb1 {rth1}
vbias2 th2 vss {vth2}
rbias2 th2 nb2 {rth2}
vbias3 th3 vss {vth3}
rbias3 th3 nb3 {rth3}
.ends caurix_lna_diff_model
