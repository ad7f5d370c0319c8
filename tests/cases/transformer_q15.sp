* caurix_transformer, flat law: each winding as caurix_inductor at inductor_q_low 15
* expect qp_20 14.904 0.05
* expect qp_34 15.0 0.02
* expect qp_79 15.0 0.02
* expect qp_150 15.006 0.05
* expect qp_200 14.975 0.05
* expect qs_34 15.0 0.02
* expect qs_79 15.0 0.02
* expect qs_200 14.975 0.05
* expect lp_79_ph 72.29 0.2
* expect ls_79_ph 173.05 0.2
* expect k_79 0.699 0.003
* expect amplitude_ideal_db 0 0.001
* expect phase_ideal_deg 0 0.01
* expect amplitude_drawn_db -3.409 0.02
* expect phase_drawn_deg 14.787 0.05
* k is 0.7 exactly at 79 GHz.
* With the interwinding capacitance only p1 feeds s1 directly, so the drawn
* balun reads outp low and late; with none it is balanced exactly.
.param inductor_q_low=15
.include ../../spice/caurix_transformer.spice
.include transformer.inc
.end
