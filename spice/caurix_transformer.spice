* caurix_transformer: two coupled windings, secondary centre-tapped
* Each winding follows the loss law of caurix_inductor, Q 15 at 79 GHz and
* inductor_q_low at 34 GHz, with the same coefficients. ngspice couples only
* inductors of the same subcircuit, so the windings are written out here
* rather than placed as caurix_inductor.
.subckt caurix_transformer p1 p2 s1 ct s2 lp=100p ls=100p k=0.7 cc=20f
+ q_low={inductor_q_low}

* loss law, as in caurix_inductor
.param lo = {max(0, min(1, (q_low - 10)/5))}
.param hi = {max(0, min(1, (q_low - 15)/5))}
.param a0 = {0.90972 + (0.949655 - 0.90972)*lo + (0.838825 - 0.949655)*hi}
.param r0 = {0.0001 + (0.0079725 - 0.0001)*lo + (0.0104279 - 0.0079725)*hi}
.param aa = {0.203522 + (0.0640077 - 0.203522)*lo + (0.180798 - 0.0640077)*hi}
.param ra = {0.0607392 + (0.0278361 - 0.0607392)*lo + (0.518155 - 0.0278361)*hi}
.param ab = {1e-6 + (0.0563115 - 1e-6)*lo + (1e-6 - 0.0563115)*hi}
.param rb = {1e-6 + (0.0940651 - 1e-6)*lo + (1e-6 - 0.0940651)*hi}
.param gp = {0.0015 + (0.0104943 - 0.0015)*lo + (0 - 0.0104943)*hi}
.param cw = {0.08 + (0 - 0.08)*lo}
.param w0 = {2*3.14159265359*79e9}

* primary
.param lpw = {w0*lp}
Lp p1 np1 {a0*lp}
Rdcp np1 np2 {r0*lpw}
Lap np2 np3 {aa*lp}
Rap np2 np3 {ra*lpw}
Lbp np3 p2 {ab*lp}
Rbp np3 p2 {rb*lpw}
Rpp p1 p2 {lpw/max(gp, 1e-9)}
Cwp p1 p2 {max(cw, 1e-9)/w0/lpw}

* secondary, two halves of ls/2 each
* The halves of a one-turn secondary lie on opposite sides of the loop, so
* their own coupling is left out.
.param lh = {ls/2}
.param lhw = {w0*lh}
Ls1 s1 ns1 {a0*lh}
Rdcs1 ns1 ns2 {r0*lhw}
Las1 ns2 ns3 {aa*lh}
Ras1 ns2 ns3 {ra*lhw}
Lbs1 ns3 ct {ab*lh}
Rbs1 ns3 ct {rb*lhw}
Rps1 s1 ct {lhw/max(gp, 1e-9)}
Cws1 s1 ct {max(cw, 1e-9)/w0/lhw}
Ls2 ct nt1 {a0*lh}
Rdcs2 nt1 nt2 {r0*lhw}
Las2 nt2 nt3 {aa*lh}
Ras2 nt2 nt3 {ra*lhw}
Lbs2 nt3 s2 {ab*lh}
Rbs2 nt3 s2 {rb*lhw}
Rps2 ct s2 {lhw/max(gp, 1e-9)}
Cws2 ct s2 {max(cw, 1e-9)/w0/lhw}

* coupling
* Only the main windings couple, so each half's factor is raised by 1/a0 to
* give exactly k between the whole windings at 79 GHz.
Kps1 Lp Ls1 {k/(sqrt(2)*a0)}
Kps2 Lp Ls2 {k/(sqrt(2)*a0)}

* interwinding capacitance, half at each end
* The primary's p1 end carries the signal and p2 sits on its bypass, so
* only s1 is fed directly and the balun is unbalanced as drawn.
Ccp1 p1 s1 {cc/2}
Ccp2 p2 s2 {cc/2}
.ends caurix_transformer
