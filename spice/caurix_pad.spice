* caurix_pad: bond pad, 30 fF to ground
.subckt caurix_pad pad vss
C1 pad vss 30f
.ends caurix_pad
