* caurix_model_stages: the three model stages and their bias, in the frame's sockets
* Needs the .model cards caurix_stage1 to 3 and the bias parameters that
* model/characterise.tcl writes for the corner.
.subckt caurix_model_stages b1q c1q e1 nb1 b2q c2q e2 nb2 b3q c3q e3 nb3 vss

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
.ends caurix_model_stages
