* caurix_ptat: self-biased delta-Vbe current reference
.subckt caurix_ptat gate_p base emit8 en_b en_buf vdd vss

* pmos mirror, diode over the 8x side
* W/L 40 keeps Vdsat near 0.1 V above the 1x diode at 1.14 V, -40 C
xmpa gate_p gate_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=48u pd=48u
xmpb base gate_p vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=48u pd=48u

* delta-Vbe pair, 2:16 unit devices for a common centroid
* Two unit devices on the 1x side cut the area-draw spread of I0 by about 30%.
xq1a base base vss vss npn13G2 Nx=1
xq1b base base vss vss npn13G2 Nx=1
xq8a gate_p base emit8 vss npn13G2 Nx=1
xq8b gate_p base emit8 vss npn13G2 Nx=1
xq8c gate_p base emit8 vss npn13G2 Nx=1
xq8d gate_p base emit8 vss npn13G2 Nx=1
xq8e gate_p base emit8 vss npn13G2 Nx=1
xq8f gate_p base emit8 vss npn13G2 Nx=1
xq8g gate_p base emit8 vss npn13G2 Nx=1
xq8h gate_p base emit8 vss npn13G2 Nx=1
xq8i gate_p base emit8 vss npn13G2 Nx=1
xq8j gate_p base emit8 vss npn13G2 Nx=1
xq8k gate_p base emit8 vss npn13G2 Nx=1
xq8l gate_p base emit8 vss npn13G2 Nx=1
xq8m gate_p base emit8 vss npn13G2 Nx=1
xq8n gate_p base emit8 vss npn13G2 Nx=1
xq8o gate_p base emit8 vss npn13G2 Nx=1
xq8p gate_p base emit8 vss npn13G2 Nx=1
* dummies, one at each end of the three rows
xqd1 vss vss vss vss npn13G2 Nx=1
xqd2 vss vss vss vss npn13G2 Nx=1
xqd3 vss vss vss vss npn13G2 Nx=1
xqd4 vss vss vss vss npn13G2 Nx=1
xqd5 vss vss vss vss npn13G2 Nx=1
xqd6 vss vss vss vss npn13G2 Nx=1
* about 0.91 kohm, I0 near 62 uA at 27 C and 42 uA at slow_cold
xr0 emit8 vss vss rppd w=2u l=6.9u

* power-down
xmoff gate_p en_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbase base en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends caurix_ptat
