* noise figure with no source resistance given
* expect no nf_db
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 noisy=0
R1 in out 17.61
Rload out 0 50 noisy=0

.control
noise v(out) Vsrc lin 1 79G 79G
let rsource = 0
.include ../../benches/lib/nf.inc
.endc
.end
