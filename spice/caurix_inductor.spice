* caurix_inductor: lumped inductor, Q of 15 at 79 GHz
* inductor_q_low, the Q at 34 GHz, comes from the corner. Every deck must
* set it; an undefined parameter stops the run rather than pick a law.
.subckt caurix_inductor a b l=100p q_low={inductor_q_low}

* loss laws for Q 10, 15 and 20 at 34 GHz, blended linearly between them
* Each element scales with l, so the Q curve does not depend on l, and the
* inductance at 79 GHz is exactly l. Per law, Q at 20, 34, 79, 150 and 200 GHz:
*   10  skin effect   10.1  10.0  15  20.0  18.1  (9.7 at 26 GHz)
*   15  flat          14.9  15.0  15  15.0  15.0
*   20  peak below    17.9  20.0  15  10.9  10.0
.param lo = {max(0, min(1, (q_low - 10)/5))}
.param hi = {max(0, min(1, (q_low - 15)/5))}
.param wl = {2*3.14159265359*79e9*l}
.param a0 = {0.90972 + (0.949655 - 0.90972)*lo + (0.838825 - 0.949655)*hi}
.param r0 = {0.0001 + (0.0079725 - 0.0001)*lo + (0.0104279 - 0.0079725)*hi}
.param aa = {0.203522 + (0.0640077 - 0.203522)*lo + (0.180798 - 0.0640077)*hi}
.param ra = {0.0607392 + (0.0278361 - 0.0607392)*lo + (0.518155 - 0.0278361)*hi}
.param ab = {1e-6 + (0.0563115 - 1e-6)*lo + (1e-6 - 0.0563115)*hi}
.param rb = {1e-6 + (0.0940651 - 1e-6)*lo + (1e-6 - 0.0940651)*hi}
.param gp = {0.0015 + (0.0104943 - 0.0015)*lo + (0 - 0.0104943)*hi}
.param cw = {0.08 + (0 - 0.08)*lo}

* main winding and DC resistance
* The probes read the collector currents through L1.
L1 a n1 {a0*l}
Rdc n1 n2 {r0*wl}

* skin-effect ladder
La n2 n3 {aa*l}
Ra n2 n3 {ra*wl}
Lb n3 b {ab*l}
Rb n3 b {rb*wl}

* substrate loss and winding capacitance
Rp a b {wl/max(gp, 1e-9)}
Cw a b {max(cw, 1e-9)/(2*3.14159265359*79e9)/wl}
.ends caurix_inductor
