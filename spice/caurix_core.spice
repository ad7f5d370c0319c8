* caurix_core: stage 1, PTAT bias, start-up and power-down
.subckt caurix_core b1 c1 e1 er1 nb1 ib2 ib3 en vdd vss

* enable and reference
xenable en en_b en_buf vdd vss caurix_enable
xptat gate_p base ptat en_b en_buf vdd vss caurix_ptat
xstartup gate_p nmirror en_b vdd vss caurix_startup

* I0 copy into the nmos mirror
xmcopy nmirror gate_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=48u pd=48u
* 5 um fingers in both, because the kit's narrow-width effect skews a ratio
* of unequal fingers by several percent over temperature
xmnd nmirror nmirror ndeg vss sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* twice the diode, so about 125 uA slews the stage gate line
xmnc gate_s nmirror cdeg vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* degeneration, about 0.2 V, 2:1 in unit resistors
* It halves the copy's spread over the corners, because the copy's drain
* sits 0.2 V above the diode's.
xrnd1 ndeg nmid vss rppd w=1u l=6u
xrnd2 nmid vss vss rppd w=1u l=6u
xrnc cdeg vss vss rppd w=1u l=6u

* stage gate line, 18 um fingers throughout
* Wide fingers keep the extracted netlist, which has one device a finger, short.
* The diode's drain sits one unit resistor (about 0.2 V) above its gate, so
* its drain voltage is near the sources', whose drains sit one Vbe below vdd.
xmsd gline_d gate_s vdd vdd sg13_lv_pmos w=36u l=0.5u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u
xrline gline_d gate_s vss rppd w=1u l=6u

* stage sources
* 9 x the line, Ic1 near 4.3 mA at typical
xms1 ib1 gate_s vdd vdd sg13_lv_pmos w=324u l=0.5u ng=18 as=66.96p ad=61.56p ps=367.44u pd=330.84u
* 13.5 x the line, Ic2 and Ic3 near 6.4 mA
xms2 ib2 gate_s vdd vdd sg13_lv_pmos w=486u l=0.5u ng=27 as=95.04p ad=95.04p ps=514.56u pd=514.56u
xms3 ib3 gate_s vdd vdd sg13_lv_pmos w=486u l=0.5u ng=27 as=95.04p ad=95.04p ps=514.56u pd=514.56u

* stage 1, eight unit devices as drawn
* The same cell as caurix_stage, drawn here because a listed parent would
* hide a listed child's layout.
xq1a c1 b1 e1 vss npn13G2 Nx=1
xq1b c1 b1 e1 vss npn13G2 Nx=1
xq1c c1 b1 e1 vss npn13G2 Nx=1
xq1d c1 b1 e1 vss npn13G2 Nx=1
xq1e c1 b1 e1 vss npn13G2 Nx=1
xq1f c1 b1 e1 vss npn13G2 Nx=1
xq1g c1 b1 e1 vss npn13G2 Nx=1
xq1h c1 b1 e1 vss npn13G2 Nx=1

* stage 1 reference, copy ratio 4, emitters on er1 (Kelvin)
xqr1a ib1 refb1 er1 vss npn13G2 Nx=1
xqr1b ib1 refb1 er1 vss npn13G2 Nx=1
xrk1 ib1 refb1 vss rppd w=1u l=2.48u
xrb1 ib1 nb1 vss rppd w=1u l=0.62u

* power-down
xmgoff gate_s en_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnoff nmirror en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw1 ib1 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw2 ib2 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw3 ib3 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends caurix_core
