* start-up error with stage 2 the worst
* expect ic_error_pct 5.0 0.01
* Errors against the value after the cycle: stage 1 |4.30 - 4.28|/4.28 = 0.47%,
* stage 2 |5.70 - 6.00|/6.00 = 5.00%, stage 3 |6.12 - 6.00|/6.00 = 2.00%.
* The ramp value as the reference would read 5.26%.
* Stage currents as voltages: the ramp value holds from 9 us to 11.2 us, the
* value after the enable cycle from 12.2 us on.
Vic1 s1 0 pwl(0 0 9u 4.30m 11.2u 4.30m 11.3u 0 12.1u 0 12.2u 4.28m 14u 4.28m)
Vic2 s2 0 pwl(0 0 9u 5.70m 11.2u 5.70m 11.3u 0 12.1u 0 12.2u 6.00m 14u 6.00m)
Vic3 s3 0 pwl(0 0 9u 6.12m 11.2u 6.12m 11.3u 0 12.1u 0 12.2u 6.00m 14u 6.00m)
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
