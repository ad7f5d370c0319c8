* caurix_transformer: inductances and capacitances of its default geometry against hand figures
* expect lp_ph 72.30 0.2
* expect ls_ph 173.07 0.3
* expect cc_ff 23.24 0.1
* expect csub_ff 22.59 0.1
* Primary, one 4 um turn 36 um across: davg 32 um, rho 0.125, so
* 4 pi 1e-7 * 32 um * 0.635 * (ln(2.07/0.125) + 0.18*0.125 + 0.13*0.125^2)
* = 72.30 pH. Secondary, two 4 um turns 2 um apart and 39 um across: inner
* size 21 um, davg 30 um, rho 0.3, 4 * 4 pi 1e-7 * 30 um * 0.635 * 2.1207
* = 173.07 pH. Between the windings the primary's mean length is 128 um:
* 128 * (2 * 12.965 + 2 * 44.735 + 2 * 33.071) aF = 23.24 fF. The secondary's
* turns are 4 * 35 + 4 * 23 = 232 um long: 232 * (4 * 5.649 + 2 * 37.383) aF
* = 22.59 fF to the substrate.
.param inductor_q_low=15

* each winding alone, at 79 GHz where the loss law keeps the inductance exact
xl pa 0 sa tap 0 0 caurix_transformer k=0 cc_scale=0 csub_scale=0
Ipa 0 pa dc 0 ac 1
Isa 0 sa dc 0 ac 0

* capacitances at 1 GHz, where the windings are a few ohm
xc pc pc sc sc sc 0 caurix_transformer k=0
Vpc pc 0 dc 0 ac 1
Vsc sc 0 dc 0 ac 0

.include ../../spice/caurix_transformer.spice

.control
ac lin 1 79G 79G
let lp_ph = imag(v(pa))/(2*pi*79e9)*1e12
set primary = $curplot
alter Ipa acmag = 0
alter Isa acmag = 1
ac lin 1 79G 79G
let ls_ph = imag(v(sa))/(2*pi*79e9)*1e12
let lp_ph = {$primary}.lp_ph
print lp_ph ls_ph

* primary driven: the windings' capacitance alone
ac lin 1 1G 1G
let cc_ff = -imag(i(Vpc))/(2*pi*1e9)*1e15
set between = $curplot

* secondary driven: both capacitances
alter Vpc acmag = 0
alter Vsc acmag = 1
ac lin 1 1G 1G
let cc_ff = {$between}.cc_ff
let csub_ff = -imag(i(Vsc))/(2*pi*1e9)*1e15 - cc_ff
print cc_ff csub_ff
.endc
.end
