* start-up run that ends before the enable cycle settles
* expect no ic_error_pct
* expect error
* expect text measure  ic1_cycle  find(AT) : out of interval
Vic1 s1 0 pwl(0 0 9u 4.30m 12u 4.30m)
Vic2 s2 0 pwl(0 0 9u 5.70m 12u 5.70m)
Vic3 s3 0 pwl(0 0 9u 6.12m 12u 6.12m)
Vptat ptat 0 pwl(0 0 9u 55m 12u 55m)

.control
tran 10n 12u
let ic1 = v(s1)
let ic2 = v(s2)
let ic3 = v(s3)
let vptat = v(ptat)
.include ../../benches/lib/restart.inc
.endc
.end
