* Caurix core alone: start-up after a slow supply ramp
.include ../spice/caurix_core.spice
.include ../spice/caurix_stage.spice
.include ../spice/caurix_inductor.spice

* 10 us ramp with the enable tied to the supply, then an enable cycle
Vsup vsup 0 pwl(0 0 10u {vdd})
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven enp 0 pwl(0 0 10u {vdd} 11.2u {vdd} 11.2001u 0 12u 0 12.0001u {vdd})
Ren enp en 100
xcore b1 c1 e1 er1 nb1 ib2 ib3 en vdd 0 caurix_core

* Q1: collector feed, emitter lead, stub to the bypassed base bias node
xlc1 sup1 c1 caurix_inductor l=160p
xfeed1 vdd sup1 0 rsil w=4u l=2.4u
xle1 e1 0 caurix_inductor l=2p
xre1 er1 e1 rparasitic r=0.01
xstub1 b1 nb1 caurix_inductor l=150p
xbyp1 nb1 0 0 cap_rfcmim w=13.5u l=13.5u

* stage 2 and 3 references with their stages
xst2 b2 c2 0 0 ib2 nb2 0 caurix_stage
xlb2 b2 nb2 caurix_inductor l=85p
xbyp2 nb2 0 0 cap_rfcmim w=13.5u l=13.5u
xlc2 sup2 c2 caurix_inductor l=160p
xfeed2 vdd sup2 0 rsil w=4u l=2.4u

xst3 b3 c3 0 0 ib3 nb3 0 caurix_stage
xlb3 b3 nb3 caurix_inductor l=140p
xbyp3 nb3 0 0 cap_rfcmim w=13.5u l=13.5u
xlc3 sup3 c3 caurix_inductor l=160p
xfeed3 vdd sup3 0 rsil w=4u l=2.4u

.option method=gear reltol=1e-4

.control
save @l.xlc1.l1[i] @l.xlc2.l1[i] @l.xlc3.l1[i] xcore.ptat
tran 1n 13u 0 10n uic

let ic1 = @l.xlc1.l1[i]
let ic2 = @l.xlc2.l1[i]
let ic3 = @l.xlc3.l1[i]
let vptat = v(xcore.ptat)

.include lib/restart.inc
.endc
.end
