* caurix_inductor, skin-effect law: Q at 34 GHz 10, at 79 GHz 15
* expect q_20 10.105 0.05
* expect q_34 10.0 0.02
* expect q_79 15.0 0.02
* expect q_150 19.998 0.05
* expect q_200 18.062 0.05
* expect l_79_ph 120 0.1
.param inductor_q_low=10
.include ../../spice/caurix_inductor.spice
xind a 0 caurix_inductor l=120p
.include inductor_q.inc
.end
