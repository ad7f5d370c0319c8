Caurix 79 GHz LNA
=================

Caurix is a low-noise amplifier hard macro for the receive chain of a 76 to
81 GHz automotive radar on IHP SG13G2. Three common-emitter npn13G2 stages
without emitter degeneration give about 21 dB of gain at typical. The first
stage is sized so that one shunt stub at its base gives both the noise match
and the input match. A PTAT generator with start-up biases every stage, and
the enable pin powers the whole amplifier down between chirps, so that it
draws a few microamperes in standby and wakes within 80 ns.

It comes in two variants that share every cell up to the third stage's
collector: ``caurix_lna`` has a single-ended 50 ohm output for the probe
station, and ``caurix_lna_diff`` a transformer balun that drives the RF port
of a mixer, 100 ohm differential, with the centre tap on the pin ``cm``.
Both are judged on every row of the specification, each in its own
sign-off configuration. The sections up to System simulation describe
``caurix_lna``; the differential variant has its own section after them.

The core (Q1, its reference, the PTAT generator, start-up, enable buffer,
stage sources and power-down switches) and the gain stage, placed twice as
stages 2 and 3, are drawn in Magic and used as extracted. The stub, the pad
compensation and the T networks between stages are lumped models, with a
Q of 15 at 79 GHz for every inductor, a Q at 34 GHz from 10 to 20 that each
corner sets, and 30 fF for each pad. The macro has no clocked logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``rfin``
     - in
     - RF input, 50 ohm, at 0 V DC through the pad inductor
   * - ``rfout``
     - out
     - ``caurix_lna`` only: RF output, 50 ohm, at 0 V DC through the output
       pad inductor
   * - ``outp``, ``outn``
     - out
     - ``caurix_lna_diff`` only: differential RF output, 100 ohm between
       them, at the DC level of ``cm``
   * - ``cm``
     - in
     - ``caurix_lna_diff`` only: centre tap of the balun's secondary, for
       the mixer's bias or tied to ``vss``; bypassed on the macro
   * - ``en``
     - in
     - enable, CMOS level of ``vdd``, low powers the amplifier down
   * - ``vdd``
     - supply
     - 1.14 to 1.26 V
   * - ``vss``
     - supply
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - band
     - 76 to 81 GHz
   * - supply
     - 1.14 to 1.26 V, fed through a 0.5 nH bond wire in every bench
   * - temperature
     - -40 to 125 C
   * - source and load
     - 50 ohm
   * - enable
     - rail to rail, driven in the benches through 100 ohm with a 0.1 ns edge
   * - ground
     - each RF port returns to ``vss`` beside its own pad; no inductance may
       be shared by the input's return and the output's, because a shared
       one takes mu below 1 (the single-ended stability bench with an
       inductance in the shared return, run at typical, fast and
       fast_slow_rc on the circuit of commit cd11078, extracted core and
       gain stage; the differential variant was not run with one)

Every figure below is simulated, and each table says whether it comes from
the extracted blocks (the core and the gain stage, with the networks as
schematic), the schematic blocks or the behavioural model. The corners are those of the
specification:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - HBT
     - resistors and capacitors
     - supply (V)
     - temperature (C)
   * - typical
     - tt
     - typical
     - typical
     - 1.20
     - 27
   * - slow
     - ss
     - wcs
     - wcs
     - 1.14
     - 125
   * - fast
     - ff
     - bcs
     - bcs
     - 1.26
     - -40
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 1.14
     - -40
   * - fast_slow_rc
     - ff
     - bcs
     - wcs
     - 1.26
     - -40

Results
-------

These figures come from ``.ci/run`` on a fresh clone of commit 0f27d48 on
2026-12-24, whose ``signoff run signoff/caurix.toml`` simulated the extracted
core and the extracted gain stage, in both placements, with the networks as
schematic, at each corner with its inductor loss law, and ended SIGNOFF
PASS. Mismatch rows take the worst of 20 samples.

.. list-table:: Small-signal figures, extracted blocks
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - inductor Q at 34 GHz (``inductor_q_low``)
     -
     - 15
     - 10
     - 20
     - 15
     - 20
   * - smallest S21, 76 to 81 GHz (dB)
     - ≥ 12
     - 20.85
     - 13.66
     - 27.11
     - 17.45
     - 26.59
   * - largest S21, 76 to 81 GHz (dB)
     -
     - 22.37
     - 15.23
     - 28.64
     - 18.97
     - 28.13
   * - largest S11, 76 to 81 GHz (dB)
     - ≤ -10
     - -16.26
     - -14.93
     - -18.25
     - -16.58
     - -17.51
   * - largest S11 with mismatch (dB)
     - ≤ -10
     - -15.07
     - -13.45
     - -15.31
     - -15.34
     - -15.50
   * - largest S22, 76 to 81 GHz (dB)
     -
     - -6.17
     - -7.04
     - -5.21
     - -6.16
     - -5.64
   * - NF at 79 GHz (dB)
     - ≤ 8
     - 4.39
     - 6.56
     - 3.04
     - 4.28
     - 2.97
   * - NF, 76 to 81 GHz (dB)
     -
     - 4.36 to 4.50
     - 6.56 to 6.59
     - 2.97 to 3.17
     - 4.27 to 4.37
     - 2.92 to 3.08
   * - smallest K, 1 to 200 GHz
     - ≥ 1.0001
     - 5.21
     - 12.9
     - 2.57
     - 4.71
     - 1.77
   * - smallest K with mismatch
     - ≥ 1.0001
     - 5.11
     - 12.7
     - 2.49
     - 4.59
     - 1.67
   * - smallest mu, 1 to 200 GHz
     - ≥ 1.0001
     - 1.202
     - 1.073
     - 1.262
     - 1.200
     - 1.184
   * - smallest mu with mismatch
     - ≥ 1.0001
     - 1.201
     - 1.072
     - 1.258
     - 1.200
     - 1.184
   * - 79 GHz tone gain in a transient after enable (dB)
     - ≥ 12
     - 21.41
     - 14.24
     - 27.65
     - 18.00
     - 27.12

The S22 row and the band edges of S21 and NF are read from the same runs'
``sparam`` and ``noise`` curves, and no limit applies to them. The output
match is set for stability and gain, not for a return loss, so the next
block should not rely on a 50 ohm source. At typical the tone gain over the
20 mismatch samples spans 20.77 to 21.98 dB. The gain falls from fast to
slow by 13.5 dB, most of which is the devices' own speed over process and
temperature (``make stage_sweep``, each stage current moved by ±20% on the
extracted blocks, moved the typical gain only by -0.65 to +0.46 dB).

Each stage's own K and mu with its neighbours in place, rows of our own held
above 1 in every sample at the two fast corners, from the same run. The
stage's own configuration (``signoff/stage.toml``) holds the smallest mu of
its two placements above 1 at every corner: 1.291, 1.355, 1.147, 1.280 and
1.214 at typical, slow, fast, slow_cold and fast_slow_rc. Stage 3's mu at
fast fell from 1.161 to 1.147 (1.122 to 1.105 in its worst sample) with the
wider supply feeds of this run.

.. list-table:: Stages in place, extracted blocks
   :header-rows: 1

   * - stage
     - K, fast
     - mu, fast
     - K, fast_slow_rc
     - mu, fast_slow_rc
   * - 1, nominal
     - 2.343
     - 1.190
     - 2.377
     - 1.199
   * - 1, worst of 20 samples
     - 2.051
     - 1.170
     - 2.256
     - 1.176
   * - 2, nominal
     - 1.516
     - 1.226
     - 2.087
     - 1.214
   * - 2, worst of 20 samples
     - 1.304
     - 1.211
     - 1.987
     - 1.174
   * - 3, nominal
     - 1.249
     - 1.147
     - 1.435
     - 1.240
   * - 3, worst of 20 samples
     - 1.150
     - 1.105
     - 1.216
     - 1.175

.. list-table:: Bias and supply, extracted blocks
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - Ic1 (mA)
     - 4.32
     - 4.74
     - 3.98
     - 2.81
     - 3.31
   * - Ic2 (mA)
     - 6.44
     - 7.00
     - 5.98
     - 4.17
     - 4.98
   * - Ic3 (mA)
     - 6.45
     - 7.00
     - 5.99
     - 4.18
     - 4.98
   * - PTAT voltage (mV)
     - 55.5
     - 74.8
     - 42.6
     - 42.2
     - 42.6

Supply power while enabled, at typical over 20 mismatch samples, is 23.42 to
28.20 mW against a limit of 40 mW. The stage currents are read at the
series inductor of each collector feed in the ``sparam`` runs. Q1's reference
returns its emitters on a line of its own (pin ``er1``), so the reference
copies Q1's own emitter potential; the simulated Ic1 moved by about 1% with
that change, because no run saw the old shared return's drop.

Over mismatch the stage currents and I0 spread as below, from ``make
spread`` on 2026-12-23 at commit 694ad49: 20 samples at each corner with the
core extracted and the stages as schematic, each sigma relative to the mean
of its samples. We have not run it again with the stage drawn. I0 is read
as the PTAT voltage across its resistor, whose own mismatch we leave out.
Twenty samples give a sigma only to about ±16% of itself, and from the
kit's area draws we expect about 8.5% for each stage current.

.. list-table:: Sigma over 20 mismatch samples (%), extracted core, schematic stages
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - Ic1
     - 7.15
     - 6.46
     - 7.43
     - 7.27
     - 7.46
   * - Ic2
     - 7.48
     - 6.62
     - 7.84
     - 7.68
     - 7.90
   * - Ic3
     - 6.77
     - 6.03
     - 7.11
     - 6.91
     - 7.14
   * - I0
     - 3.33
     - 3.33
     - 3.31
     - 3.40
     - 3.30

Noise parameters of the first stage
-----------------------------------

The first stage was sized by the method of the W-band LNA reference
("A W-band LNA in 0.18-um SiGe BiCMOS", Section II): the current density for
the lowest NFmin first, then the emitter count, so that the optimum source
reflection coefficient lies inside a constant-VSWR circle while the
unmatched input lies on the same conductance circle. Q1 is eight unit
npn13G2 devices at about 0.54 mA each, with one 130 pH shunt stub at its
base. ``make stage1_match`` prints the noise parameters at Q1's base with
Q1 loaded by its real interstage and stage 2. It simulates the schematic
core with estimated leads of 6, 6 and 2 pH at Q1's base, collector and
emitter, without the core's extracted wiring, so its NF differs slightly
from the table above.

.. list-table:: Noise parameters at Q1's base, 79 GHz, schematic core
   :header-rows: 1

   * - figure
     - typical
     - slow
   * - Q1 collector current (mA)
     - 4.32
     - 4.74
   * - NFmin (dB)
     - 2.93
     - 5.10
   * - Rn (ohm)
     - 24.5
     - 42.3
   * - optimum source admittance (mS)
     - 16.6 - j14.9
     - 20.0 - j16.9
   * - Γopt
     - 0.387 ∠ 99.2°
     - 0.388 ∠ 112.9°
   * - loaded input Γin
     - 0.545 ∠ -136.3°
     - 0.564 ∠ -137.6°
   * - source admittance the stub gives (mS)
     - 35.5 - j22.6
     - 33.7 - j23.9
   * - VSWR circle of Γopt about that source
     - 2.27
     - 1.79
   * - NF with that source (dB)
     - 4.37
     - 6.38
   * - S11 at 79 GHz (dB)
     - -47.5
     - -27.6

These come from ``make stage1_match`` on 2026-12-23 on a fresh clone of
commit 266a378. They sit at Q1's base behind the frame's estimated base
wiring resistance (0.54 ohm), with the schematic stage 2 as Q1's load. At slow
Q1's NFmin is 5.10 dB, which is why the 6 dB stretch row is missed there
(``doc/design_review.rst``, Noise stretch). The source sits nearer the input
match than the noise match on purpose, so that S11 keeps its margin over mismatch at the fast corners.

Compression
-----------

The input 1 dB compression point comes from the behavioural model (see
below): a power sweep of the model from -50 dBm, then -36 to 0 dBm in 2 dB
steps, each a 3 ns transient at 79 GHz read over its last nanosecond. The
same ``signoff run`` printed:

.. list-table:: Input 1 dB compression from the model
   :header-rows: 1

   * - corner
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - IP1dB (dBm)
     - -19.09
     - -13.19
     - -24.40
     - -20.07
     - -24.69

The input point falls as the gain rises, because the last stage sets it.
All five corners meet the -30 dBm of the stretch row, fast_slow_rc by the
least (5.3 dB).

``make compression`` checks the model against the transistors: it drives
each variant's transistor amplifier (extracted blocks, the rest as
schematic) with a 79 GHz tone at its model's IP1dB, in a transient of the
same length, at the five corners, and requires between 0.5 and 1.5 dB of
compression there. The differential amplifier is read across its outputs,
each loaded by 50 ohm, with ``cm`` tied. Its run on 2026-12-24 on the
circuit of commit a4230cb and the model of commit 0f27d48, taken from the
working tree before that commit, gave:

.. list-table:: Transistor compression at the model's IP1dB, extracted blocks, single-ended / differential
   :header-rows: 1

   * - corner
     - model's IP1dB (dBm)
     - transistor compression (dB)
     - result
   * - typical
     - -19.09 / -19.36
     - 0.73 / 0.66
     - within 0.5 to 1.5 dB
   * - slow
     - -13.19 / -13.48
     - 0.82 / 0.68
     - within 0.5 to 1.5 dB
   * - fast
     - -24.40 / -25.08
     - 0.71 / 0.58
     - within 0.5 to 1.5 dB
   * - slow_cold
     - -20.07 / -20.04
     - 0.72 / 0.70
     - within 0.5 to 1.5 dB
   * - fast_slow_rc
     - -24.69 / -25.06
     - 0.76 / 0.65
     - within 0.5 to 1.5 dB

The transistors compress a little less than the model says, so the model's
IP1dB is on the safe side by 0.2 to 0.4 dB of compression. The check is
not a CI row.

Power-down and wake-up
----------------------

With ``en`` low, both gate lines of the PMOS mirrors go to ``vdd``, the
start-up is cut and NMOS switches pull every reference node, and with it
every base, to ``vss``. No switch sits in series with a collector, so the
supply current is leakage only.

.. list-table:: Power-down and wake-up, extracted blocks
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - supply current with ``en`` low, at 125 C (uA)
     - ≤ 5
     - 0.81
     - 0.37
     - 2.04
     - 0.37
     - 2.04
   * - wake-up (ns)
     - ≤ 200
     - 66.9
     - 77.4
     - 61.7
     - 78.2
     - 67.6
   * - stage current error after a slow supply ramp (%)
     - ≤ 2
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0

Wake-up runs from the enable edge until every stage's collector current
stays within 2% of its final value. The currents rise together about 40 ns
after the edge, once the PTAT generator has started and the gate lines have
slewed, and settle within 80 ns at every corner. After a slow supply ramp
the stage currents equal those after an enable cycle, so the start-up
circuit leaves no second operating point.

Behavioural model
-----------------

``model/caurix_stage.va`` is one common-emitter stage as a hybrid-π about
its bias, compiled by OpenVAF: base, emitter and collector resistances, Cπ
and Cμ, a collector to emitter capacitance that stands for the collector's
substrate junction, and a collector current exponential in the base-emitter
voltage, so that a stage compresses. The collector current follows the
junction voltage through a first-order lag of τ, the stage's transit delay.
Below a knee in the collector-emitter voltage the current bends over as a
hyperbolic tangent, so that a stage driven past compression saturates and
the amplifier's output levels off near what its 1.2 V supply allows. The
knee, on the stage's terminal voltage, is the thermal voltage plus a knee
resistance times the exponential's current, and the knee resistance is
fitted at each corner like every other value. The model bench sweeps each
stage's own transistor cell (the core for stage 1, ``caurix_stage`` for
stages 2 and 3), its base fed a fixed current, down in collector voltage
from its voltage in place, at its bias and at three times its current,
finds where the current falls to tanh 1 (0.76) of its flat value, and fits
the resistance to both knees by least squares. The fixed base current keeps
the kit's self-heating out of the flat current. A curve that is missing or
garbled, a knee not found or a resistance outside 1 to 50 ohm stops the
bench.

.. list-table:: Fitted knee resistance (ohm), stages 1, 2 and 3, ``.ci/run`` at commit 0f27d48
   :header-rows: 1

   * - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - 13.80, 12.79, 12.78
     - 15.81, 14.42, 14.42
     - 12.06, 11.27, 11.27
     - 16.25, 15.24, 15.24
     - 12.58, 11.58, 11.57

The knee is taken across the terminals because rc and re are fitted at 79
GHz, and at slow their drop alone put the knee above the transistors' at
DC, so a fit on the internal voltage went negative. The fitted knee misses
the transistors' by 13 to 30 mV at one of the two drives, because its
zero-current term is the thermal voltage while the transistors' knee
extrapolates to about 2.3 times that. Fitting it in place of the fixed 7.5
ohm used before moved the IP1dB by under 0.1 dB. At the bias point the knee
changes no current or Y-parameter by more than 0.1%. The stage's noise is
the shot noise of both currents and the thermal noise of the three
resistances. ``model/caurix_model_stages.spice`` holds the three stages,
with each stage's bias as a Thevenin source at its bias node, and
``model/caurix_lna_model.spice`` places them in the same input, interstage
and output networks and supply bypass as the transistor amplifier. The
bench stops if the transistor amplifier places a block that
the model does not.

The ``model`` bench (``model/characterise.tcl``) runs at each corner. It
reads each stage's bias and its Y-parameters at 79 GHz from the transistor
amplifier with the stage's neighbours in place, fits the stage's
parameters to them, checks that the model's stage currents match the
transistors' within 1%, and compares the gains at 79 GHz. The same CI run
gave:

.. list-table:: Model against transistors at 79 GHz
   :header-rows: 1

   * - corner
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - transistor gain (dB)
     - 21.46
     - 14.29
     - 27.71
     - 18.06
     - 27.19
   * - model gain (dB)
     - 21.49
     - 14.43
     - 27.70
     - 18.14
     - 27.19
   * - gain error (dB), limit 1
     - 0.0302
     - 0.1408
     - 0.0125
     - 0.0842
     - 0.0041
   * - gain error at 76 GHz (dB), limit 1
     - 0.0032
     - 0.0980
     - 0.0322
     - 0.0489
     - 0.0200
   * - gain error at 81 GHz (dB), limit 1
     - 0.0466
     - 0.1676
     - 0.0019
     - 0.1062
     - 0.0049
   * - worst fit error of a stage's Y (%)
     - 0.36
     - 0.69
     - 0.18
     - 0.56
     - 0.20
   * - largest output of the power sweep (dBm)
     - 6.42
     - 5.31
     - 7.36
     - 5.43
     - 7.24

.. list-table:: Stage parameters at typical
   :header-rows: 1

   * - stage
     - Ic (mA)
     - rb (ohm)
     - re (ohm)
     - rc (ohm)
     - Cπ (fF)
     - Cμ (fF)
     - Ccs (fF)
     - τ (ps)
   * - 1
     - 4.32
     - 2.82
     - 5.21
     - 11.41
     - 72.5
     - 14.7
     - 19.7
     - 0.279
   * - 2
     - 6.44
     - 3.11
     - 5.06
     - 9.93
     - 99.4
     - 14.9
     - 23.4
     - 0.311
   * - 3
     - 6.45
     - 3.11
     - 5.06
     - 9.91
     - 99.6
     - 14.9
     - 23.4
     - 0.310

Each stage's Ccs carries the extracted wiring of its collector, and its rc
the frame's estimated collector wiring (1.9 ohm for Q1, 0.98 ohm for the
gain stage) and leads. Before the gain stage was drawn the fit held rc of
stages 2 and 3 at zero, its lower bound.

The model is fitted at 79 GHz only, so the bench also compares the gains at
76 and 81 GHz, away from the fit, and prints ``gain_error_76ghz_db`` and
``gain_error_81ghz_db``. Own rows hold both within 1 dB at the five corners,
and a third holds the model's own gain at 79 GHz (``gain_model_db``) at
12 dB or more (14.43 dB at slow). The planted stage-bias fault is run against that row as well
as against the transistors' gain, so a fault in the circuit is seen to move
a figure of the model: in the same CI run it took the model's gain to 10.61
dB at slow, and the transistors' to 9.80 dB.

The model is valid up to its input 1 dB compression point. Past it the
knee only keeps the output near what the supply allows, and the bench
prints the largest output of its sweep as ``output_max_dbm`` (3.7 to 6.1
dBm at 0 dBm in, where the design review measured +16.6 dBm at typical before the knee). The
shape of a saturated waveform, the rise of the bias currents under drive and
the base current of a saturated stage are not fitted. The model is a
stand-in for system work across the band, not for stability, which the
transistor benches check up to 200 GHz.

Differential variant
--------------------

``caurix_lna_diff`` places the same input network, drawn core, both
placements of the drawn gain stage, interstages and supply bypass as
``caurix_lna``. In place of the output T network and Q3's collector feed,
``caurix_balun`` feeds Q3 through the primary of a transformer and drives
``outp`` and ``outn`` from its secondary, whose centre tap is the pin
``cm``. A Gilbert mixer biases its input pair through ``cm``, and a passive
mixer ties it to ``vss``; the tap is bypassed on the macro, so either way
the common mode sees an RF ground in the band. The outputs sit at the DC
level of ``cm`` and carry no current of the macro's own. The transformer
and the balun are lumped models and are not drawn.

.. list-table:: ``caurix_balun``
   :header-rows: 1

   * - element
     - value
     - reason
   * - wire to the primary
     - 4 pH, 3 fF
     - route from Q3's collector
   * - ``caurix_transformer``
     - from its geometry: primary one 4 um turn of TopMetal2, 36 um across,
       72.3 pH; secondary two 4 um turns of TopMetal1 2 um apart, 39 um
       across, 173.1 pH with centre tap; k 0.7; 23.2 fF between the
       windings, split between their two ends; 22.6 fF from the secondary
       to the substrate
     - a stacked pair; the secondary brings the load to 100 ohm with the
       trap's capacitors, and the primary leaves enough of it on Q3 below
       the band to hold stage 2 in place at fast_slow_rc
   * - across the primary
     - ``rppd`` 2 by 1.5 um, about 220 ohm
     - output match; damps Q3's collector below the band
   * - primary supply node
     - one 0.28 pF ``rfcmim``, 6.4 ohm ``rsil`` feed (6 by 4.2 um) from
       ``vdd``, 60 ohm into 3.9 pF
     - as the other collector feeds: series resonant near 79 GHz, resistive
       below the band
   * - centre tap
     - one 0.28 pF ``rfcmim``, 30 ohm into 3.9 pF, 0.1 ohm to ``cm``
     - RF ground in the band whatever the mixer puts on ``cm``
   * - each output line
     - 52 ohm ``rsil`` in parallel with one 0.28 pF ``rfcmim``, 3 fF
     - resistive below about 10 GHz, where the secondary alone would short
       the differential port; a short in the band
   * - common-mode trap
     - a 4.45 by 4.45 um ``cmim`` (30 fF) from ``outp`` and from ``outn`` to
       one node, 65 pH from it to ``vss``, series resonant near 80 GHz
     - shorts the outputs' common mode in the band whatever the mixer's
       common-mode load; a small inductor keeps its loss low and its pole
       against the secondary's halves far below the band

``caurix_transformer`` writes out both windings with the coefficients of
``caurix_inductor``'s loss law, because ngspice's K element does not reach
an inductor inside a subcircuit instance. Only the main inductances are
coupled, by a factor set so that the whole windings couple by k at 79 GHz.
The geometry test (``tests/cases/transformer_geometry.sp``) reads the
default geometry's values back from small-signal runs against the hand
figures: 72.30 pH and 173.07 pH at 79 GHz, 23.24 fF between the windings
and 22.59 fF to the substrate. The law tests (``tests/cases/transformer_q10.sp``,
``_q15``, ``_q20``) read, on the default geometry at k 0.7:

.. list-table:: ``caurix_transformer`` on a known load, ``tests/run.tcl``
   :header-rows: 1

   * - law (``inductor_q_low``)
     - 10
     - 15
     - 20
   * - Q of each winding at 34 GHz
     - 10.0
     - 15.0
     - 20.0
   * - Q of each winding at 79 GHz
     - 15.0
     - 15.0
     - 15.0
   * - k at 79 GHz, from the open-circuit impedances
     - 0.781
     - 0.699
     - 0.700
   * - balance into 50 ohm at each end, no interwinding capacitance
     - 0 dB, 0°
     - 0 dB, 0°
     - 0 dB, 0°
   * - balance with the geometry's capacitances, no trap
     - -2.76 dB, 14.42°
     - -3.41 dB, 14.79°
     - -3.39 dB, 15.44°

At law 10 the skin-effect ladder's winding capacitance closes a loop in the
open winding, so its inductance and its coupling read high at 79 GHz by that
measure.

The variant's benches (``benches/diff/``) run the three-port with 50 ohm at
``rfin`` and at each output. The gain is the differential gain Sds21, the
noise figure is taken at the differential output, and K and mu are those of
the two-port from ``rfin`` to the differential output. Its mu is the
smallest with the common-mode termination at 16 points around the unit
circle (+1 and −1 among them) and matched; the common-mode stability row
does the same for the two-port to the common-mode output with the
differential termination swept. The balance and the common-mode rejection
come from the output node voltages against ``vss`` with ``rfin`` driven,
each the worst of three common-mode loads with the differential mode in 100
ohm: 25 ohm (50 ohm from each output to ground, the probe station), open (a
Gilbert pair on its tail) and 20 fF from each output to ``vss`` (a Gilbert
pair's input). The rejection is abs(V_p − V_n) / abs(V_p + V_n), which equals
Sds21 / Scs21 into matched loads. Each figure is run with ``cm`` tied to
``vss`` and open at RF (10 kohm), and the worse is judged. The figures below
come from the same ``.ci/run`` at commit 0f27d48, whose ``signoff run
signoff/caurix_diff.toml`` simulated the extracted core and gain stage with
the networks, the transformer and the balun as schematic and ended SIGNOFF
PASS, with the planted balun fault caught.

.. list-table:: ``caurix_lna_diff``, extracted blocks
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - smallest Sds21, 76 to 81 GHz (dB)
     - ≥ 12
     - 20.75
     - 13.24
     - 27.15
     - 17.23
     - 26.32
   * - largest S11, 76 to 81 GHz (dB)
     - ≤ -10
     - -17.17
     - -15.17
     - -20.31
     - -17.61
     - -19.55
   * - largest S11 with mismatch (dB)
     - ≤ -10
     - -16.02
     - -13.89
     - -17.31
     - -16.35
     - -17.55
   * - NF at 79 GHz, differential output (dB)
     - ≤ 8
     - 4.40
     - 6.57
     - 3.04
     - 4.29
     - 2.97
   * - smallest K, 1 to 200 GHz
     - ≥ 1.0001
     - 6.57
     - 15
     - 3.13
     - 5.79
     - 2.13
   * - smallest K with mismatch
     - ≥ 1.0001
     - 6.44
     - 14.7
     - 3
     - 5.6
     - 2.02
   * - smallest mu, 1 to 200 GHz, terminations swept
     - ≥ 1.0001
     - 1.048
     - 1.049
     - 1.107
     - 1.043
     - 1.082
   * - smallest mu with mismatch
     - ≥ 1.0001
     - 1.048
     - 1.049
     - 1.106
     - 1.043
     - 1.082
   * - supply current with ``en`` low, at 125 C (uA)
     - ≤ 5
     - 0.81
     - 0.37
     - 2.04
     - 0.37
     - 2.04
   * - wake-up (ns)
     - ≤ 200
     - 66.9
     - 77.4
     - 61.8
     - 78.1
     - 67.6
   * - stage current error after a slow supply ramp (%)
     - ≤ 2
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - 79 GHz tone gain in a transient after enable (dB)
     - ≥ 12
     - 21.26
     - 13.75
     - 27.66
     - 17.74
     - 26.85
   * - amplitude balance, worst of the three loads (dB), own row
     - ≤ 1
     - 0.36
     - 0.59
     - 0.79
     - 0.61
     - 0.64
   * - amplitude balance with mismatch (dB), own row
     - ≤ 1
     -
     - 0.67
     - 0.85
     -
     -
   * - phase balance, worst of the three loads (degrees), own row
     - ≤ 10
     - 4.07
     - 1.83
     - 7.56
     - 2.92
     - 2.90
   * - phase balance with mismatch (degrees), own row
     - ≤ 10
     -
     - 1.87
     - 7.66
     -
     -
   * - common-mode rejection, smallest abs(V_p − V_n) / abs(V_p + V_n) (dB), own row
     - ≥ 20
     - 28.7
     - 29.1
     - 22.0
     - 28.2
     - 27.8
   * - smallest mu to the common-mode output, Γd swept, own row
     - ≥ 1.0001
     - 1.182
     - 1.165
     - 1.208
     - 1.170
     - 1.173
   * - largest Sdd22, 76 to 81 GHz (dB), own row
     - ≤ -10
     - -18.1
     - -11.0
     - -17.0
     - -15.4
     - -14.8
   * - NF at 79 GHz (dB), stretch
     - ≤ 6
     - 4.40
     - 6.57 (missed)
     - 3.04
     - 4.29
     - 2.97

The band curves (``sparam`` and ``noise`` data of the same run) give
Sds21 of 20.75 to 22.20 dB at typical and 13.24 to 14.75 dB at slow over 76
to 81 GHz, and NF of 4.36 to 4.51 dB at typical and 6.57 to 6.60 dB at slow.
At typical the tone gain over 20 mismatch samples spans 20.53 to 21.86 dB
and the supply power 23.27 to 28.06 mW. The balance meets the plan's 0.5 dB
and 5° targets at typical and exceeds 0.5 dB at the other four corners; no
row holds that target. Each load's own figures, amplitude balance (dB),
phase balance (degrees) and rejection (dB), the worst of ``cm`` tied and
open:

.. list-table:: Balance into each common-mode load
   :header-rows: 1

   * - corner
     - 25 ohm
     - open
     - 20 fF a side
   * - typical
     - 0.32, 3.77, 29.6
     - 0.35, 4.06, 28.7
     - 0.36, 3.53, 30.2
   * - slow
     - 0.56, 1.68, 29.8
     - 0.59, 1.83, 29.1
     - 0.54, 1.80, 29.2
   * - fast
     - 0.39, 7.31, 23.5
     - 0.79, 7.56, 22.0
     - 0.45, 6.46, 24.2
   * - slow_cold
     - 0.59, 1.49, 29.1
     - 0.61, 1.73, 28.4
     - 0.52, 2.92, 28.2
   * - fast_slow_rc
     - 0.61, 1.52, 28.8
     - 0.64, 1.66, 28.1
     - 0.55, 2.90, 27.8

The trap holds the common mode in the band, so the load moves the balance
by at most 0.4 dB and 1.4°. Fast has least margin, because the kit's fast
capacitors tune the trap about 4 GHz above the band's centre.

.. list-table:: Balance and common-mode rejection over 20 mismatch samples
   :header-rows: 1

   * - figure
     - slow
     - fast
     - fast_slow_rc
   * - amplitude balance (dB)
     - 0.55 to 0.67
     - 0.69 to 0.85
     - 0.60 to 0.72
   * - phase balance (degrees)
     - 1.82 to 1.87
     - 7.41 to 7.66
     - 2.80 to 2.98
   * - common-mode rejection (dB)
     - 28.04 to 29.72
     - 21.71 to 22.49
     - 27.00 to 28.31
   * - Sds21, smallest in band (dB)
     - 12.68 to 13.64
     - 26.40 to 27.77
     - 25.41 to 27.02

The rows hold the balance over samples at fast and slow; the fast_slow_rc
samples are those of the input-match row, read from the same ``sparam``
runs. One slow sample reads 12.68 dB of Sds21, under the plan's 13 dB for
every sample and above the 12 dB row, which runs no samples; the trap's
loss took 0.46 dB of the slow gain.

.. list-table:: Smallest mu over the swept terminations, ``cm`` tied and open
   :header-rows: 1

   * - corner
     - differential, tied
     - differential, open
     - common mode, tied
     - common mode, open
   * - typical
     - 1.048
     - 1.048
     - 1.182
     - 1.186
   * - slow
     - 1.049
     - 1.049
     - 1.165
     - 1.172
   * - fast
     - 1.107
     - 1.107
     - 1.208
     - 1.209
   * - slow_cold
     - 1.043
     - 1.043
     - 1.170
     - 1.174
   * - fast_slow_rc
     - 1.083
     - 1.082
     - 1.173
     - 1.175

Each stage's K and mu in place, rows of our own carried over from
``signoff/caurix.toml``, so stage 3 is held with the balun as its load:

.. list-table:: Stages in place, ``caurix_lna_diff``
   :header-rows: 1

   * - stage
     - K, fast
     - mu, fast
     - K, fast_slow_rc
     - mu, fast_slow_rc
   * - 1, nominal
     - 2.348
     - 1.162
     - 2.380
     - 1.169
   * - 1, worst of 20 samples
     - 2.207
     - 1.146
     - 2.215
     - 1.153
   * - 2, nominal
     - 2.050
     - 1.216
     - 1.772
     - 1.111
   * - 2, worst of 20 samples
     - 1.954
     - 1.201
     - 1.528
     - 1.091
   * - 3, nominal
     - 1.794
     - 1.224
     - 1.387
     - 1.212
   * - 3, worst of 20 samples
     - 1.757
     - 1.212
     - 1.133
     - 1.200

The variant's own mu falls at 200 GHz, where the trap's capacitors shunt
the outputs, and it is the same matched and with the common mode swept, so
the swept terminations find no mode that the matched reduction hides. It is
under the plan's 1.1 target at fast_slow_rc (1.082); a resistor in series
with each trap capacitor raised it but cost the balance its margin
(``doc/failures.rst``, Differential mu at 200 GHz with the trap). Stage 2
has least margin in place, mu 1.111 at fast_slow_rc and 1.091 in its worst
sample, up from 1.085 and 1.066 before the trap. The slow gain is 13.24 dB,
under the plan's 13.5 dB budget; no fourth stage is built, because it would
add about 8 mW and a loop through the bond wire near 32 GHz
(``doc/failures.rst``, Four stages through the bond wire).

The model bench of this configuration (``tclsh model/characterise.tcl
diff``) fits the three stages as for ``caurix_lna`` and places them with the
same balun (``model/caurix_lna_diff_model.spice``):

.. list-table:: Model against transistors at 79 GHz, ``caurix_lna_diff``
   :header-rows: 1

   * - corner
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - transistor Sds21 (dB)
     - 21.33
     - 13.85
     - 27.74
     - 17.83
     - 26.95
   * - model Sds21 (dB)
     - 21.31
     - 13.95
     - 27.68
     - 17.86
     - 26.91
   * - gain error (dB), limit 1
     - 0.0230
     - 0.1020
     - 0.0605
     - 0.0360
     - 0.0415
   * - gain error at 76 GHz (dB), limit 1
     - 0.0408
     - 0.0715
     - 0.0755
     - 0.0092
     - 0.0516
   * - gain error at 81 GHz (dB), limit 1
     - 0.0137
     - 0.1200
     - 0.0539
     - 0.0519
     - 0.0378
   * - input 1 dB compression (dBm), stretch limit -30
     - -19.36
     - -13.48
     - -25.08
     - -20.04
     - -25.06
   * - largest output of the power sweep (dBm)
     - 5.90
     - 4.97
     - 6.87
     - 4.82
     - 6.66

``make compression`` drives only the single-ended transistor amplifier, so
the differential IP1dB is not checked against the transistors. While
designing, the model's transient tone at -50 dBm read 0.13 to 0.19 dB under
its own ``.ac`` gain in the differential bench (the trapezoidal step near
1 ps), so its IP1dB may be off by a few tenths of a dB.

``make plots`` draws the variant's curves from ``signoff sim sparam`` of
``signoff/caurix_diff.toml`` at the five corners, with ``cm`` tied. The
balance and rejection curves are the worst of the three common-mode loads at
each frequency:

.. image:: plots/diff_gain.png
.. image:: plots/diff_balance.png
.. image:: plots/diff_cmrr.png

System simulation
-----------------

``make touchstone`` writes ``build/touchstone/caurix_CORNER.s2p`` for each of
the five corners: the S-parameters of the whole amplifier (extracted blocks,
enabled, 50 ohm ports) from 1 to 200 GHz in 0.1 GHz steps (1991 points), from an ``.ac`` run
of ``benches/touchstone.sp``. For the differential variant it writes the
three-port ``build/touchstone/caurix_diff_CORNER.s3p`` over the same points
from ``benches/diff/touchstone.sp``: port 1 ``rfin``, port 2 ``outp``, port 3
``outn``, each 50 ohm, with ``cm`` tied to ``vss``. ngspice writes only
two-port files, so the bench writes the nine S-parameters as real and
imaginary parts and ``scripts/touchstone.tcl`` writes the file, checking
that its frequencies rise and cover 70 to 90 GHz in steps of at most
0.1 GHz. Each file's header names the variant, the corner with its supply
and temperature, the corner's inductor law (the Q at 34 GHz, with Q 15 at
79 GHz) and the ports in order, for example ``! ports: 1 rfin, 2 outp, 3
outn, cm tied to vss``. The files are not committed. They hold no noise
parameters, so a system simulation takes the noise figure from the tables
above.

Comparison
----------

The W-band LNA of "A W-band LNA in 0.18-um SiGe BiCMOS" (Sections III and
IV) is a five-stage amplifier with the same first-stage method. Its figures
are measured on silicon. Ours are simulated at typical in the CI run at
commit 0f27d48 named above (the IP1dB from the model bench of that run), so
the table shows where the design stands, not a like-for-like result.

.. list-table::
   :header-rows: 1

   * - figure
     - W-band LNA, measured
     - Caurix, typical, simulated
   * - stages
     - 5
     - 3
   * - gain
     - 19 dB peak at 80 GHz
     - 20.9 to 22.4 dB over 76 to 81 GHz
   * - noise figure
     - 9 dB minimum, at 90 GHz
     - 4.4 to 4.5 dB over 76 to 81 GHz
   * - input return loss
     - better than 12 dB, 70 to 110 GHz
     - better than 16 dB, 76 to 81 GHz
   * - input 1 dB compression
     - -35 dBm at 80 GHz
     - -19.1 dBm at 79 GHz (model)
   * - supply
     - 35 mA from 1.8 V (63 mW)
     - 20 to 24 mA from 1.2 V (23.4 to 28.2 mW over 20 samples)
   * - power-down
     - none described
     - 0.81 uA at 125 C, wake-up 66.9 ns

Our networks are lumped models with a Q of 15 at 79 GHz and no EM simulation, where
the reference used slow-wave coplanar lines, and our noise figure comes
from the kit's device noise in ``.noise``. Silicon would lose some of the
advantage in both gain and noise.

What these figures leave out
----------------------------

- The stub, the pad compensation and the networks between stages are
  lumped models with a Q of 15 at 79 GHz and one of three loss laws below
  and above the band, set by the corner. No EM simulation of their layout
  was run, and the extraction of the core gives neither inductance nor
  resistance, so every stage's leads (6, 6 and 2 pH) and the wiring
  resistances (0.54, 1.9 and 0.025 ohm at Q1's base, collector and emitter,
  0.56, 0.98 and 0.015 ohm at the gain stage's) are estimates from the drawn
  geometry.
- The inductor loss has no temperature coefficient, the pad model does not
  follow the capacitor corners, and every bench has an ideal ground.
- The drops inside the drawn blocks were worked by hand. A numerical solve
  made while designing found the farthest emitters up to 0.5 mV above
  their pin, twice the hand figures (``doc/design_review.rst``, The drawn
  gain stage).
- The stretch noise figure of 6 dB is missed at slow (6.56 dB), after three
  recorded attempts (``doc/design_review.rst``, Noise stretch).
- At fast and fast_slow_rc the kit's resistor model prints current density
  warnings (jmax) for the ``rsil`` collector feeds, and at slow voltage
  warnings (vmax) for some resistors, during the operating-point search.
  Typical draws more collector current than fast and prints none, so we
  take them to come from iterates of the gmin stepping. The feeds are not
  drawn. At the hot fast crossings the feeds of stages 2 and 3 carry 10.3
  mA (``make crossings`` on the circuit of commit a4230cb), and each feed is
  6 um of ``rsil``, which the kit's PCell rates at 2 mA a micron, 12 mA; we
  found no derating of that rating for 125 C. The routes of the drawn core and
  gain stage were compared by hand with the kit's current densities at that
  crossing (``doc/design_review.rst``, Current density in the drawn core,
  The drawn gain stage).
- The transformer and the balun are lumped models whose values come from a
  stated geometry by formula; no transformer was drawn or simulated in an
  EM solver. The coupling factor is stated, not computed. ``make
  balun_sweep`` moved the coupling over 0.6 to 0.75 and both capacitances
  by ±30% at typical and fast_slow_rc, where every limit held
  (``doc/design_review.rst``, Balun sweep). At fast it fails: at k 0.6 the
  phase balance misses its limit, with the interwinding capacitance 1.3
  times the rejection does, at k 0.6 and 0.65 with both capacitances 1.3
  times both do, and at k 0.75 with both 1.3 times the amplitude balance
  does. These come from the sweep's script run at fast, with the k 0.65
  and 0.75 cases added, on the circuit of commit cd11078, extracted core
  and gain stage.
- The balance is judged into three common-mode loads (25 ohm, open, 20 fF
  a side) with 100 ohm across the outputs. A mixer's differential input
  impedance other than 100 ohm is covered only by the swept terminations of
  the stability rows.
- We make no claim about self-heating.

Plots
-----

``make plots`` draws these, and the differential variant's plots in its
section, from ``signoff sim`` runs of the benches at the five corners
(extracted blocks) and from the drawn blocks. They were drawn on 2026-12-24
in the working tree of commit 0f27d48, whose circuits, benches and model
they used unchanged.

.. image:: plots/sparam.png
.. image:: plots/noise.png
.. image:: plots/stability.png
.. image:: plots/wakeup.png
.. image:: plots/gain_samples.png
.. image:: plots/core.png
.. image:: plots/stage.png
