* caurix_inductor, law that peaks below the band: Q at 34 GHz 20, at 79 GHz 15
* expect q_20 17.852 0.05
* expect q_34 20.0 0.02
* expect q_79 15.0 0.02
* expect q_150 10.869 0.05
* expect q_200 10.022 0.05
* expect l_79_ph 120 0.1
.param inductor_q_low=20
.include ../../spice/caurix_inductor.spice
xind a 0 caurix_inductor l=120p
.include inductor_q.inc
.end
