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
     - R1_FIGURES
   * - R2
     - Nothing in the RF path stabilised the stages, and K and mu of the
       whole amplifier cannot see a loop around one stage.
     - blocks the product while the rows pass
     - Series R-C damper at every shunt-inductor return, including the
       stub return, and an ``rppd`` resistor across each collector feed
       inductor.
     - ``stability`` prints K and mu of each stage with its neighbours in
       place; ``power`` prints the idle output peak
     - R2_FIGURES
   * - R3
     - A bypassed supply node is not a ground at 79 GHz, so returns sharing
       one bank can close a loop.
     - can hide an oscillation
     - Each return has its own bank of 0.28 pF ``cap_rfcmim`` units near
       series resonance at 79 GHz and its own ``rsil`` feed; every deck
       feeds ``vdd`` through the 0.5 nH bond wire.
     - per-stage K and mu, idle output peak
     - R3_FIGURES
   * - R4
     - mu at 1 GHz had no margin, with ``rfout`` almost purely reactive.
     - degrades margin, fails with a constant-Q inductor
     - Both ports return to ground through 52 ohm ``rsil`` in parallel with
       a small bank, so they stay resistive below 10 GHz.
     - ``stability`` at every corner
     - R4_FIGURES
   * - R5
     - A plain ballast makes the stage current follow beta.
     - about 1 dB of gain per stage at slow
     - A resistor of nx times R_b in the reference's own base lead; stages 2
       and 3 biased through a bypassed shunt inductor. We make no claim
       about self-heating.
     - ``sparam`` and ``noise`` print each stage's collector current at
       every corner
     - R5_FIGURES
   * - R6
     - The wake-up budget left out slewing the PMOS gate line of the stage
       sources.
     - can block the wake-up row at slow_cold
     - The sources have their own gate line driven by an NMOS copy of I0 of
       about 100 uA; I0 is at least 40 uA; the start-up drives only the
       PTAT's own gate.
     - ``wakeup`` at slow_cold
     - R6_FIGURES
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
     - R8_FIGURES
   * - R9
     - The function bench would run minutes at tone resolution throughout.
     - minor
     - Coarse steps through wake-up and the tone from 190 ns; the tone gain
       is one DFT bin over the last 10 ns.
     - CI's wall time; the ``tone_pad`` test reads -3 dB through a 3 dB
       resistive pad
     - R9_FIGURES
   * - R10
     - A failed operating point passes without an error, and an unbiased
       amplifier has K far above 1.
     - minor, but it can hide a dead bias
     - Every small-signal deck turns the transient fallback off
       (``optran 1 1 1 0 0 0``), prints each stage's collector current and
       I0, and withholds its figures when a stage is off.
     - the ``bias_off`` test: the whole amplifier with the enable low
     - R10_FIGURES
