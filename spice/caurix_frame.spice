* caurix_frame: the lumped networks from Q1's base to Q3's collector
* Three stage sockets, each with its leads: the transistor amplifier places
* Q1's core and two caurix_stage blocks in them, the behavioural model three
* model stages.
.include caurix_interstage.spice

* caurix_leads: a stage's leads and wiring from its block to the networks
* The extraction gives neither inductance nor wiring resistance, so both stay
* beside each drawn block. Each resistance is the wiring's in effect, with
* the stage's eight cells fed in parallel, estimated from the drawn geometry.
* The reference's emitters meet the stage's at ep only (Kelvin).
.subckt caurix_leads b bq c cq e er vss rb=0.54 rc=1.9 re=0.025 rr=0.11
* base rows and bar
xlb b bp caurix_inductor l=6p
xrb bp bq rparasitic r={rb}
* collector columns and bar
xlc c cp caurix_inductor l=6p
xrc cp cq rparasitic r={rc}
* emitter bands and spine
xrwe e ep rparasitic r={re}
xle ep vss caurix_inductor l=2p
* reference line, and its join at the emitter pin
xrwr er erp rparasitic r={rr}
xre erp ep rparasitic r=0.01
.ends caurix_leads

.subckt caurix_frame b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 vdd vss

* Q1's leads, from layout/core.tcl
xlead1 b1 b1q c1 c1q e1 er1 vss caurix_leads rb=0.54 rc=1.9 re=0.025 rr=0.11
* stage 2 and 3 leads, from layout/stage.tcl
xlead2 b2 b2q c2 c2q e2 er2 vss caurix_leads rb=0.56 rc=0.98 re=0.015 rr=0.079
xlead3 b3 b3q c3 c3q e3 er3 vss caurix_leads rb=0.56 rc=0.98 re=0.015 rr=0.079

* stage 1 load
* Short series arms keep the input reflection under 1 near 120 GHz at the
* fast corner. The 13p base arm holds the whole amplifier's K above 1 near
* 125 GHz with the extracted core's b1 to c1 wiring.
xis1 c1 b2 nb2 vdd vss caurix_interstage lseries=3p lfeed=160p
+ wblock=9.5u lbase=13p lbias=85p
xis2 c2 b3 nb3 vdd vss caurix_interstage

* block to network wiring, each stage's base and collector
xwb1 b1 vss cparasitic c=4f
xwc1 c1 vss cparasitic c=4f
xwb2 b2 vss cparasitic c=4f
xwc2 c2 vss cparasitic c=4f
xwb3 b3 vss cparasitic c=4f
xwc3 c3 vss cparasitic c=4f
.ends caurix_frame
