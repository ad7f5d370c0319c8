* caurix sweep_stability: K and mu of the amplifier and of each stage in place, one stage's current moved
.include sweep_shift.inc
.include stability.sp
