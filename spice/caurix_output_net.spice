* caurix_output_net: stage 3 collector feed and output T match
.subckt caurix_output_net c rfout vdd vss

xwm mid vss cparasitic c=3f
xwx dcout vss cparasitic c=3f
xwout rfout vss cparasitic c=3f

* series arm
* 16p with the 55 fF block damps the gain peak near 63 GHz, where K of the
* whole amplifier is lowest at the fast corner
xlc c mid caurix_inductor l=16p

* collector feed
* 130p resonates the collector capacitance in the band
xlfeed mid sup caurix_inductor l=130p
* 290 ohm across the feed, so the output stage gains little below the band
xrshunt mid sup vss rppd w=2u l=2u
* one 0.28 pF unit, series resonant near 79 GHz
xbyp1 sup vss vss cap_rfcmim w=13.5u l=13.5u
* own 6.4 ohm feed from vdd
* 6 um wide, because the kit rates rsil at 2 mA per um of width and the
* collector draws up to 10.3 mA at fast, hot and 1.26 V.
xfeed vdd sup vss rsil w=6u l=4.2u
* damper, 60 ohm into 3.9 pF
xrdamp sup damp vss rsil w=2u l=16u
xcdamp damp vss vss cap_rfcmim w=50.8u l=50.8u

* DC block and series arm to the pad
* 55 fF, its reactance is part of the match
xdc mid dcout vss cap_rfcmim w=6u l=6u
xlpad2 dcout rfout caurix_inductor l=44p

* pad and shunt inductor
xpad rfout vss caurix_pad
xlout rfout retout caurix_inductor l=110p

* low-frequency termination
* 52 ohm keeps rfout resistive below 10 GHz
xrterm retout vss vss rsil w=2u l=13.6u
xcterm1 retout vss vss cap_rfcmim w=13.5u l=13.5u
xcterm2 retout vss vss cap_rfcmim w=13.5u l=13.5u
.ends caurix_output_net
