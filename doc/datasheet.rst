Caurix 79 GHz LNA
=================

Caurix is a low-noise amplifier hard macro for the receive chain of a 76 to
81 GHz automotive radar on IHP SG13G2. Three common-emitter npn13G2 stages
without emitter degeneration give about 22 dB of gain at typical. The first
stage is sized so that one shunt stub at its base gives both the noise match
and the input match. A PTAT generator with start-up biases every stage, and
the enable pin powers the whole amplifier down between chirps, so that it
draws a few microamperes in standby and wakes within 80 ns.

The core (Q1, its reference, the PTAT generator, start-up, enable buffer,
stage sources and power-down switches) is drawn in Magic and used as
extracted. Stages 2 and 3 stay schematic, and the stub, the pad compensation
and the T networks between stages are lumped models outside the core, with a
Q of 15 at 79 GHz for every inductor and 30 fF for each pad. The macro has no clocked logic.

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
     - RF output, 50 ohm, at 0 V DC through the output pad inductor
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

Every figure below is simulated, and each table says whether it comes from
the extracted core (with stages 2 and 3 and the networks as schematic), the
schematic core or the behavioural model. The corners are those of the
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

These figures come from ``.ci/run`` on a fresh clone of commit 378f334 on
2026-12-23, whose ``signoff run`` simulated the extracted core with stages 2
and 3 and the networks as schematic and ended SIGNOFF PASS. Mismatch rows
take the worst of 20 samples.

.. list-table:: Small-signal figures, extracted core
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - smallest S21, 76 to 81 GHz (dB)
     - ≥ 12
     - 22.42
     - 14.98
     - 29.11
     - 18.64
     - 28.41
   * - largest S21, 76 to 81 GHz (dB)
     -
     - 23.94
     - 16.47
     - 30.74
     - 20.14
     - 30.07
   * - largest S11, 76 to 81 GHz (dB)
     - ≤ -10
     - -19.56
     - -17.83
     - -19.40
     - -20.58
     - -18.66
   * - largest S11 with mismatch (dB)
     - ≤ -10
     - -16.86
     - -15.73
     - -16.18
     - -17.54
     - -15.37
   * - largest S22, 76 to 81 GHz (dB)
     -
     - -7.53
     - -9.31
     - -5.69
     - -8.20
     - -6.66
   * - NF at 79 GHz (dB)
     - ≤ 8
     - 4.37
     - 6.51
     - 3.01
     - 4.33
     - 2.96
   * - NF, 76 to 81 GHz (dB)
     -
     - 4.30 to 4.52
     - 6.51 to 6.56
     - 2.92 to 3.19
     - 4.28 to 4.45
     - 2.88 to 3.13
   * - smallest K, 1 to 200 GHz
     - ≥ 1.0001
     - 4.67
     - 10.4
     - 2.36
     - 4.87
     - 1.91
   * - smallest K with mismatch
     - ≥ 1.0001
     - 4.56
     - 10.0
     - 2.27
     - 4.71
     - 1.84
   * - smallest mu, 1 to 200 GHz
     - ≥ 1.0001
     - 1.307
     - 1.279
     - 1.271
     - 1.299
     - 1.251
   * - smallest mu with mismatch
     - ≥ 1.0001
     - 1.294
     - 1.278
     - 1.261
     - 1.286
     - 1.222
   * - 79 GHz tone gain in a transient after enable (dB)
     - ≥ 12
     - 22.96
     - 15.54
     - 29.66
     - 19.18
     - 28.96

The S22 row and the band edges of S21 and NF are read from the same runs'
``sparam`` and ``noise`` curves, and no limit applies to them. The output
match is set for stability and gain, not for a return loss, so the next
block should not rely on a 50 ohm source. At typical the tone gain over the
20 mismatch samples spans 21.92 to 23.34 dB. The gain falls from fast to
slow by 14.1 dB, most of which is the devices' own speed over process and
temperature (a sweep of every stage current by 0.8 and 1.2 on the schematic
core, made while designing, moved the typical gain only from 22.1 to 24.6 dB).

.. list-table:: Bias and supply, extracted core
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - Ic1 (mA)
     - 4.28
     - 4.70
     - 3.93
     - 2.79
     - 3.28
   * - Ic2 (mA)
     - 6.39
     - 6.94
     - 5.91
     - 4.15
     - 4.94
   * - Ic3 (mA)
     - 6.42
     - 6.96
     - 5.96
     - 4.17
     - 4.97
   * - PTAT voltage (mV)
     - 55.5
     - 74.8
     - 42.6
     - 42.2
     - 42.6

Supply power while enabled, at typical over 20 mismatch samples, is 23.53 to
26.82 mW against a limit of 40 mW. The stage currents are read at the
series inductor of each collector feed in the ``sparam`` runs.

Over mismatch the stage currents and I0 spread as below, from ``make
spread`` on 2026-12-23 at commit dcaa038: 20 samples at each corner on the
extracted core, each sigma relative to the mean of its samples. I0 is read
as the PTAT voltage across its resistor, whose own mismatch we leave out.
Twenty samples give a sigma only to about ±16% of itself, and from the
kit's area draws we expect about 8.5% for each stage current.

.. list-table:: Sigma over 20 mismatch samples (%), extracted core
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_slow_rc
   * - Ic1
     - 9.43
     - 8.65
     - 9.71
     - 9.43
     - 9.70
   * - Ic2
     - 6.30
     - 5.67
     - 6.54
     - 6.38
     - 6.56
   * - Ic3
     - 6.14
     - 5.47
     - 6.50
     - 6.28
     - 6.55
   * - I0
     - 2.87
     - 2.88
     - 2.86
     - 2.93
     - 2.85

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
     - 4.29
     - 4.71
   * - NFmin (dB)
     - 3.03
     - 5.29
   * - Rn (ohm)
     - 24.7
     - 43.2
   * - optimum source admittance (mS)
     - 17.0 - j16.1
     - 20.6 - j18.5
   * - Γopt
     - 0.406 ∠ 103.0°
     - 0.415 ∠ 116.2°
   * - loaded input Γin
     - 0.561 ∠ -141.4°
     - 0.563 ∠ -139.2°
   * - source admittance the stub gives (mS)
     - 35.3 - j22.7
     - 33.6 - j24.0
   * - VSWR circle of Γopt about that source
     - 2.17
     - 1.70
   * - NF with that source (dB)
     - 4.40
     - 6.50
   * - S11 at 79 GHz (dB)
     - -25.3
     - -24.9

These come from ``make stage1_match`` on 2026-12-23 at commit c10c97f. At
slow Q1's NFmin alone is 5.29 dB, which is why the 6 dB stretch row is
missed there (``doc/design_review.rst``, Noise stretch). The source sits
nearer the input match than the noise match on purpose, so that S11 keeps
its margin over mismatch at the fast corners.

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
     - -20.92
     - -14.03
     - -27.30
     - -21.21
     - -27.56

The output 1 dB point (IP1dB plus the gain, less 1 dB) stays between +0.4
and +1.3 dBm at four corners and falls to -3.0 dBm at slow_cold, where the
stage currents are lowest. The last stage therefore sets it, and the input
point falls as the gain rises. All five corners meet the -30 dBm of the
stretch row.

Before we trusted the model for compression, ``make compression`` drove the
transistor amplifier (extracted core) at typical with a 79 GHz tone at the
model's IP1dB, in a transient of the same length. On 2026-12-23, at commit
4b63a18, the model's IP1dB at typical was -20.92 dBm and the transistors
compressed there by 0.76 dB against the model's 1 dB, within the 1 dB we
asked of the model. The same check at commit c10c97f, before the core was
redrawn for current density, gave 0.76 dB at -21.01 dBm. The later redraw
that interdigitated the sources left every nominal RF figure and the model
rows unchanged (``.ci/run`` at commit 378f334), so we did not run it again. The check runs at
typical only. It is not a CI row.

Power-down and wake-up
----------------------

With ``en`` low, both gate lines of the PMOS mirrors go to ``vdd``, the
start-up is cut and NMOS switches pull every reference node, and with it
every base, to ``vss``. No switch sits in series with a collector, so the
supply current is leakage only.

.. list-table:: Power-down and wake-up, extracted core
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
     - 67.5
     - 78.0
     - 62.4
     - 79.4
     - 68.8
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
knee is the thermal voltage plus 7.5 ohm times the exponential's current.
It is not fitted. With the fitted resistances of stages 2 and 3 it matches
the knee of the kit's unit npn13G2 at typical, without self-heating, within
0.02 V at one to three times their current density. At the bias point it
changes no current or Y-parameter by more than 0.1%. The stage's noise is
the shot noise of both currents and the thermal noise of the three
resistances. ``model/caurix_lna_model.spice`` places three stages in the
same input, interstage and output networks and supply bypass as the
transistor amplifier, with each stage's bias as a Thevenin source at its
bias node. The bench stops if the transistor amplifier places a block that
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
     - 23.01
     - 15.58
     - 29.74
     - 19.23
     - 29.04
   * - model gain (dB)
     - 22.93
     - 15.58
     - 29.59
     - 19.18
     - 28.92
   * - gain error (dB), limit 1
     - 0.0845
     - 0.0063
     - 0.1461
     - 0.0439
     - 0.1212
   * - worst fit error of a stage's Y (%)
     - 0.42
     - 0.67
     - 0.26
     - 0.50
     - 0.27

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
     - 4.28
     - 4.75
     - 5.16
     - 4.10
     - 79.8
     - 14.8
     - 15.3
     - 0.244
   * - 2
     - 6.39
     - 6.90
     - 4.84
     - 0
     - 105.0
     - 14.5
     - 3.9
     - 0.198
   * - 3
     - 6.42
     - 6.89
     - 4.84
     - 0
     - 105.4
     - 14.4
     - 3.8
     - 0.198

The fit holds rc of stages 2 and 3 at zero, its lower bound, at every
corner, so their collector resistance is folded into re and the network.
Stage 1's Ccs carries the extracted wiring of Q1's collector in the core.

The model is fitted at 79 GHz only, so the bench also compares the gains at
76 and 81 GHz, away from the fit, and prints ``gain_error_76ghz_db`` and
``gain_error_81ghz_db``. Own rows hold both within 1 dB at the five corners,
and a third holds the model's own gain at 79 GHz (``gain_model_db``) at
12 dB or more. The planted stage-bias fault is run against that row as well
as against the transistors' gain, so a fault in the circuit is seen to move
a figure of the model.

The model is valid up to its input 1 dB compression point. Past it the
knee only keeps the output near what the supply allows, and the bench
prints the largest output of its sweep as ``output_max_dbm``. The
shape of a saturated waveform, the rise of the bias currents under drive and
the base current of a saturated stage are not fitted. The model is a
stand-in for system work across the band, not for stability, which the
transistor benches check up to 200 GHz.

System simulation
-----------------

``make touchstone`` writes ``build/touchstone/caurix_CORNER.s2p`` for each of
the five corners: the S-parameters of the whole amplifier (extracted core,
enabled, 50 ohm ports) from 1 to 200 GHz in 401 points, from an ``.ac`` run
of ``benches/touchstone.sp``. The files are not committed. They hold no
noise parameters, so a system simulation takes the noise figure from the
table above.

Comparison
----------

The W-band LNA of "A W-band LNA in 0.18-um SiGe BiCMOS" (Sections III and
IV) is a five-stage amplifier with the same first-stage method. Its figures
are measured on silicon. Ours are simulated at typical in the CI run at
commit 378f334 named above (the IP1dB from the model bench of that run), so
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
     - 22.4 to 23.9 dB over 76 to 81 GHz
   * - noise figure
     - 9 dB minimum, at 90 GHz
     - 4.3 to 4.5 dB over 76 to 81 GHz
   * - input return loss
     - better than 12 dB, 70 to 110 GHz
     - better than 19 dB, 76 to 81 GHz
   * - input 1 dB compression
     - -35 dBm at 80 GHz
     - -20.9 dBm at 79 GHz (model)
   * - supply
     - 35 mA from 1.8 V (63 mW)
     - 20 to 22 mA from 1.2 V (23.5 to 26.8 mW over 20 samples)
   * - power-down
     - none described
     - 0.81 uA at 125 C, wake-up 67.5 ns

Our networks are lumped models with a Q of 15 and no EM simulation, where
the reference used slow-wave coplanar lines, and our noise figure comes
from the kit's device noise in ``.noise``. Silicon would lose some of the
advantage in both gain and noise.

What these figures leave out
----------------------------

- The stub, the pad compensation and the networks between stages are
  lumped models with a Q of 15 at 79 GHz. No EM simulation of their
  layout was run, and the extraction of the core gives no inductance, so
  Q1's leads are estimates (6, 6 and 2 pH at base, collector and emitter).
- Stages 2 and 3 are simulated from their schematic with estimated wire
  capacitances. Only the core is drawn.
- The stretch noise figure of 6 dB is missed at slow (6.51 dB), after three
  recorded attempts (``doc/design_review.rst``, Noise stretch).
- At fast and fast_slow_rc the kit's resistor model prints current density
  warnings (jmax) for the ``rsil`` collector feeds, and at slow voltage
  warnings (vmax) for some resistors, during the operating-point search.
  Typical draws more collector current than fast and prints none, so we
  take them to come from iterates of the gmin stepping. The feeds are not
  drawn, and we have not checked their current density, which whoever
  draws stages 2 and 3 must do: at the hot fast crossings each feed carries
  about 10 mA (``make crossings`` at commit dcaa038,
  ``doc/design_review.rst``, Crossings). The routes of the drawn core were
  compared by hand with the kit's current densities at that crossing
  (``doc/design_review.rst``, Current density in the drawn core).
- We make no claim about self-heating.

Plots
-----

``make plots`` draws these from ``signoff sim`` runs of the benches at the
five corners (extracted core) and from the drawn core.

.. image:: plots/sparam.png
.. image:: plots/noise.png
.. image:: plots/stability.png
.. image:: plots/wakeup.png
.. image:: plots/gain_samples.png
.. image:: plots/core.png
