* caurix_transformer, skin-effect law: each winding as caurix_inductor at inductor_q_low 10
* expect qp_20 10.105 0.05
* expect qp_34 10.0 0.02
* expect qp_79 15.0 0.02
* expect qp_150 19.998 0.05
* expect qp_200 18.062 0.05
* expect qs_34 10.0 0.02
* expect qs_79 15.0 0.02
* expect qs_200 18.062 0.05
* expect lp_79_ph 75.88 0.2
* expect ls_79_ph 181.65 0.2
* expect k_79 0.781 0.003
* expect amplitude_ideal_db 0 0.001
* expect phase_ideal_deg 0 0.01
* expect amplitude_drawn_db -2.756 0.02
* expect phase_drawn_deg 14.423 0.05
* The skin-effect law carries a winding capacitance, which closes a loop in
* the open winding, so its coupling and inductance read high at 79 GHz.
* With the interwinding capacitance only p1 feeds s1 directly, so the drawn
* balun reads outp low and late; with none it is balanced exactly.
.param inductor_q_low=10
.include ../../spice/caurix_transformer.spice
.include transformer.inc
.end
