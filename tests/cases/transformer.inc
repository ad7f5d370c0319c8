* Q, inductance and coupling of caurix_transformer, and its balance into 50 ohm

* each winding alone (k = 0), the default geometry's 72.3 and 173.1 pH
xalone pa 0 sa ca 0 0 caurix_transformer k=0 cc_scale=0 csub_scale=0
Ipa 0 pa dc 0 ac 1
Isa 0 sa dc 0 ac 0

* coupled, the other winding open
xcoupled pc 0 sc cc 0 0 caurix_transformer k=0.7 cc_scale=0 csub_scale=0
Ipc 0 pc dc 0 ac 1
Isc 0 sc dc 0 ac 0

* driven from 50 ohm, 50 ohm at each end, centre tap grounded
Vsrc src 0 dc 0 ac 1
Rsrc src pb 50
xideal pb 0 ob 0 nb 0 caurix_transformer k=0.7 cc_scale=0 csub_scale=0
Rob ob 0 50
Rnb nb 0 50
Rsrc2 src pu 50
xdrawn pu 0 ou 0 nu 0 caurix_transformer k=0.7
Rou ou 0 50
Rnu nu 0 50

.control
* 1 GHz steps, so 20, 34, 79, 150 and 200 GHz are points 0, 14, 59, 130 and 180
ac lin 181 20G 200G
let zp = v(pa)
let qp = imag(zp)/real(zp)
let zpc = v(pc)
let zsc_from_p = v(sc)
let ratio_ideal = v(ob)/v(nb)
let ratio_drawn = v(ou)/v(nu)
set primary = $curplot

alter Ipa acmag = 0
alter Ipc acmag = 0
alter Isa acmag = 1
alter Isc acmag = 1
ac lin 181 20G 200G
let zs = v(sa)
let qs = imag(zs)/real(zs)
let zsc = v(sc)

let qp_20 = {$primary}.qp[0]
let qp_34 = {$primary}.qp[14]
let qp_79 = {$primary}.qp[59]
let qp_150 = {$primary}.qp[130]
let qp_200 = {$primary}.qp[180]
let qs_34 = qs[14]
let qs_79 = qs[59]
let qs_200 = qs[180]
let w79 = 2*pi*79e9
let lp_79_ph = imag({$primary}.zpc[59])/w79*1e12
let ls_79_ph = imag(zsc[59])/w79*1e12
let k_79 = imag({$primary}.zsc_from_p[59])/sqrt(imag({$primary}.zpc[59])*imag(zsc[59]))
print qp_20 qp_34 qp_79 qp_150 qp_200 qs_34 qs_79 qs_200 lp_79_ph ls_79_ph k_79

* balance at 79 GHz
let ideal = {$primary}.ratio_ideal[59]
let drawn = {$primary}.ratio_drawn[59]
let amplitude_ideal_db = db(ideal)
let phase_ideal_deg = 180 - abs(cph(ideal))*180/pi
let amplitude_drawn_db = db(drawn)
let phase_drawn_deg = 180 - abs(cph(drawn))*180/pi
print amplitude_ideal_db phase_ideal_deg amplitude_drawn_db phase_drawn_deg
.endc
