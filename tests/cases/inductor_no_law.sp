* caurix_inductor without inductor_q_low must stop, not fall back to a law
* expect error
* expect text Undefined parameter [inductor_q_low]
* expect no q_79
.include ../../spice/caurix_inductor.spice
xind a 0 caurix_inductor l=120p
.include inductor_q.inc
.end
