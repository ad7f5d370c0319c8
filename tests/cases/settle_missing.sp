* settling with one stage's waveform missing
* expect no wake_ns
* expect error
* expect text vector ic3 is not available
* expect text settle: no settling edge after the enable
Islow 0 slow pwl(0 0 10n 0 50n 4.73m 200n 4.3m 300n 4.3m)
Rslow slow 0 1

.control
tran 0.1n 300n 0 0.1n
let t_edge = 10n
let ic1 = v(slow)
let ic2 = v(slow)
.include ../../benches/lib/settle.inc
.endc
.end
