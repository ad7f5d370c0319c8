* caurix_stage: common-emitter npn13G2 stage with its bias reference
.subckt caurix_stage b c e er ib nb vss

* stage, eight unit devices as drawn
* Each npn13G2 instance gets its own area draw, so eight of them average it.
xq1 c b e vss npn13G2 Nx=1
xq2 c b e vss npn13G2 Nx=1
xq3 c b e vss npn13G2 Nx=1
xq4 c b e vss npn13G2 Nx=1
xq5 c b e vss npn13G2 Nx=1
xq6 c b e vss npn13G2 Nx=1
xq7 c b e vss npn13G2 Nx=1
xq8 c b e vss npn13G2 Nx=1

* reference, two unit devices, copy ratio 4
* Its emitters leave on er, so the frame joins them to e at the stage (Kelvin).
* Two give a ratio sigma near 8% for a quarter of the stage current.
xr1 ib refb er vss npn13G2 Nx=1
xr2 ib refb er vss npn13G2 Nx=1

* 4 x the ballast, so both base-current drops match at any beta
xrk ib refb vss rppd w=1u l=2.48u
* ballast to the bypassed end of the base inductor
xrb ib nb vss rppd w=1u l=0.62u
.ends caurix_stage
