* caurix_bypass: supply bypass of the amplifier
.subckt caurix_bypass vdd vss

* vdd sits behind the bond wire, so without a bypass the stage feeds and the
* bias sources close a loop through it near 30 GHz, where the stages gain most.

* 5 pF direct
xdec1 vdd vss cap_cmim w=41u l=41u
xdec2 vdd vss cap_cmim w=41u l=41u
* 20 pF through 5 ohm, against the bond wire's resonance with the bypass
xdamp1 vdd damp cap_cmim w=58u l=58u
xdamp2 vdd damp cap_cmim w=58u l=58u
xdamp3 vdd damp cap_cmim w=58u l=58u
xdamp4 vdd damp cap_cmim w=58u l=58u
xrdamp damp vss vss rsil w=10u l=6u
.ends caurix_bypass
