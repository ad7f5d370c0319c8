* caurix_amp: the amplifier after its input network
* caurix_lna and the stage 1 match bench both place it.
.include caurix_frame.spice
.include caurix_bypass.spice
.include caurix_output_net.spice

.subckt caurix_amp b1 nb1 rfout en vdd vss
xframe b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 vdd vss caurix_frame
xout c3 rfout vdd vss caurix_output_net
xcore b1q c1q e1 er1 nb1 ib2 ib3 en vdd vss caurix_core
xst2 b2q c2q e2 er2 ib2 nb2 vss caurix_stage
xst3 b3q c3q e3 er3 ib3 nb3 vss caurix_stage
xbypass vdd vss caurix_bypass
.ends caurix_amp
