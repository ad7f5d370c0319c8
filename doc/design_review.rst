Design review
=============

The plan of the amplifier went through a review before any transistor was
drawn, and ten findings came out of it (R1 to R10). The table carries each
one forward: the case that fails, how much it matters, the fix that is now
in the circuit or the benches, the run that shows it closed, and what this
landing measured. Figures come from ``signoff sim`` runs of the schematic at
the corner named, with the benches as committed, unless the line says
otherwise. CI's ``signoff run`` repeats every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 25 15 25

   * - finding
     - failing case
     - severity
     - fix
     - run
     - measured in this landing
   * - R1
     - One shunt stub cannot give a 1.5:1 noise match once Q1 is loaded,
       because the Miller capacitance moves the loaded input away from
       the conjugate of the optimum source.
     - blocks S11 or the NF margin
     - Q1 sized with its real load; stub placed between the noise match and
       the input match, aiming at S11 near -12 dB with about 1 dB of
       mismatch budgeted.
     - ``make stage1_match`` (typical and slow), ``noise``, ``sparam``
     - Q1 of 8 emitters at 0.56 mA each. Typical: NFmin 3.03 dB, Γopt 0.436 at 98°, loaded Γin 0.603 at -136°, circle 1.85:1, NF 4.11 dB, S11 -13.8 dB at 79 GHz. Slow: NFmin 5.28 dB, circle 1.47:1, NF 6.23 dB, S11 -14.5 dB. Worst in-band S11 -11.38 dB (fast), worst NF 6.23 dB (slow), so the 6 dB stretch row is missed at slow.
   * - R2
     - Nothing in the RF path stabilised the stages, and K and mu of the
       whole amplifier cannot see a loop around one stage.
     - blocks the product while the rows pass
     - Series R-C damper at every shunt-inductor return, including the
       stub return, and an ``rppd`` resistor across each collector feed
       inductor.
     - ``stability`` prints K and mu of each stage with its neighbours in
       place; ``power`` prints the idle output peak
     - K and mu of each stage in place, worst at fast: stage 1 1.78 and 1.113, stage 2 1.52 and 1.210, stage 3 1.25 and 1.198. Whole amplifier worst K 1.215 and mu 1.182 (fast). Idle output peak under 5e-11 mV in 20 samples.
   * - R3
     - A bypassed supply node is not a ground at 79 GHz, so returns sharing
       one bank can close a loop.
     - can hide an oscillation
     - Each return has its own bank of 0.28 pF ``cap_rfcmim`` units near
       series resonance at 79 GHz and its own ``rsil`` feed; every deck
       feeds ``vdd`` through the 0.5 nH bond wire.
     - per-stage K and mu, idle output peak
     - Per-stage K and mu above 1 at every corner with the bond wire in every deck (see R2). An ideal 1 uF on vdd, tried by hand at typical, moved S12 at 60 to 80 GHz by under 1 dB, so the amplifier has no supply bypass of its own.
   * - R4
     - mu at 1 GHz had no margin, with ``rfout`` almost purely reactive.
     - degrades margin, fails with a constant-Q inductor
     - Both ports return to ground through 52 ohm ``rsil`` in parallel with
       a small bank, so they stay resistive below 10 GHz.
     - ``stability`` at every corner
     - mu at least 1.182 over 1 to 200 GHz at every corner; below 10 GHz abs(S11) stays under -2.2 dB and abs(S22) under -3.1 dB (worst at slow, read from the sparam runs while designing).
   * - R5
     - A plain ballast makes the stage current follow beta.
     - about 1 dB of gain per stage at slow
     - A resistor of nx times R_b in the reference's own base lead; stages 2
       and 3 biased through a bypassed shunt inductor. We make no claim
       about self-heating.
     - ``sparam`` and ``noise`` print each stage's collector current at
       every corner
     - Ic1, Ic2, Ic3 of 4.44, 6.70, 6.75 mA at typical, 4.77, 7.11, 7.14 at slow, 4.32, 6.57, 6.64 at fast and 2.84, 4.29, 4.30 at slow_cold. Under mismatch the stage currents spread widely (Ic3 about 5 to 10 mA over 20 samples), because the reference is one emitter; that is left for the mismatch work.
   * - R6
     - The wake-up budget left out slewing the PMOS gate line of the stage
       sources.
     - can block the wake-up row at slow_cold
     - The sources have their own gate line driven by an NMOS copy of I0 of
       about 100 uA; I0 is at least 40 uA; the start-up drives only the
       PTAT's own gate.
     - ``wakeup`` at slow_cold
     - Wake-up 55.9 ns at slow_cold (44.2 ns typical) against 200 ns; I0 42.2 uA at slow_cold and 62.2 uA at typical; the NMOS copy into the gate line is about 130 uA.
   * - R7
     - The stage model has no emitter resistance, so a gain taken from gm
       reads high.
     - blocks the model agreement row
     - rb, re and rc in the model, fitted per corner to the transistor
       stage.
     - ``model`` (not built yet)
     - Nothing: the behavioural model is not built in this landing, and the
       row stands in ``signoff/pending``.
   * - R8
     - A stage nets about 6 dB, not 8 dB.
     - degrades margin
     - 6 dB a stage in the budget, stages 2 and 3 at about 0.8 mA per
       emitter; a fourth stage only if the slow gain fell under 15 dB.
     - ``sparam`` at slow
     - Smallest in-band gain 16.29 dB at slow (24.12 dB typical) with three stages, so no fourth stage.
   * - R9
     - The function bench would run minutes at tone resolution throughout.
     - minor
     - Coarse steps through wake-up and the tone from 190 ns; the tone gain
       is one DFT bin over the last 10 ns.
     - CI's wall time; the ``tone_pad`` test reads -3 dB through a 3 dB
       resistive pad
     - Function bench 97 to 145 s a run in ``signoff sim`` while designing; tone gain within 0.1 dB of the ac gain at every corner; the whole CI run (tests and ``signoff run``) took 728 s on 8 cores in the final run.
   * - R10
     - A failed operating point passes without an error, and an unbiased
       amplifier has K far above 1.
     - minor, but it can hide a dead bias
     - Every small-signal deck turns the transient fallback off
       (``optran 1 1 1 0 0 0``), prints each stage's collector current and
       I0, and withholds its figures when a stage is off.
     - the ``bias_off`` test: the whole amplifier with the enable low
     - The ``bias_off`` test passes: the guard prints ``bias: off`` and no noise figure.
