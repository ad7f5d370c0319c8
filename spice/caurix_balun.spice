* caurix_balun: Q3's collector feed and the output balun
.subckt caurix_balun c outp outn cm vdd vss

xwm pri vss cparasitic c=3f

* wire to the primary
xlc c pri caurix_inductor l=4p

* transformer, primary fed from its own supply node
* The geometry is the model's default: one 4 um turn of TopMetal2, 36 um
* across, over the gap of two 4 um turns of TopMetal1, 39 um across, so
* 72 pH, 173 pH, k 0.7 and 23 fF between the windings. The small primary keeps
* enough of the secondary's load on Q3 below the band to hold stage 2 in
* place at fast_slow_rc.
xt pri sup s1 ct s2 vss caurix_transformer
* about 220 ohm across the primary, for the output match and stage 2
xrshunt pri sup vss rppd w=2u l=1.5u

* primary bypass, one 0.28 pF unit, series resonant near 79 GHz
xbyp1 sup vss vss cap_rfcmim w=13.5u l=13.5u
* own 6.4 ohm feed from vdd
* 6 um wide, because the kit rates rsil at 2 mA per um of width and the
* collector draws up to 10.3 mA at fast, hot and 1.26 V.
xfeed vdd sup vss rsil w=6u l=4.2u
* damper, 60 ohm into 3.9 pF
xrdamp sup damp vss rsil w=2u l=16u
xcdamp damp vss vss cap_rfcmim w=50.8u l=50.8u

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

* common-mode trap, 2 x 30 fF and 65 pH, series resonant at 80 GHz
* The windings' capacitance feeds the secondary a common-mode current, and
* the trap shorts it to vss in the band whatever the mixer's common-mode
* load, so the balance no longer rests on that load. The differential mode
* sees each capacitor as 30 fF to ground, which the smaller secondary tunes
* out. A small inductor keeps the trap's loss and its pole against the
* secondary's halves well away from the band. cap_cmim, because an rfcmim
* can't be drawn this small.
xctp outp trap cap_cmim w=4.45u l=4.45u
xctn outn trap cap_cmim w=4.45u l=4.45u
xltrap trap vss caurix_inductor l=65p

xwp outp vss cparasitic c=3f
xwn outn vss cparasitic c=3f
.ends caurix_balun
