* caurix_transformer: two coupled windings, secondary centre-tapped
* Each winding follows the loss law of caurix_inductor, Q 15 at 79 GHz and
* inductor_q_low at 34 GHz, with the same coefficients. ngspice couples only
* inductors of the same subcircuit, so the windings are written out here
* rather than placed as caurix_inductor.
*
* The values come from the drawn geometry: a square primary of np turns on
* TopMetal2 (width wp, outer size dp) stacked over the gap between the turns
* of a square secondary of ns turns on TopMetal1 (width ws, spacing ss, outer
* size ds). Sizes are in metres.
.subckt caurix_transformer p1 p2 s1 ct s2 sub np=1 wp=4u dp=36u ns=2 ws=4u ss=2u ds=39u
+ k=0.7 cc_scale=1 csub_scale=1 q_low={inductor_q_low}

* inductance, current-sheet formula for a square spiral
* L = mu0 n^2 davg 1.27/2 (ln(2.07/rho) + 0.18 rho + 0.13 rho^2), with
* davg and rho = (dout - din)/(dout + din) from the outer and inner sizes
* (Simple accurate expressions for planar spiral inductances, IEEE Journal of
* Solid-State Circuits 1999, the section on the current-sheet approximation).
* For the default geometry, the balun's: primary 72.3 pH, secondary 173.1 pH.
.param mu0 = {4e-7*3.14159265359}
.param dip = {dp - 2*np*wp - 2*(np - 1)*ss}
.param dap = {(dp + dip)/2}
.param rhop = {(dp - dip)/(dp + dip)}
.param lp = {mu0*np*np*dap*0.635*(ln(2.07/rhop) + 0.18*rhop + 0.13*rhop*rhop)}
.param dis = {ds - 2*ns*ws - 2*(ns - 1)*ss}
.param das = {(ds + dis)/2}
.param rhos = {(ds - dis)/(ds + dis)}
.param ls = {mu0*ns*ns*das*0.635*(ln(2.07/rhos) + 0.18*rhos + 0.13*rhos*rhos)}

* capacitance, from the kit's Magic extraction coefficients (aF/um^2, aF/um)
* Between the windings the primary covers the gap (ss) and wp - ss of the
* turns beside it, along its mean length 4 dap: TopMetal2 on TopMetal1 12.965
* over that width, 44.735 at each of its two edges over TopMetal1, and 33.071
* at each of the two TopMetal1 edges under it. To the substrate the
* secondary's turns, of total length 4 (ds - ws) ns - 8 (ws + ss) ns (ns - 1)/2,
* take TopMetal1's 5.649 over their area and 37.383 at both edges. The
* primary lies over the secondary but for the gap, so its own substrate
* term, under 1 fF, is left out. Default geometry: 23.2 fF between the
* windings, 22.6 fF from the secondary to the substrate.
.param lenp = {4*dap*1e6}
* cc_scale and csub_scale stay 1 but in the sweep about these values
.param cc = {cc_scale*lenp*((wp - ss)*1e6*12.965 + 2*44.735 + 2*33.071)*1e-18}
.param lens = {(4*(ds - ws)*ns - 8*(ws + ss)*ns*(ns - 1)/2)*1e6}
.param csub = {csub_scale*lens*(ws*1e6*5.649 + 2*37.383)*1e-18}

* coupling
* k is stated, not computed: stacked windings of this size and about 2.5:1
* inductance, with 2.8 um between TopMetal1 and TopMetal2, couple at 0.65 to
* 0.7, and the primary over the gap links both turns of the secondary, so we
* take 0.7.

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

* coupling of the main windings
* Only the main windings couple, so each half's factor is raised by 1/a0 to
* give exactly k between the whole windings at 79 GHz.
Kps1 Lp Ls1 {k/(sqrt(2)*a0)}
Kps2 Lp Ls2 {k/(sqrt(2)*a0)}

* interwinding capacitance, half at each end
* The primary's p1 end carries the signal and p2 sits on its bypass, so
* only s1 is fed directly and the balun is unbalanced as drawn.
Ccp1 p1 s1 {cc/2}
Ccp2 p2 s2 {cc/2}

* secondary to substrate, each half split between its ends
Csub1 s1 sub {csub/4}
Csubt ct sub {csub/2}
Csub2 s2 sub {csub/4}
.ends caurix_transformer
