* caurix_inductor: lumped inductor, Q of 15 at 79 GHz
.subckt caurix_inductor a b l=100p
L1 a mid {l}
* series loss sets Q 15 at 79 GHz
R1 mid b {2*3.14159265359*79e9*l/15}
.ends caurix_inductor
