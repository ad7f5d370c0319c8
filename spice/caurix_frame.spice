* caurix_frame: the lumped networks from Q1's base to the output
* Three stage sockets, each with its leads: the transistor amplifier places
* Q1's core and two caurix_stage blocks in them, the behavioural model three
* model stages.
.include caurix_interstage.spice
.include caurix_output_net.spice

.subckt caurix_frame b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 rfout vdd vss

* Q1 leads, estimated
* The extraction gives neither inductance nor wiring resistance, so both stay
* beside the core. Each resistance is the wiring's in effect, with Q1's eight
* cells fed in parallel.
* base rows and bar, estimated from the drawn geometry
xlb1 b1 b1p caurix_inductor l=6p
xrb1 b1p b1q rparasitic r=0.54
* collector columns and bar, estimated from the drawn geometry
xlc1 c1 c1p caurix_inductor l=6p
xrc1 c1p c1q rparasitic r=1.9
* emitter bands and spine, estimated from the drawn geometry
xrwe1 e1 e1p rparasitic r=0.025
xle1 e1p vss caurix_inductor l=2p
* reference line and its join at e1's pin, estimated from the drawn geometry
* The reference's emitters meet Q1's at e1p only (Kelvin).
xrwr1 er1 er1p rparasitic r=0.11
xre1 er1p e1p rparasitic r=0.01

* stage 2 and 3 leads, estimated
* As Q1's: the extraction of the drawn stage gives neither inductance nor
* wiring resistance. Resistances from the drawn geometry of layout/stage.tcl.
xlb2 b2 b2p caurix_inductor l=6p
xrb2 b2p b2q rparasitic r=0.56
xlc2 c2 c2p caurix_inductor l=6p
xrc2 c2p c2q rparasitic r=0.98
xrwe2 e2 e2p rparasitic r=0.015
xle2 e2p vss caurix_inductor l=2p
xrwr2 er2 er2p rparasitic r=0.079
xre2 er2p e2p rparasitic r=0.01

xlb3 b3 b3p caurix_inductor l=6p
xrb3 b3p b3q rparasitic r=0.56
xlc3 c3 c3p caurix_inductor l=6p
xrc3 c3p c3q rparasitic r=0.98
xrwe3 e3 e3p rparasitic r=0.015
xle3 e3p vss caurix_inductor l=2p
xrwr3 er3 er3p rparasitic r=0.079
xre3 er3p e3p rparasitic r=0.01

* stage 1 load
* Short series arms keep the input reflection under 1 near 120 GHz at the
* fast corner. The 13p base arm holds the whole amplifier's K above 1 near
* 125 GHz with the extracted core's b1 to c1 wiring.
xis1 c1 b2 nb2 vdd vss caurix_interstage lseries=3p lfeed=160p
+ wblock=9.5u lbase=13p lbias=85p
xis2 c2 b3 nb3 vdd vss caurix_interstage
xout c3 rfout vdd vss caurix_output_net

* block to network wiring, each stage's base and collector
xwb1 b1 vss cparasitic c=4f
xwc1 c1 vss cparasitic c=4f
xwb2 b2 vss cparasitic c=4f
xwc2 c2 vss cparasitic c=4f
xwb3 b3 vss cparasitic c=4f
xwc3 c3 vss cparasitic c=4f
.ends caurix_frame
