* caurix_inductor, flat law: Q at 34 GHz 15, at 79 GHz 15
* expect q_20 14.904 0.05
* expect q_34 15.0 0.02
* expect q_79 15.0 0.02
* expect q_150 15.006 0.05
* expect q_200 14.975 0.05
* expect l_79_ph 120 0.1
.param inductor_q_low=15
.include ../../spice/caurix_inductor.spice
xind a 0 caurix_inductor l=120p
.include inductor_q.inc
.end
