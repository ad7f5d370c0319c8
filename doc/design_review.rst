Design review
=============

The plan of the amplifier went through a review before any transistor was
drawn, and ten findings came out of it (R1 to R10). The first table carries
each one forward: the case that fails, how much it matters, the fix that went
into the circuit or the benches, the run that shows it closed, and what the
first landing measured. Its figures come from ``signoff sim`` runs of the
first landing's schematic (one 8-emitter device a stage, four corners), and
the circuit has changed since, as the second table says. The figures of the
present design are in the README.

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
     - ``model`` at the five corners (``model_agreement``)
     - Built after the first landing. The fit gives re of 3.9 to 6.5 ohm a
       stage, and the model's gain at 79 GHz is within 0.146 dB of the
       transistors' at every corner (0.085 dB at typical), in ``.ci/run`` on
       a fresh clone of commit 378f334.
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

Review of the first landing
---------------------------

The first landing was run again with 20 mismatch samples at every corner and
at three crossings, and its plan was read once more. Eight findings came out
(L1 to L8), and the plan was fixed before the work below. Figures in the last
column come from ``.ci/run`` on a fresh clone of commit 378f334 on
2026-12-23, which simulated the extracted core with the rest as schematic,
unless the line says otherwise. They are the README's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 25 15 25

   * - finding
     - failing case
     - severity
     - fix
     - run
     - measured
   * - L1
     - S11 over 20 mismatch samples reached -6.5 dB at fast, because one
       8-emitter Q1 copied one single-emitter reference and the kit draws
       one area factor an instance with a sigma of 10%.
     - blocks the input match
     - Every HBT a repeated ``Nx=1`` instance, as drawn; two reference units
       a stage (ratio 4); input network set for S11 well under -13.5 dB at
       every corner.
     - ``input_match_mismatch``, 20 samples at every corner
     - Worst sample -15.37 dB (fast_slow_rc); nominal -17.83 to -20.58 dB.
   * - L2
     - K and mu at fast_slow_rc were 1.006 and fell to 0.73 over mismatch.
     - can oscillate
     - The crossing is a locked corner; split devices; first interstage
       base arm shortened for the extracted core's wiring.
     - ``stability_k_mismatch``, ``stability_mu_mismatch``
     - Worst sample at fast_slow_rc K 1.84, mu 1.222; nominal 1.91 and 1.251.
       The plan's nominal target of 1.2 is met for both.
   * - L3
     - Ic1 over I0 moved from 64 to 81 over the corners, so the gain spanned
       16.3 to 31.4 dB.
     - degrades margin
     - Equal fingers in every mirror, a degenerated NMOS copy, the line
       diode's drain set near the sources' drain voltage.
     - ``sparam`` at the five corners
     - The ratio now spans 63 to 74 (operating-point run of the schematic
       made while designing). The gain still spans 14.98 to 29.11 dB, 14.1
       dB against the plan's 10 dB target, which we miss: a sweep of every
       stage current by 0.8 and 1.2 moved the typical gain only from 22.1 to
       24.6 dB, so the spread is mostly the devices' own speed.
   * - L4
     - A 5% current sigma would cost power, standby and wake-up.
     - blocks three rows
     - Two reference units a stage; S11 and stability held by nominal margin.
     - ``power``, ``standby``, ``wakeup``
     - Power 23.53 to 26.82 mW over 20 samples; standby 2.04 uA at fast and
       125 C; wake-up 79.4 ns at slow_cold. Over 20 samples on the extracted
       core the stage currents spread with sigmas of 5.5 to 9.7% and the
       PTAT voltage with 2.9% (``make spread`` at commit dcaa038), against
       about 8.5% expected.
   * - L5
     - Split devices lose their probes, so every guarded bench would print
       nothing on the extracted core.
     - blocks every guarded bench
     - Stage currents read at the series inductor of each collector feed,
       outside the core; the PTAT voltage at the core's own net ``ptat``.
     - ``bias_off`` test and every bench on the extracted core
     - Every bench printed its figures on the extracted core at every corner;
       the ``bias_off`` test passes.
   * - L6
     - A spread-out Q1 costs emitter inductance that the extraction can't see.
     - S11 and NF could miss in silicon while sign-off passes
     - Q1 as one 2 by 4 block with a short e1 strap; estimated leads of 6, 6
       and 2 pH at b1, c1 and e1 beside the extracted core.
     - ``stage1_match``, ``sparam``
     - Both run with the leads. The extraction gave 0.23 fF between b1 and
       c1 after Q1's wiring was redrawn, against 1.21 fF in the first cut,
       and 0.26 fF after the redraws for current density and interdigitation
       (commit 378f334).
   * - L7
     - Splitting detunes every collector.
     - blocks the mismatch rows
     - Networks retuned on the extracted core; every stage source swept by
       0.8 and 1.2 before the sample runs.
     - ``stability`` and ``sparam`` at fast_slow_rc
     - In a sweep made while designing, on the schematic core and before the
       first interstage's last retune, K stayed above 1.48 and mu above 1.16
       for the whole amplifier, and every stage's mu above 1.09, at fast and
       fast_slow_rc.
   * - L8
     - Stage stability in every sample was budgeted but not checked.
     - can hide an oscillation
     - Rows of our own on each stage's K and mu in place, 20 samples at fast
       and fast_slow_rc.
     - ``stage1_k`` to ``stage3_mu`` in ``signoff/caurix.toml``
     - Worst stage 1 mu 1.087 (fast); every other stage figure at least
       1.130.

Review of the second landing
----------------------------

The second landing was run again from a fresh clone and its netlists,
benches, model and layout were read once more. Eight findings came out (M1 to
M8), and the revised plan drew three more that bear on this landing (P1, P3
and P5). Figures in the last column come from ``.ci/run`` on a fresh clone of
commit 694ad49 on 2026-12-23, which simulated the extracted core with the
rest as schematic, unless the line says otherwise. They are the README's
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 25 15 25

   * - finding
     - failing case
     - severity
     - fix
     - run
     - measured
   * - M1
     - The inductor had all of its loss in a series resistance set for Q 15
       at 79 GHz, so its Q fell to 6.5 at 34 GHz, and that loss alone held
       the stages below the band. With a spiral's law (Q near 14 at 34 GHz)
       mu fell to 0.27 at fast and stage 1 in place to -0.73.
     - can oscillate
     - ``caurix_inductor`` follows the corner's ``inductor_q_low`` (DC
       resistance, a two-section skin-effect ladder, a parallel loss where
       Q must fall above the band); a supply bypass of 5 pF, and 20 pF
       through 5 ohm, on ``vdd``; one bypass unit a return, so the dampers
       (19, 33, 12 and 60 ohm) set the returns below the band
       (``doc/failures.rst``, Oscillation near 34 GHz with a spiral's loss
       law; Supply loop behind the bond wire; Bypass banks that hid the
       dampers).
     - the inductor tests (``inductor_q10``, ``inductor_q15``,
       ``inductor_q20``, ``inductor_known``); ``stability`` with 20 samples
       at the five corners
     - Whole amplifier K and mu 2.32 and 1.263 at fast, 1.80 and 1.183 at
       fast_slow_rc; worst of 20 samples K 1.748 (fast_slow_rc) and mu 1.095
       (slow). Each stage in place, nominal at fast and fast_slow_rc: stage
       1 K 2.04 and 2.05, mu 1.127 and 1.129; stage 2 K 2.13 and 1.94, mu
       1.235 and 1.135; stage 3 K 1.38 and 1.36, mu 1.201 and 1.210. Worst
       samples: stage 1 mu 1.117, stage 2 mu 1.118 (fast_slow_rc), stage 3
       K 1.340 and mu 1.190 (fast_slow_rc). The smallest in-band gain fell by
       0.58 dB at typical and 0.63 dB at slow against commit 378f334
       (22.42 to 21.84 and 14.98 to 14.35 dB), so the slow gain stays above
       14 dB and no fourth stage was added.
   * - M2
     - Q1's base rows were 0.16 um metal1, its farthest cell 17 ohm from
       ``b1``, and the extraction sees no resistance.
     - about 0.2 dB of NF at typical
     - Base rows of 1.6 um; the wiring resistance that remains stands in
       the frame beside the lead inductances as estimates from the drawn
       geometry: 0.54 ohm at ``b1``, 1.9 ohm at ``c1``, 0.025 ohm at
       ``e1``.
     - ``noise``, ``make shift``
     - NF at 79 GHz 4.54 dB at typical and 6.84 dB at slow. With the base
       wiring resistance set to 1 mohm it reads 4.45 and 6.69 dB, and with
       the 4.3 ohm in effect of the old 0.16 um rows 5.19 and 7.82 dB
       (``signoff sim noise`` on copies of commit 694ad49 with that one
       value changed), so the wide rows saved 0.64 dB at typical and 0.98 dB
       at slow, more than the 0.2 dB first estimated.
   * - M3
     - The reference's emitters returned through the shared ``vss`` rail,
       about 3.7 mV above Q1's, so Ic1 sat about 15% high.
     - shifts Ic1 by more than its mismatch sigma, invisible to every run
     - Pin ``er1`` carries the reference's emitters on a line of their own;
       the frame joins it to ``e1`` at one node through 0.11 and 0.01 ohm.
       ``caurix_stage`` gets the same pin ``er``, joined to ``e`` at its
       instance.
     - ``sparam`` prints Ic1 at every corner; Drops inside the drawn core
       below
     - Ic1 4.32, 4.74, 3.98, 2.81 and 3.31 mA at typical, slow, fast,
       slow_cold and fast_slow_rc, against 4.28, 4.70, 3.93, 2.79 and 3.28 mA
       before. No run saw the old rail drop, so the simulated Ic1 moved by
       about 1% only (the redrawn wiring); the shift of about 15% that the
       Kelvin line takes away was worked by hand and never simulated. The
       largest drop left between Q1 and its reference inside the core is
       0.23 mV (farthest cell).
   * - M4
     - No planted fault moved a figure of the model.
     - a requirement unmet
     - Own row ``model_gain`` (at least 12 dB at 79 GHz at the five
       corners) and a second fault entry with the stage-bias patch that
       must fail it.
     - the faults in ``signoff run``
     - ``model_gain`` 15.00 dB at slow, 22.41 dB at typical. The fault
       ``stage_bias_model`` was caught by it: 10.33 dB at slow. The gain
       row caught ``stage_bias`` with 9.60 dB at slow.
   * - M5
     - The model was compared only at 79 GHz, where it was fitted, had no
       collector-voltage limit, and the compression check ran at typical
       only with a window that passes 0 dB.
     - degrades trust in the model
     - Gain error at 76 and 81 GHz on own rows (at most 1 dB); a soft
       collector knee in the model stage (7.5 ohm); ``make compression`` at
       typical, fast and fast_slow_rc, requiring 0.5 to 1.5 dB.
     - ``model``; ``make compression``
     - Model against transistors within 0.154 dB at 76 GHz, 0.131 dB at 79
       GHz and 0.119 dB at 81 GHz (all at fast). ``make compression`` at
       commit b0cd415 on 2026-12-23: 0.75, 0.79 and 0.82 dB of transistor
       compression at the model's IP1dB of -20.25, -26.65 and -26.78 dBm at
       typical, fast and fast_slow_rc, all three inside the window.
   * - M6
     - The stage-in-place conversion, ``stage_z.inc`` and ``restart.inc`` had
       no known-answer tests, and the pad case asked only K > 1.
     - a slip in eight rows would pass
     - Known-answer cases: the 3 dB pad with K 1.25 and mu 2.0 to 0.001, in
       place of a stage too; an active two-port with K 0.8 and mu 0.875,
       and with its ports exchanged (mu 29/31); ``restart.inc`` with stage 2
       and with stage 3 the worst, a short cycle, a stuck bias and a dead
       bias.
     - ``tests/run.tcl``
     - 31 cases, none failed and none listed as a miss.
   * - M7
     - Stages 2 and 3 carry 3 fF of estimated wiring and no emitter lead,
       against the drawn stage 1's extracted 10 to 12 fF and its leads.
     - degrades margin where it is smallest
     - The gain stage drawn (``layout/stage.tcl``) and placed twice, with
       its own leads and wiring estimates in the frame; the stages' 3 fF
       wire loads removed; the feed resistors raised to about 230 ohm to
       win back the slow gain; ``signoff/stage.toml`` with DRC, LVS and
       ``stage_stability``.
     - every row with both blocks extracted; ``signoff/stage.toml``
     - Built after the other findings and measured by ``.ci/run`` at commit
       266a378: slow gain 13.66 dB, slow NF 6.56 dB, largest S11 -13.45 dB
       over 20 samples, worst stage mu in place 1.122 (stage 3 at fast),
       ``stage_stability`` at least 1.161. The slow gain is under the
       plan's 14 dB for a fourth stage, which is not built
       (``signoff/pending``).
   * - M8
     - ``make`` ran for a quarter of an hour and printed nothing; the tables
       called every figure "schematic"; the Touchstone files had five points
       in the band.
     - minor
     - ``make`` runs every bench at typical without samples, eight at a time
       with one ngspice thread each, and prints each bench as it ends;
       ``make samples`` runs the mismatch rows; each table names its source;
       Touchstone files in 0.1 GHz steps from 1 to 200 GHz.
     - ``make``, ``make touchstone``
     - ``make`` took 124 s on 8 cores at commit 8cc833b on 2026-12-23,
       printing each bench as it ended; 1991 points a Touchstone file.
   * - P1
     - The phase-balance formula of the differential variant reads 360°
       for a perfect balun.
     - the row fails or passes by chance
     - abs(180° − abs(arg(S_p1 / S_n1))), with its known-answer cases.
     - not built
     - The differential variant was not built in this landing; it came in
       the next (Review of the differential variant, below).
   * - P3
     - A capacitance-only extraction merges a Kelvin line with its stage's
       emitters, so a drop inside the cell shows in no run.
     - a shift like M3's can come back with every run passing
     - The reference's emitters leave the core on ``er1``; the drops left
       inside the core are worked by hand from the drawn geometry and kept
       under 0.25 mV at the hottest crossing.
     - Drops inside the drawn core, below
     - Largest drop 0.20 mV (Q1's bottom row, farthest cell 0.23 mV), worked
       by hand at commit 8dd4617.
   * - P5
     - One inductor law, inside a band of laws wider than the stability
       margin.
     - can oscillate
     - The lock's corners carry ``inductor_q_low``: 10 at slow, 15 at
       typical and slow_cold, 20 at fast and fast_slow_rc, and the
       crossings take 20 where the HBTs are fast and 10 where they are slow.
     - the inductor tests; every bench at its corner's law
     - Q at 20, 34, 79, 150 and 200 GHz: 10.1, 10.0, 15.0, 20.0, 18.1
       (law 10), 14.9, 15.0, 15.0, 15.0, 15.0 (law 15), 17.9, 20.0, 15.0,
       10.9, 10.0 (law 20); the Q taken at twice its value fails every case.

The review's lesser points were taken as follows. The PTAT pair's 1x cells
now sit in the middle columns of their row. ``doc/plots/core.png`` was not
redrawn in this landing and is still too small to judge the matching. The pad model does not follow the capacitor corners, the inductor
loss has no temperature coefficient, every bench has an ideal ground, and
no row reads the in-band S22: none of these was changed or measured in this
landing. The small-signal benches' bias guard still withholds the figures only when
a stage draws under 1 mA, so a stage at a sixth to a quarter of its current
would pass the guard; the rows on gain and noise would then have to fail
instead, which no planted fault shows. The ``rsil`` feeds of the stages carry
more than the kit model's default current limit would allow, and ngspice
warns of it; the kit sets no limit, and we have not checked these feeds
against the process specification.

Review of the differential variant
----------------------------------

The revised plan's P1, P2 and P4 bear on the mixer-ready variant
``caurix_lna_diff``, which this landing builds. Figures in the last column
come from ``.ci/run`` on a fresh clone of commit 97d2ef1 on 2026-12-23,
whose ``signoff run signoff/caurix_diff.toml`` simulated the extracted core
and gain stage with the networks, the transformer and the balun as
schematic, unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 25 15 25

   * - finding
     - failing case
     - severity
     - fix
     - run
     - measured
   * - P1
     - abs(180° − (arg S_p1 − arg S_n1)) reads 360° for a perfect balun at
       −90° and +90°, because each phase lies in (−180°, 180°].
     - the row fails or passes by chance
     - ``benches/lib/balance.inc`` reads abs(180° − abs(arg(S_p1 / S_n1)))
       from the phase of the ratio, in (−180°, 180°], and the amplitude
       balance as abs(20 log abs(S_p1 / S_n1)), each the largest over 76 to
       81 GHz.
     - the mixed-mode tests (``tests/cases/mixed_*.sp``): an ideal balun,
       (−90°, +90°) and (−178°, 0°) in both port orders, (0°, 0°), a
       common-mode-only output, and a NaN, a missing vector and a band
       outside the sweep
     - The ideal balun reads 0 dB and 0°, (−90°, +90°) 0° and (−178°, 0°)
       2° in both orders, (0°, 0°) 180°; the common-mode-only output reads
       no differential gain, and each garbled input prints no figure. In
       the amplifier the phase balance is 2.72° (fast) to 5.60°
       (slow_cold), and at most 5.32° over 20 samples at fast and slow.
   * - P2
     - The variant had no slow gain margin: the plan adds a fourth stage
       under 14 dB of slow gain, and the balun and its damping cost gain.
     - blocks the gain row of the variant at slow
     - The balun takes the place of the output T network and Q3's feed:
       75 pH primary fed from its own bypassed supply node, 200 pH
       secondary, k 0.75, about 220 ohm across the primary. No fourth
       stage is built.
     - ``sparam`` and ``stability`` of both configurations
     - Slow gain 13.70 dB differential and 13.66 dB single-ended, both
       under the plan's 14 dB and above the 12 dB row; typical 21.00 and
       20.85 dB. A balun with 14.45 dB at slow (50 pH, 150 pH, k 0.7) left
       stage 2 in place at K 0.82 and mu 0.97 at fast_slow_rc, and a
       four-stage first cut oscillated through the bond wire near 32 GHz
       (K −1.02, mu 0.013 at typical), both ``signoff sim`` while
       designing (``doc/failures.rst``, Differential variant). The fourth
       stage stood in ``signoff/pending`` until the revised plan dropped it
       (Q1 below).
   * - P4
     - Mixed-mode K and mu with the other mode matched are not stability
       of the three-port: a ring of one-way gains (10, 0.3, 0.5) reads
       infinite mu matched and 0.667 with the third port open or shorted.
     - can hide an oscillation with a real mixer load
     - ``benches/lib/kmu_swept.inc`` reduces the three-port S-matrix to
       the differential two-port with the common-mode termination Γc at 16
       points around the unit circle (+1 and −1 among them) and matched,
       and to the common-mode two-port with Γd swept the same way; the
       stability bench runs it with ``cm`` tied to ``vss`` and open at RF
       (10 kohm) and prints the smaller.
     - ``tests/cases/mixed_ring.sp``; ``stability`` at the five corners,
       and with 20 samples
     - The ring reads mu 0.6667. Smallest mu of the differential two-port
       over the swept terminations 1.332 (fast_slow_rc) to 1.608 (fast),
       1.315 over 20 samples (fast_slow_rc); tied and open differ by under
       0.001. Common-mode two-port 1.072 (slow) to 1.122 (fast_slow_rc).

The lesser points were taken as follows. The own stage rows are carried
into ``signoff/caurix_diff.toml``, so stage 3 is held with the balun as its
load: the smallest mu in place over 20 samples is 1.137 for stage 1 (fast),
1.066 for stage 2 and 1.202 for stage 3 (fast_slow_rc). Each output line is
52 ohm of ``rsil`` in parallel with one 0.28 pF ``rfcmim``, so the
differential port is resistive below the band. The 20-sample ``function``
and ``power`` transients were shortened, not thinned: the tone is read over
111 to 113 ns and the power averaged over 100 to 105 ns
(``doc/failures.rst``, Twenty-sample transients too long for two
configurations). With both amplifier configurations, the core's and the
stage's, the CI run above took 1324 s on 8 cores, against the plan's
estimate of about 34 minutes.

Review of the fourth landing
----------------------------

The fourth landing (both blocks drawn, the inductor law, the Kelvin pins
and the mixer-ready variant) and the plan revised after it were reviewed,
and the findings below came out (G1, F1, F2, S1 to S4, and Q1 to Q5 on the
revised plan). Figures in the last column come from ``.ci/run`` on a fresh
clone of commit 0f27d48 on 2026-12-24, whose sign-off runs simulated
the extracted core and gain stage with the networks, the transformer and
the balun as schematic, unless the line names another run. The sweeps ran
on the circuit of commit a4230cb, which that commit leaves unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 20 10 25 15 25

   * - finding
     - failing case
     - severity
     - fix
     - run
     - measured
   * - G1
     - The gain peaks at 59 to 61 GHz, 5 to 7 dB above the band (typical
       26.9 dB at 59.4 GHz against 20.85 dB in band).
     - out-of-band exposure
     - The response stays broadband (Q1, Q2). The datasheet is to state the
       gain at 24, 60 and 122 GHz and the compression at 60 GHz.
     - ``make touchstone``, ``make compression``
     - Not changed or measured in this landing. The out-of-band figures are
       not in the datasheet yet.
   * - F1
     - The balun balanced only for its assumed 12 fF between the windings,
       with a 10 fF trim capacitor tuned against it; with 24 fF it read
       2.44 dB and 16.6 dB of rejection.
     - the variant's balance rows rest on a guess
     - ``caurix_transformer`` computes its inductances (current-sheet
       formula) and capacitances (the kit's extraction coefficients) from
       its stated geometry, k is stated at 0.7 for it, and the trim
       capacitor is gone. ``make balun_sweep`` moves k over 0.6 to 0.75 and
       both capacitances by ±30%.
     - ``tests/cases/transformer_geometry.sp``; ``make balun_sweep``
     - 72.3 and 173.1 pH, 23.2 fF between the windings (3.3 fF of it the
       plate term) and 22.6 fF to the substrate, read back to the hand
       figures. Over the sweep's 12 cases at typical and fast_slow_rc every
       limit held: amplitude balance at most 0.94 dB, phase balance 7.99°,
       rejection at least 21.8 dB, all three at k 0.6 with both
       capacitances 1.3 times; stage 2's mu in place at least 1.036 (k 0.6,
       fast_slow_rc).
   * - F2
     - Balance and rejection were judged only into the probe station's
       25 ohm common-mode load; open, the phase balance read 15 to 21° and
       the rejection 14 to 18 dB, and with 20 fF a side the outputs were not
       balanced.
     - the mixer-ready output was not shown ready for a mixer
     - A common-mode trap at the outputs (2 x 30 fF and 65 pH to ``vss``).
       The rows are judged from the output node voltages as the worst of
       25 ohm, open and 20 fF a side, with ``cm`` tied and open.
     - ``sparam`` of ``signoff/caurix_diff.toml`` at the five corners, and
       with 20 samples at fast and slow
     - Worst over the three loads and ``cm`` tied and open: amplitude balance
       0.36 to 0.79 dB, phase balance 1.83 to 7.56°, rejection 22.0 to 29.1
       dB over the corners, the least margin at fast, where the open load
       gives 0.79 dB, 7.56° and 22.0 dB against 0.39 dB, 7.31° and 23.5 dB
       into 25 ohm. Over 20 samples at most 0.85 dB and 7.66° (fast). The
       load moves the balance by at most 0.4 dB and 1.4°. Stage 2's mu in
       place at fast_slow_rc 1.111, 1.091 in its worst sample. The planted
       fault (one trap capacitor at half area) reads 6.02 to 6.47 dB.
   * - S1
     - The model's collector knee was a fixed 7.5 ohm from a design run, and
       the compression check ran at three corners of one variant.
     - a requirement unmet
     - The model bench sweeps each stage's cell's collector voltage at its
       bias and at three times its current and fits the knee resistance
       per corner, taken across the stage's terminals. ``make compression``
       runs the five corners of both variants.
     - ``model``; ``make compression``; ``tests/model.tcl``
     - Knee 13.8, 12.8 and 12.8 ohm for stages 1 to 3 at typical, 14.4 to
       15.8 at slow, 11.3 to 12.1 at fast, 15.2 to 16.3 at slow_cold, 11.6
       to 12.6 at fast_slow_rc. The IP1dB moved by under 0.1 dB. At the
       model's IP1dB the transistors compress by 0.58 to 0.82 dB at every
       corner of both variants, inside the 0.5 to 1.5 dB window.
   * - S2
     - Crossings and the ±20% stage-current sweep were last run on older
       circuits, and not for the variant.
     - corner claims rest on an older circuit
     - ``make crossings`` runs both variants; ``make stage_sweep`` moves
       each stage current by ±20% from the bench.
     - ``make crossings``; ``make stage_sweep``
     - Every binding row held at the four crossings in both variants; the
       stretch noise figure missed at slow_fast_rc (6.67 dB). Over the
       sweep every figure held; the least margins were stage 2's mu in
       place in the variant at fast_slow_rc (1.095, Ic3 at 80%) and the
       variant's mu (1.048 at typical, unmoved by the currents). See
       Crossings and Stage-current sweep below.
   * - S3
     - Every in-band test value was flat, so a measure reading one edge
       passed, and six error cases accepted any error.
     - a slip in the gain or S11 row would pass
     - Sloped band cases with the worst at 76 GHz, at 81 GHz, at opposite
       edges, and worse points just outside; sloped balance cases both
       ways; every error case names its own message, and the test runner
       refuses an expected error without its text.
     - ``tests/run.tcl``
     - 64 cases pass. Fourteen broken copies of ``band.inc`` (edges left
       out, swapped, first or last point only, halved, sign flipped) were
       each caught by at least one case, in a run made while writing them.
       The error cases showed ``kmu.inc`` printed no message for a missing
       vector; it now does.
   * - S4
     - The start-up fault reran the amplifier's 13 us transient at every
       corner.
     - CI time
     - The fault fails the core's own ``core_startup`` row in
       ``signoff/core.toml``.
     - ``signoff run signoff/core.toml``
     - The patched core printed no start-up current at any corner, so
       ``core_startup`` failed and the fault was caught in 11 s for both
       of the core's faults together; the amplifier's faults took 210 s.
   * - Q1
     - Centring the gain peak adds no in-band gain: three stages lose 7.4 dB
       from 59.4 to 79 GHz whatever the networks do.
     - the 16 dB slow budget fails
     - The response stays broadband, no fourth stage, slow budget 13.5 dB.
     - ``sparam``
     - Slow gain 13.66 dB single-ended and 13.24 dB differential, 12.68 dB
       in the worst of the variant's 20 slow samples of the ``sparam``
       bench. The variant's trap costs 0.46 dB at slow, so it sits under
       the 13.5 dB budget and the 13 dB for every sample; the 12 dB row is
       met.
   * - Q2
     - Rejecting 57 to 66 GHz by mismatch removes the next stage's input
       conductance that holds each stage stable there.
     - stage rows would fail
     - Any later rejection is absorptive at the stage nodes.
     - ``stability``
     - No rejection was added; stage rows as in the README.
   * - Q3
     - "Differential over common-mode output voltage" was 6 dB off the
       benches' Sds21 / Scs21, and a shorted common mode gives no figure.
     - the row could mean another figure
     - Rejection abs(V_p − V_n) / abs(V_p + V_n), equal to Sds21 / Scs21
       into matched loads; three loads, no short.
     - ``tests/cases/balance_known.sp``
     - A balun 1 dB and 10° out reads 19.60 dB.
   * - Q4
     - Parallel-plate capacitance is a fifth to a third of a stacked
       winding's.
     - a balun trimmed at the formula fails at the real value
     - Area, fringe and side-overlap coefficients of the kit's Magic deck.
     - ``tests/cases/transformer_geometry.sp``
     - 23.2 fF between the windings, of which 3.3 fF is the plate term.
   * - Q5
     - A block's LEF cannot carry the frame's Kelvin and lead rules.
     - an assembly could tie ``er`` to the ``vss`` grid
     - Block LEFs as internal views with the rules beside them, and a floor
       plan of each variant as the integrator's view.
     - none yet
     - Not built in this landing.

The lesser points were taken as follows. ``make plots`` checks for gnuplot
and says how to install it, and ``.ci/run`` installs what it uses. ``make``
ends with one summary line of benches run, rows met and rows missed.
Each Touchstone header names the variant, the corner, its inductor law and
the ports. ``make test`` prints ``signoff/pending`` after a failed sign-off
too, and still fails. The noise stretch line in ``signoff/pending`` gives
the present figure. The supply feeds were 4 um of ``rsil``, which the kit's
PCell rates at 2 mA a micron, 8 mA, against 10.3 mA at the fast, hot
crossing at 1.26 V; all four feeds are now 6 by 4.2 um (12 mA, 6.4 ohm).
The rating is the PCell's single figure, with no derating for 125 C that we
found. Not changed in this landing: the fitted model cards are still
written only to the run folders, no drawn block has an abstract, the
datasheet lacks the front table and the out-of-band, temperature and
enable-pin figures, the slow inductor law keeps almost no DC resistance,
and the stage rows' smallest mu still falls at the 200 GHz edge. With the
trap, the variant's own smallest mu falls there too (1.043 at slow_cold),
under the plan's 1.1 target at fast_slow_rc (1.082), and the variant's slow
gain, 13.24 dB, is under the 13.5 dB budget (``doc/failures.rst``,
Differential mu at 200 GHz with the trap).

Crossings
---------

``make crossings`` ran the short benches of both variants once, without
mismatch, at four crossings that the locked corners leave out, on
2026-12-23 on the circuit of commit a4230cb, with the extracted core and
gain stage and the rest as schematic. The inductors take the locked
corners' edges there: Q 20 at 34 GHz where the HBTs are fast, 10 where they
are slow. Every binding row held in both variants, and every own row of the
variant. The stretch noise figure missed at slow_fast_rc (6.67 dB single-
ended, 6.67 dB differential), as it does at slow. The last column gives the
smallest mu of any stage in place, which no row reads at these crossings.
Each cell gives the single-ended figure, then the differential one.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - S11 (dB)
     - NF (dB)
     - K
     - mu
     - standby at 125 C (uA)
     - wake-up (ns)
     - stage mu
   * - ff, 1.14 V, 125 C, bcs passives
     - 22.87 / 22.70
     - -15.93 / -16.60
     - 4.84 / 4.84
     - 6.00 / 7.80
     - 1.184 / 1.108
     - 1.99 / 1.99
     - 66.3 / 66.3
     - 1.287 / 1.267
   * - ff, 1.26 V, 125 C, bcs passives
     - 23.53 / 23.36
     - -15.84 / -16.47
     - 4.80 / 4.81
     - 6.05 / 7.91
     - 1.184 / 1.108
     - 2.04 / 2.04
     - 63.3 / 63.4
     - 1.284 / 1.265
   * - ss, 1.14 V, 125 C, bcs passives
     - 13.87 / 13.71
     - -16.59 / -16.85
     - 6.67 / 6.67
     - 17.6 / 21.6
     - 1.078 / 1.063
     - 0.37 / 0.37
     - 72.2 / 72.2
     - 1.361 / 1.350
   * - ss, 1.14 V, -40 C, bcs passives
     - 17.99 / 17.97
     - -17.24 / -17.94
     - 4.36 / 4.36
     - 7.13 / 8.55
     - 1.081 / 1.063
     - 0.37 / 0.37
     - 71.2 / 71.2
     - 1.234 / 1.226

The start-up error was under 0.0001% at every crossing. The variant's own
rows at the four crossings, in the same order: amplitude balance 0.79,
0.79, 0.90 and 0.90 dB, phase balance 7.4, 7.4, 6.5 and 6.6°, rejection
22.1, 22.1, 22.5 and 22.4 dB, common-mode mu 1.208, 1.208, 1.184 and 1.184,
Sdd22 -21.3, -21.8, -12.9 and -11.5 dB.

At the hot fast crossings the stages draw the most: Ic1 6.88 mA and Ic2 and
Ic3 10.3 mA at 1.26 V, 0.86 mA and 1.29 mA an emitter, because I0
rises with temperature and the bcs resistor. The kit's process
specification (SG13G2 Process Specification, section 3.1, npn13g2) gives a
maximum collector current of 3.5 mA for the unit device, so the densest
stage runs at about a third of it. Each collector feed carries its stage's
whole current through ``rsil``, which the kit's PCell rates at 2 mA for
each micron of width; the feeds were 4 um wide (8 mA) and are now 6 by 4.2
um (12 mA) at the same 6.4 ohm.

Stage-current sweep
-------------------

``make stage_sweep`` moves one stage's collector current at a time to 80%
and 120% of nominal, by a current added at its reference node in the bench
(the drawn core keeps its own sources), and runs ``sparam``, ``noise`` and
``stability`` at typical and fast_slow_rc for both variants. It ran on
2026-12-23 on the circuit of commit a4230cb, extracted core and gain stage.
Every moved current landed within 0.01 points of ±20%, and the other stages
moved by under 0.02%. No figure missed its limit. The table gives the
nominal figure and the range over the six moved cases.

.. list-table::
   :header-rows: 1

   * - figure
     - ``caurix_lna``, typical
     - fast_slow_rc
     - ``caurix_lna_diff``, typical
     - fast_slow_rc
   * - gain (dB)
     - 20.85 (20.20 to 21.31)
     - 26.59 (25.86 to 27.12)
     - 20.75 (20.11 to 21.20)
     - 26.32 (25.61 to 26.83)
   * - S11 (dB)
     - -16.26 (-16.90 to -15.78)
     - -17.51 (-18.84 to -16.09)
     - -17.17 (-17.83 to -16.66)
     - -19.55 (-20.96 to -17.96)
   * - NF (dB)
     - 4.39 (4.33 to 4.50)
     - 2.97 (2.91 to 3.05)
     - 4.40 (4.33 to 4.50)
     - 2.97 (2.92 to 3.05)
   * - K
     - 5.21 (5.17 to 5.29)
     - 1.77 (1.73 to 1.84)
     - 6.57 (6.52 to 6.67)
     - 2.13 (2.07 to 2.22)
   * - mu
     - 1.202 (1.202)
     - 1.184 (1.184 to 1.185)
     - 1.048 (1.048 to 1.049)
     - 1.082 (1.082 to 1.083)
   * - least stage K in place
     - 2.28 (stage 3, Ic3 at 120%)
     - 1.30 (stage 3, Ic1 at 80%)
     - 2.35 (stage 3, Ic2 at 120%)
     - 1.28 (stage 3, Ic1 at 80%)
   * - least stage mu in place
     - 1.285 (stage 2, Ic2 at 80%)
     - 1.189 (stage 1, Ic3 at 120%)
     - 1.268 (stage 1, Ic1 at 120%)
     - 1.095 (stage 2, Ic3 at 80%)

Balun sweep
-----------

``make balun_sweep`` runs the variant's ``sparam`` and ``stability`` with
the transformer's coupling at 0.6 to 0.75 and its two computed capacitances
(between the windings, 23.2 fF, and to the substrate, 22.6 fF) at 0.7 and
1.3 times, at typical and fast_slow_rc. It ran on 2026-12-23 on the circuit
of commit a4230cb, extracted core and gain stage; 24 runs, no limit missed.
The figures are the worst of the three common-mode loads with ``cm`` tied
and open.

.. list-table::
   :header-rows: 1

   * - k
     - capacitances (factor between, to substrate)
     - corner
     - gain (dB)
     - amplitude (dB)
     - phase (°)
     - rejection (dB)
     - stage 2 mu
   * - 0.70
     - 1.0, 1.0
     - typical
     - 20.75
     - 0.36
     - 4.07
     - 28.7
     - 1.294
   * - 0.70
     - 1.0, 1.0
     - fast_slow_rc
     - 26.32
     - 0.64
     - 2.90
     - 27.8
     - 1.111
   * - 0.60
     - 1.0, 1.0
     - typical
     - 20.26
     - 0.48
     - 5.05
     - 27.1
     - 1.241
   * - 0.60
     - 1.0, 1.0
     - fast_slow_rc
     - 25.87
     - 0.70
     - 5.31
     - 25.0
     - 1.036
   * - 0.65
     - 1.0, 1.0
     - fast_slow_rc
     - 26.21
     - 0.67
     - 4.01
     - 26.5
     - 1.073
   * - 0.75
     - 1.0, 1.0
     - fast_slow_rc
     - 26.28
     - 0.62
     - 1.94
     - 28.7
     - 1.148
   * - 0.70
     - 0.7, 1.0
     - fast_slow_rc
     - 26.47
     - 0.44
     - 1.85
     - 31.4
     - 1.100
   * - 0.70
     - 1.3, 1.0
     - fast_slow_rc
     - 26.15
     - 0.85
     - 4.14
     - 25.1
     - 1.122
   * - 0.70
     - 1.0, 0.7
     - fast_slow_rc
     - 26.34
     - 0.65
     - 2.80
     - 27.9
     - 1.103
   * - 0.70
     - 1.0, 1.3
     - fast_slow_rc
     - 26.30
     - 0.63
     - 3.01
     - 27.8
     - 1.118
   * - 0.70
     - 1.3, 1.3
     - fast_slow_rc
     - 26.13
     - 0.84
     - 4.29
     - 25.0
     - 1.129
   * - 0.60
     - 1.3, 1.3
     - typical
     - 19.95
     - 0.66
     - 6.60
     - 24.8
     - 1.253
   * - 0.60
     - 1.3, 1.3
     - fast_slow_rc
     - 25.49
     - 0.94
     - 7.99
     - 21.8
     - 1.052
   * - 0.75
     - 0.7, 0.7
     - fast_slow_rc
     - 26.43
     - 0.43
     - 1.22
     - 32.0
     - 1.129

The other typical cases lie between these. Stage 2's mu in place follows
k, because a looser transformer leaves less of the output's load on Q3
below the band: 1.036 at k 0.6 against 1.111 at 0.7, at fast_slow_rc.
The balance follows the capacitance between the windings, which sets the
common-mode current that the trap must carry.

Current density in the drawn core
---------------------------------

No check of the sign-off command reads current density, so we compared each
route of the drawn core that carries more than 0.5 mA with the maximum
current densities of the SG13G2 Process Specification (section 2.15: 1 mA/um
on metal1, 2 mA/um on metal2 to metal5, 0.4 mA a via). The currents are
those of the fast crossing at 1.26 V and 125 C in the ``make crossings`` run
at commit dcaa038, the largest we found: Ic1 6.80 mA, and a reference
current of about a quarter of each stage current. The widths are those that
``layout/core.tcl`` draws since Q1's reference got its own emitter line (commit
8dd4617), and Q1's emitters now run in bands and a spine to ``e1`` in place of
rows and a strap. Each of Q1's cells enters its band on metal2 and reaches the
upper layers through via arrays along the whole band, so no via carries more
than a few tens of microamps. The figures below were worked by hand from these
two sources. The first drawn core failed this comparison
(``doc/failures.rst``, Core routes over the kit's current density).

.. list-table::
   :header-rows: 1

   * - route
     - current (mA)
     - drawn
     - allowed (mA)
   * - Q1 collector column, each half
     - 0.85
     - metal1, 1.4 um
     - 1.4
   * - Q1 collector vias, each column
     - 1.70
     - 6 vias a layer
     - 2.4
   * - c1 bar on metal5, past k columns
     - k × 1.70
     - k × 1.0 um
     - k × 2.0
   * - Q1 emitter band, from two cells into the spine or a leg
     - 1.70
     - metal2 1.17 um, metal3 to metal5 1.97 um
     - 14.2
   * - Q1 emitter spine, the bottom row's current
     - 3.40
     - metal2 to metal4, 4.1 um
     - 24.6
   * - Q1 emitter leg, each
     - 1.70
     - metal2 to metal4, 1.05 um
     - 6.3
   * - Q1 reference emitter line, at its narrowest
     - 1.70
     - metal2 to metal5, 1.4 um
     - 11.2
   * - Q1 reference collector bar, each half
     - 0.85
     - metal1, 1.2 um
     - 1.2
   * - ib1 from its track down to Q1's reference
     - 1.70
     - metal4, 1.25 um; 9 vias a layer
     - 2.5; 3.6
   * - ib1 strap along the source array, right of its column
     - 1.42
     - metal3, 1.25 um
     - 2.5
   * - ib2 strap, right of its pin
     - 1.58
     - metal3, 1.25 um
     - 2.5
   * - ib3 strap, left of its pin
     - 2.22
     - metal3, 1.25 um
     - 2.5
   * - source tie, one stripe of two fingers
     - 0.19
     - metal2, 0.2 um
     - 0.6
   * - source drain via, one stripe of two fingers
     - 0.19
     - 1 via
     - 0.4
   * - vdd rail at its pin
     - about 7.3
     - metal1 0.6, metal2 1.2, metal3 6.55, metal4 6.55 and metal5 9.0 um
     - 47
   * - vss rail at its pin
     - about 0.5
     - metal1 0.6 um, metal2 1.2 um
     - 3.0

Every route holds at this crossing. The other bias routes carry at most
about 0.25 mA (the stage gate line's chain, twice I0), within what a 0.4 um
route and one via allow (0.8 and 0.4 mA). The process specification's limits hold for 11
years at 105 C, and we have not derated them to 125 C, because the
amplifier's mission profile is not part of the specification. The kit's
npn13G2 cell itself, the MOS cells' contacts, and the ``rsil`` collector
feeds of stages 2 and 3, which are not drawn, were not compared.

Drops inside the drawn core
---------------------------

An extraction of capacitance only merges each route into its net, so a drop
along a route inside the core shows in no run. We summed current times
resistance along each route that sets a copy ratio, from the widths and
lengths that ``layout/core.tcl`` draws at commit 8dd4617 and the kit's typical
sheet resistances (0.110 ohm a square on metal1, 0.088 on metal2 to metal5, 9
ohm a via cut). The currents are those of the fast crossing at 1.26 V and
125 C (Ic1 6.80 mA, Q1's reference 1.70 mA, I0 taken as 90 uA). At 125 C the
metal is about 35% more resistive, but VT is 33% larger, so each drop stays
near the same fraction of current. A drop of 0.25 mV moves an HBT's current
by about 1%, and every drop below stays under it.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16

   * - route
     - current (mA)
     - drop (mV)
   * - Q1's bottom row to ``e1``, mean of four cells (farthest)
     - 3.40
     - 0.19 (0.23)
   * - Q1's top row to ``e1``, mean of four cells (farthest)
     - 3.40
     - 0.17 (0.20)
   * - Q1's reference, each cell to ``er1``
     - 1.70
     - 0.18
   * - ``vdd`` rail, ms1, ms2 and ms3 against the line diode
     - 7.2
     - 0.08, 0.11, 0.07
   * - PTAT 1x emitters to R0's foot
     - 0.09
     - 0.14
   * - PTAT 8x emitters to R0's top, in series with R0
     - 0.09
     - 0.20
   * - PTAT loop, 8x side and R0's foot less the 1x side
     - 0.09
     - 0.07
   * - NMOS mirror feet, against 0.2 V of degeneration
     - 0.27
     - 0.09

Before the redraw the reference's emitters returned through the ``vss`` rail
and sat about 3.7 mV above Q1's, the ``vdd`` rail drops were 0.28 to 0.44 mV,
and Q1's farthest cell was 17 ohm from ``b1`` on 0.16 um rows.

Q1's reference and Q1 meet at the frame's node ``e1p`` only. The frame holds
the wiring that remains, as estimates from the drawn geometry with the cells
fed in parallel: 0.54 ohm at ``b1`` (1.6 um rows and bar), 1.9 ohm at ``c1``
(1.5 ohm of it in the four columns' via stacks of six cuts a layer), 0.025
ohm from ``e1`` to ``e1p``, 0.11 ohm along the reference's line to ``er1`` and
0.01 ohm from ``er1`` to ``e1p``.

The drawn gain stage
--------------------

``layout/stage.tcl`` draws ``caurix_stage`` (31.5 by 21.3 um) as Q1 is drawn
in the core, and the amplifier places it twice. The stage draws the most at
the hot fast crossing: 10.3 mA, 1.29 mA an emitter, and about 2.6 mA in its
reference. We compared each route that carries more than 0.5 mA with the
same process specification limits, worked by hand from the widths and
lengths that ``layout/stage.tcl`` draws at commit 9cbc895. The middle
columns stand 3 um further apart than Q1's, to make room for a 7.1 um
emitter spine and a 3 um reference line, each collector column has twelve
vias a layer against Q1's six, and the collector bar widens 1.5 um a column.

.. list-table::
   :header-rows: 1

   * - route
     - current (mA)
     - drawn
     - allowed (mA)
   * - collector column, each half
     - 1.29
     - metal1, 1.8 um
     - 1.8
   * - collector vias, each column
     - 2.58
     - 12 vias a layer
     - 4.8
   * - c bar on metal5, past k columns
     - k × 2.58
     - k × 1.5 um
     - k × 3.0
   * - emitter band, from two cells into the spine or a leg
     - 2.58
     - metal2 1.555 um, metal3 to metal5 2.77 um
     - 19.7
   * - emitter spine, one row's current
     - 5.16
     - metal1 to metal4, 7.1 um
     - 49.7
   * - emitter leg, each
     - 2.58
     - metal1 to metal4, 1.75 um
     - 12.2
   * - reference emitter plate, each device
     - 1.30
     - metal2 to metal5, 4.49 um
     - 35.9
   * - reference emitter line, at its narrowest
     - 2.60
     - metal2 to metal4, 3.0 um
     - 18.0
   * - reference collector bar, each half from ``ib``
     - 1.30
     - metal1 1.39 um, metal2 1.3 um
     - 4.0
   * - via1 over each reference collector
     - 1.30
     - 8 vias
     - 3.2

Every route holds, the collector column's metal1 at 72% of its limit. The
kit cell's own contacts, the ``rppd`` heads and the ``rsil`` feeds of the
networks, which are not drawn, were not compared.

The drops left inside the stage, by the same hand method as the core's:

.. list-table::
   :header-rows: 1
   :widths: 34 14 16

   * - route
     - current (mA)
     - drop (mV)
   * - bottom row to ``e``, mean of four cells (farthest)
     - 5.16
     - 0.14 (0.18)
   * - top row to ``e``, mean of four cells (farthest)
     - 5.16
     - 0.17 (0.21)
   * - reference, each cell to ``er``
     - 1.30, 2.6 in the line
     - 0.21

The wiring that remains stands in the frame beside the stage's estimated
leads (6, 6 and 2 pH, as Q1's): 0.56 ohm at ``b``, 0.98 ohm at ``c`` (0.75
ohm of it in the via stacks), 0.015 ohm at ``e`` and 0.079 ohm along the
reference line to ``er``, which the frame joins to ``e`` through 0.01 ohm.
With Q1's 1.9 ohm at each stage's collector, tried first, the slow gain was
0.8 dB lower.

The hand method takes each band's layers in parallel along its whole
length. A numerical solve of the drawn metal on a 0.1 um grid, made while
designing with a script that is not part of the project, found the band's
metal2 handing its current up through the via2 arrays over about 5 um, and
drops about twice the hand figures: 0.26 to 0.51 mV for the stage's cells
and 0.27 mV for its reference, 0.25 to 0.45 mV for Q1's cells and 0.31 mV
for Q1's reference. On those figures the farthest cells miss the 0.25 mV we
set, while the mean of a row sits only about 0.1 mV (stage) and 0.04 mV
(Q1) above its reference, a copy error near 0.4%. Metal2 across the whole
band would take the stage's row means to 0.30 and 0.33 mV for 2.1 fF more
from base to emitter. We have not redrawn for it, and the item stands in
``signoff/pending``.

Noise stretch
-------------

The stretch row asks for a noise figure of at most 6 dB at 79 GHz. It holds
at four corners and misses at slow (ss, 1.14 V, 125 C), where Q1's own NFmin
is already 5.2 to 5.4 dB. That leaves about 0.7 dB for the pad, the stub and
its return at a Q of 15, the distance from the noise match and the noise of
stage 2 behind a first stage that gains less when hot. We made three
attempts, each recorded with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - attempt
     - change
     - NF at slow (dB)
     - cost
   * - 1
     - Input network moved towards the noise match: a shorter pad inductor,
       a larger block and a longer stub, so the source at Q1's base fell
       from 34 mS to 26 mS against an optimum of 15 mS (``doc/failures.rst``,
       Input network too far from the noise match; one 8-emitter Q1,
       schematic).
     - 6.47 to 6.23
     - S11 at fast came near its limit
   * - 2
     - Stub set for the lowest NF at typical, which also lowers NF at slow
       (``doc/failures.rst``, Stub tuned for noise at typical lost S11 at
       fast). It was backed out.
     - about 0.15 lower
     - S11 of -8.9 dB at fast, which misses the input match row
   * - 3
     - Q1 at another emitter current with its eight units, the stub kept,
       in ``benches/stage1_match.sp`` with the schematic core at slow,
       while designing: the source of 14 fingers (Ic1 3.68 mA) and of 22
       fingers (Ic1 5.70 mA) against 18 as built.
     - 6.67 (14), 6.40 (22), 6.45 to 6.50 (18)
     - at 22 fingers S11 in band rose to -18.0 dB at slow, and every
       corner's power and mismatch margin would move with it

The best figure is 6.40 dB, 0.40 dB over the row. NFmin at slow moved only
from 5.43 to 5.23 dB over that whole current range, and no network change
can take the noise figure under NFmin, so we count the row out of reach on
this device at 125 C. The design as built gives 6.56 dB at slow with both
blocks extracted (``.ci/run`` at commit 266a378, and again at 0f27d48, with
6.57 dB for the differential variant). It was 6.84 dB with the
stages schematic (``.ci/run`` at commit 694ad49) and 6.51 dB at commit
378f334. Of the rise to 6.84 dB, 0.15 dB is the estimated base wiring
resistance that now stands beside the core (6.69 dB with it set to 1 mohm);
the rest came with the new damping, the single bypass units and the
inductor's loss law at slow, which we have not split. The fall to 6.56 dB
came with the raised feed resistors, behind which stage 2 gains more. The
three attempts were made on the earlier circuit and were not repeated. The row stays in ``signoff/pending`` with the
figure as built.
