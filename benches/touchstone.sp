* caurix touchstone: S-parameters of the amplifier, 1 to 200 GHz, for system simulation
.include ../spice/caurix_lna.spice

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}

* 50 ohm ports
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Vout rfout 0 dc 0 ac 1 portnum 2 z0 50

xlna rfin rfout en vdd 0 caurix_lna

* the corner's inductor law, printed for the file's header
Vqlow qlow 0 {inductor_q_low}

* wrs2p takes the reference impedance from this vector
.csparam Rbase=50

.control
optran 1 1 1 0 0 0
op
let inductor_q_low = v(qlow)
print inductor_q_low
.include lib/probe.inc
.include lib/guard.inc

if bias_ok
  * 0.1 GHz steps, 1991 points
  sp lin 1991 1G 200G
  wrs2p caurix.s2p
  let points = length(frequency)
  print points
end
.endc
.end
