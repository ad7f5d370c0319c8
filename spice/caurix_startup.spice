* caurix_startup: kick for the PTAT gate line
.subckt caurix_startup gate_p nmirror en_b vdd vss

* weak pull-up, on only while enabled
* L 10u holds the sense current near 1 uA
xmup sense en_b vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* sense the running cell
* The sense device copies the nmos mirror diode rather than watching the PTAT
* base, because leakage lifts that base past an nmos threshold at -40 C while
* the cell still carries almost nothing.
xmsense sense nmirror vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcut sense en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kick
xmkick gate_p sense vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends caurix_startup
