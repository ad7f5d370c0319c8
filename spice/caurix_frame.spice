* caurix_frame: the lumped networks from Q1's base to the output
* Three stage sockets: the transistor amplifier places Q1's core and two
* caurix_stage blocks in them, the behavioural model three model stages.
.include caurix_interstage.spice
.include caurix_output_net.spice

.subckt caurix_frame b1 b1q c1q e1 er1 c1 b2 c2 nb2 b3 c3 nb3 rfout vdd vss

* Q1 leads, estimated
* The extraction gives no inductance, so these stay beside the core.
xlb1 b1 b1q caurix_inductor l=6p
xlc1 c1 c1q caurix_inductor l=6p
xle1 e1 vss caurix_inductor l=2p
* reference emitters to e1, Kelvin
xre1 er1 e1 rparasitic r=0.05

* stage 1 load
* A 100 ohm feed shunt and short series arms keep the input reflection
* under 1 near 120 GHz at the fast corner. The 13p base arm holds the whole
* amplifier's K above 1 near 125 GHz with the extracted core's b1 to c1 wiring.
xis1 c1 b2 nb2 vdd vss caurix_interstage lseries=3p lfeed=160p lshunt_r=0.5u
+ wblock=9.5u lbase=13p lbias=85p
xis2 c2 b3 nb3 vdd vss caurix_interstage
xout c3 rfout vdd vss caurix_output_net

* core to network wiring
xwb1 b1 vss cparasitic c=4f
xwc1 c1 vss cparasitic c=4f
.ends caurix_frame
