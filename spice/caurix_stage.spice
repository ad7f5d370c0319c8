* caurix_stage: common-emitter npn13G2 stage with its bias reference
.subckt caurix_stage b c ib nb vss nx=8
xq c b vss vss npn13G2 Nx={nx}

* reference diode, one emitter
xref ib refb vss vss npn13G2 Nx=1
* nx times the ballast, so both base-current drops match at any beta
xrk ib refb vss rppd w=1u l={nx*0.62u}
* ballast to the bypassed end of the base inductor
xrb ib nb vss rppd w=1u l=0.62u
.ends caurix_stage
