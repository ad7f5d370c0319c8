* start-up with the bias dead after the ramp and after the cycle
* expect no ic_error_pct
* expect text bias: off
* 1 nA in every stage, far below the 0.5 mA floor, gives no figure.
* Stage currents as voltages: the ramp value holds from 9 us to 11.2 us, the
* value after the enable cycle from 12.2 us on.
Vic1 s1 0 pwl(0 0 9u 1n 11.2u 1n 11.3u 0 12.1u 0 12.2u 1n 14u 1n)
Vic2 s2 0 pwl(0 0 9u 1n 11.2u 1n 11.3u 0 12.1u 0 12.2u 1n 14u 1n)
Vic3 s3 0 pwl(0 0 9u 1n 11.2u 1n 11.3u 0 12.1u 0 12.2u 1n 14u 1n)
Vptat ptat 0 pwl(0 0 9u 55m 14u 55m)

.control
tran 10n 14u
let ic1 = v(s1)
let ic2 = v(s2)
let ic3 = v(s3)
let vptat = v(ptat)
.include ../../benches/lib/restart.inc
.endc
.end
