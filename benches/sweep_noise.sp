* caurix sweep_noise: noise figure at 79 GHz, one stage's current moved
.include sweep_shift.inc
.include noise.sp
