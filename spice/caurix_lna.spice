* caurix_lna: three-stage 79 GHz LNA, single-ended
.include caurix_input_net.spice
.include caurix_core.spice
.include caurix_interstage.spice
.include caurix_output_net.spice

.subckt caurix_lna rfin rfout en vdd vss
xin rfin b1 nb1 vss caurix_input_net
xcore b1 c1 nb1 ib2 ib3 en vdd vss caurix_core
* stage 1 load
* A 100 ohm feed shunt and short series arms keep the input reflection
* under 1 near 120 GHz at the fast corner.
xis1 c1 b2 nb2 vdd vss caurix_interstage lseries=3p lfeed=160p lshunt_r=0.5u
+ wblock=9.5u lbase=18p lbias=85p lbdamp_r=0.43u ldamp_r=3u
xst2 b2 c2 ib2 nb2 vss caurix_stage
xis2 c2 b3 nb3 vdd vss caurix_interstage
xst3 b3 c3 ib3 nb3 vss caurix_stage
xout c3 rfout vdd vss caurix_output_net

* core to network wiring
xwb1 b1 vss cparasitic c=4f
xwc1 c1 vss cparasitic c=4f
.ends caurix_lna
