* caurix_balun: Q3's collector feed and the output balun
.subckt caurix_balun c outp outn cm vdd vss

xwm pri vss cparasitic c=3f

* wire to the primary
xlc c pri caurix_inductor l=4p

* transformer, primary fed from its own supply node
* A stacked pair, so k is 0.75 and about 12 fF of overlap lies between the
* windings. The 75p primary keeps enough of the secondary's load on Q3 below
* the band to hold stage 2 in place at fast_slow_rc. The 200p secondary
* brings the output to 100 ohm.
xt pri sup s1 ct s2 caurix_transformer lp=75p ls=200p k=0.75 cc=12f
* about 220 ohm across the primary, for the output match and stage 2
xrshunt pri sup vss rppd w=2u l=1.5u

* primary bypass, one 0.28 pF unit, series resonant near 79 GHz
xbyp1 sup vss vss cap_rfcmim w=13.5u l=13.5u
* own 6.4 ohm feed from vdd
xfeed vdd sup vss rsil w=4u l=2.4u
* damper, 60 ohm into 3.9 pF
xrdamp sup damp vss rsil w=2u l=16u
xcdamp damp vss vss cap_rfcmim w=50.8u l=50.8u

* secondary tuning, two halves turned opposite ways
* An rfcmim's bottom plate carries the substrate capacitance, so one
* capacitor would load outn more than outp.
xctune1 s1 s2 vss cap_rfcmim w=1u l=1u
xctune2 s2 s1 vss cap_rfcmim w=1u l=1u

* balance, about 10 fF at outp's end
* The overlap feeds both output ends a common-mode current in phase with the
* collector, which leaves outp low. A capacitor from s1 to vss draws a
* current of the other sign there and brings the outputs within about 0.7 dB.
xcbal s1 vss cap_cmim w=2.6u l=2.6u

* centre tap, an RF ground in the band whatever the mixer puts on cm
xcbyp ct vss vss cap_rfcmim w=13.5u l=13.5u
* damper, 30 ohm into 3.9 pF, so the common mode is resistive below the band
xrct ct ctd vss rsil w=2u l=8u
xcct ctd vss vss cap_rfcmim w=50.8u l=50.8u
xwct ct cm rparasitic r=0.1

* output lines, 50 ohm below the band and shorted by one 0.28 pF unit in it
xrp s1 outp vss rsil w=2u l=13.6u
xcp s1 outp vss cap_rfcmim w=13.5u l=13.5u
xrn s2 outn vss rsil w=2u l=13.6u
xcn s2 outn vss cap_rfcmim w=13.5u l=13.5u
xwp outp vss cparasitic c=3f
xwn outn vss cparasitic c=3f
.ends caurix_balun
