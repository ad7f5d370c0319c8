* caurix_lna_diff sweep_sparam: gain and input match, one stage's current moved
.include ../sweep_shift.inc
.include sparam.sp
