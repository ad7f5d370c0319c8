* Q reading on a series R and L with Q 15 at 79 GHz, so Q grows with frequency
* expect q_20 3.797 0.002
* expect q_34 6.456 0.002
* expect q_79 15.0 0.002
* expect q_150 28.48 0.01
* expect q_200 37.97 0.01
* expect l_79_ph 120 0.01
L1 a mid 120p
R1 mid 0 3.9709
.include inductor_q.inc
.end
