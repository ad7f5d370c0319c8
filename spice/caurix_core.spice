* caurix_core: stage 1, PTAT bias, start-up and power-down
.subckt caurix_core b1 c1 nb1 ib2 ib3 en vdd vss

* enable and reference
xenable en en_b en_buf vdd vss caurix_enable
xptat gate_p base en_b en_buf vdd vss caurix_ptat
xstartup gate_p nmirror en_b vdd vss caurix_startup

* I0 copy into the nmos mirror
xmcopy nmirror gate_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=48u pd=48u
xmnd nmirror nmirror vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* twice the diode, so about 130 uA slews the stage gate line
xmnc gate_s nmirror vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.55p ad=2.55p ps=15.36u pd=15.36u

* stage gate line
* W/L 80 at 130 uA matches the sources' current density
xmsd gate_s gate_s vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=9.52p ad=9.52p ps=57.36u pd=57.36u

* stage sources
* 4.2 x the line, Ic1 near 4.4 mA at typical
xms1 ib1 gate_s vdd vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=33.12p ad=33.12p ps=184.28u pd=184.28u
* 6.4 x the line, Ic2 and Ic3 near 6.7 mA at typical
xms2 ib2 gate_s vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u
xms3 ib3 gate_s vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u

* stage 1
xq1 b1 c1 ib1 nb1 vss caurix_stage nx=8

* power-down
xmgoff gate_s en_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnoff nmirror en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw1 ib1 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw2 ib2 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw3 ib3 en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends caurix_core
