* caurix_interstage: T match from a collector to the next base
* Defaults are the stage 2 to stage 3 values. The stage 1 to stage 2 network
* overrides them on its instance line.
.subckt caurix_interstage c b nb vdd vss
+ lseries=4p lfeed=400p lshunt_r=1.5u wblock=24u lbase=24p lbias=140p
+ ldamp_r=8u wdamp=56.2u lbdamp_r=2u

xwm mid vss cparasitic c=3f
xwx dcout vss cparasitic c=3f

* series arm, little more than the wire to the feed
xlc c mid caurix_inductor l={lseries}

* collector feed
* lfeed carries the collector current and, with the shunt resistor, sets
* the gain below the band
xlfeed mid sup caurix_inductor l={lfeed}
* about 230 ohm across the feed, which leaves the dampers to hold the
* stages below the band and costs little gain in it
xrshunt mid sup vss rppd w=2u l={lshunt_r}

* feed bypass, one 0.28 pF unit, series resonant near 79 GHz
* One unit, so that below the band the return is the damper, not the bank.
xbyp1 sup vss vss cap_rfcmim w=13.5u l=13.5u
* own 6.4 ohm feed from vdd
* 6 um wide, because the kit rates rsil at 2 mA per um of width and the
* collector draws up to 10.3 mA at fast, hot and 1.26 V.
xfeed vdd sup vss rsil w=6u l=4.2u
* damper at the return, 33 ohm into 4.7 pF
xrdamp sup damp vss rsil w=2u l={ldamp_r}
xcdamp damp vss vss cap_rfcmim w={wdamp} l={wdamp}

* DC block and series arm to the base
xdc mid dcout vss cap_rfcmim w={wblock} l={wblock}
xlb dcout b caurix_inductor l={lbase}

* base bias inductor
* lbias tunes out part of the base capacitance
xlbias b nb caurix_inductor l={lbias}
xbbyp1 nb vss vss cap_rfcmim w=13.5u l=13.5u
* damper at the bias end, 12 ohm into 4.7 pF
xrbdamp nb bdamp vss rsil w=2u l={lbdamp_r}
xcbdamp bdamp vss vss cap_rfcmim w={wdamp} l={wdamp}
.ends caurix_interstage
