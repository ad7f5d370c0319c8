* caurix_transformer, law that peaks below the band: each winding as caurix_inductor at inductor_q_low 20
* expect qp_20 17.852 0.05
* expect qp_34 20.0 0.02
* expect qp_79 15.0 0.02
* expect qp_150 10.869 0.05
* expect qp_200 10.022 0.05
* expect qs_34 20.0 0.02
* expect qs_79 15.0 0.02
* expect qs_200 10.022 0.05
* expect lp_79_ph 72.30 0.2
* expect ls_79_ph 173.07 0.2
* expect k_79 0.7 0.003
* expect amplitude_ideal_db 0 0.001
* expect phase_ideal_deg 0 0.01
* expect amplitude_drawn_db -3.385 0.02
* expect phase_drawn_deg 15.436 0.05
* k is 0.7 exactly at 79 GHz.
* With the interwinding capacitance only p1 feeds s1 directly, so the drawn
* balun reads outp low and late; with none it is balanced exactly.
.param inductor_q_low=20
.include ../../spice/caurix_transformer.spice
.include transformer.inc
.end
