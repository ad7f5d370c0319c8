* settling with the slowest stage as stage 3
* expect wake_ns 160 0.2
* expect wake_stage 3 0
* 2% is reached 0.8 of the way down each ramp: 170 ns, 70 ns and 120 ns
Islow 0 slow pwl(0 0 10n 0 50n 4.73m 200n 4.3m 300n 4.3m)
Rslow slow 0 1
Ifast 0 fast pwl(0 0 10n 0 30n 7.15m 80n 6.5m 300n 6.5m)
Rfast fast 0 1
Imid 0 mid pwl(0 0 10n 0 40n 7.15m 140n 6.5m 300n 6.5m)
Rmid mid 0 1

.control
tran 0.1n 300n 0 0.1n
let t_edge = 10n
let ic1 = v(mid)
let ic2 = v(fast)
let ic3 = v(slow)
.include ../../benches/lib/settle.inc
.endc
.end
