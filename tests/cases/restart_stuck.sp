* start-up with every stage off after the ramp and on after the cycle
* expect ic_error_pct 100.0 0.01
* A bias that did not start on the ramp reads 100%.
* Stage currents as voltages: the ramp value holds from 9 us to 11.2 us, the
* value after the enable cycle from 12.2 us on.
Vic1 s1 0 pwl(0 0 9u 0 11.2u 0 11.3u 0 12.1u 0 12.2u 4.28m 14u 4.28m)
Vic2 s2 0 pwl(0 0 9u 0 11.2u 0 11.3u 0 12.1u 0 12.2u 6.00m 14u 6.00m)
Vic3 s3 0 pwl(0 0 9u 0 11.2u 0 11.3u 0 12.1u 0 12.2u 6.00m 14u 6.00m)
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
