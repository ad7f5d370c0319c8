* caurix_amp_diff: the amplifier after its input network, balun output
.include caurix_frame.spice
.include caurix_bypass.spice
.include caurix_balun.spice

.subckt caurix_amp_diff b1 nb1 outp outn cm en vdd vss
xframe b1 b1q c1q e1 er1 c1 b2 b2q c2q e2 er2 c2 nb2 b3 b3q c3q e3 er3 c3 nb3 vdd vss caurix_frame
xout c3 outp outn cm vdd vss caurix_balun
xcore b1q c1q e1 er1 nb1 ib2 ib3 en vdd vss caurix_core
xst2 b2q c2q e2 er2 ib2 nb2 vss caurix_stage
xst3 b3q c3q e3 er3 ib3 nb3 vss caurix_stage
xbypass vdd vss caurix_bypass
.ends caurix_amp_diff
