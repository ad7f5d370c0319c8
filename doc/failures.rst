Design failures
===============

Each failure we met while building the amplifier, with its cause and the fix
that is now in the design or the benches.

Bias and power-down
-------------------

All-off operating point aborts at 125 C
  With the enable low every HBT carries almost no current, and the kit's
  VBIC self-heating network evaluates its temperature limiting function to
  NaN there, so the operating point of the powered-down amplifier does not
  converge at 125 C. The time-domain decks now ramp the supply from zero
  with ``uic`` instead of starting from an operating point.

Dead bias after a slow supply ramp at slow_cold
  The first start-up sensed the PTAT base. At -40 C leakage lifted that base
  past an NMOS threshold while the cell still carried almost nothing, so the
  start-up let go early and the bias stayed off. The sense device now copies
  the NMOS mirror diode, which only conducts once I0 flows.

Singular matrix at the input DC block
  A stand-in input network left ``rfin`` floating at DC behind the block. The
  pad inductor and its resistive return to ground give every net a DC path.

I0 below 40 uA at slow_cold
  The PTAT resistor of 7.6 um gave 38 uA at slow_cold, under the floor that
  keeps the stage gate line fast. We shortened it to 6.9 um (42 uA at
  slow_cold, 62 uA at typical).

Stage currents 9% high after the I0 change
  The stage sources copy I0, so every stage current rose with it. We
  trimmed the sources from 180 um to 168 um (stage 1) and from 272 um to
  256 um (stages 2 and 3), which brings Ic1 back to 4.4 mA and Ic2 and Ic3
  to 6.7 mA at typical.

One-emitter reference spread every stage current by 15%
  The kit draws one area factor for each npn13G2 instance with a sigma of
  10%, whatever its emitter count, so Q1 as one 8-emitter device copying one
  single-emitter reference spread its current with a sigma near 15%. Over 20
  samples S11 reached -6.5 dB at fast and the amplifier's mu 0.73 at
  fast_slow_rc. Every HBT is now a repeated ``Nx=1`` instance, as drawn, and
  each stage copies two reference units (ratio 4), which brings the stage
  current sigma to about 8.5% (``make spread`` at commit dcaa038: 5.5 to
  9.7% over 20 samples at each corner).

Copy ratio moved 12% over the corners
  Ic1 over I0 ran from 64 (slow) to 81 (fast_slow_rc), so the stage currents
  did not follow the PTAT current. Three links each moved by 3 to 5%: the
  NMOS 1:2 copy (a 5 um finger against two, and its drain 0.2 V above the
  diode's), the PMOS sources (8.5 um fingers against the line's 8 um, and a
  drain one Vbe below vdd against the line diode's Vsg), and the stage
  against its reference. The NMOS pair now has equal fingers and 0.2 V of
  ``rppd`` degeneration in a 2:1 ratio, every PMOS of the gate line has 8 um
  fingers, and the line diode's drain sits one unit resistor above its gate,
  so its drain voltage is near the sources'. The ratio now spans 63 to 74.

Self-heating switch lost in extraction
  The PTAT pair carried ``selft=0`` in the schematic, which no layout can
  carry, so the extracted core ran 2.9% below the schematic in I0. ngspice 45
  also applied that instance parameter by instance order. We dropped it, so
  the schematic and the drawn core agree. The power-down operating point that
  it once avoided is never computed, because the time-domain decks ramp the
  supply with ``uic``.

Layout and run time
-------------------

Function bench over ten minutes on the extracted core
  Magic extracts a multi-finger MOS as one device a finger, so the stage
  sources in 8 um fingers became 202 PMOS instances, and one function run at
  slow took over ten minutes, past its time-out. The sources now use 18 um
  fingers (91 PMOS in the extraction), the tone starts at 110 ns with a 6 ns
  window, and the power bench averages 150 to 200 ns, so a function run at
  slow took 2 minutes 21 seconds alone in a ``signoff sim`` run.

Twenty-sample transients too long for two configurations
  With the differential variant's configuration beside the single-ended
  one, CI ran 40 function and 40 power transients of the extracted
  amplifier, and one function run at typical took 149.7 s of CPU. The
  transients now end once the bias has settled: the function tone is read
  over 111 to 113 ns of a 113 ns run, and the power bench averages 100 to
  105 ns of a 105 ns run. A function run takes 41.7 s and a power run 56 s
  in place of 97 s; the tone gain moved by under 0.002 dB and the supply
  power by 0.064% (``signoff sim`` at typical while designing).

Latch-up spacing with 20 um source fingers
  The first try at wider fingers used 20 um, which put the top of each P+
  finger more than 20 um from the n-tap rail below the row (LU.a). The
  fingers are 18 um.

Core routes over the kit's current density
  The first drawn core carried its large currents on minimum routes: Q1's
  collector bar on metal5 at 2.2 mA/um and two vias a layer in each collector
  column, and the reference currents of 1.2 to 2.6 mA on 0.4 um metal3 and
  metal4 through single vias. At the hot fast crossing (Ic1 6.8 mA, Ic2 and
  Ic3 10.1 mA) that is up to 6.3 mA/um and 2.5 mA a via, against the kit's
  2 mA/um and 0.4 mA a via (SG13G2 Process Specification, section 2.15).
  No sign-off check reads current density, and we found it by hand from the
  drawn widths. Q1's collector columns are now 1.4 um of metal1 with six vias
  a layer, its bar widens 1 um a column, metal3 doubles the emitter rows past
  their second cell and the strap, the ib1 route is 1.25 um wide with nine
  vias a layer, ib2 and ib3 leave from their 1.25 um drain straps, and
  metal3 doubles the vdd rail. The first cut of the collector fix, with a
  via stack along each column, added 2.9 fF to c1 and cost 0.3 dB of gain;
  the stack at the column's middle adds 1.8 fF and costs 0.1 dB
  (``make shift`` while designing).

Sources and PTAT pair drawn apart from the plan
  The first drawn core placed the line diode and the three stage sources as
  four separate blocks across 69 um, the PTAT mirror as three, and the PTAT
  pair with no dummies, where the plan asked for interdigitated sources and
  mirror and a dummied pair. A gradient across the row would then have moved
  each stage current on its own, which the kit's mismatch model cannot show.
  The sources are now one array whose drain stripes are dealt out by
  ``interleave`` in ``layout/core.tcl``, the mirror another, and each PTAT
  row has a dummy at both ends. The nominal RF figures on the extracted core
  did not move, and the wake-up fell by 0.4 to 0.7 ns (``make shift``). The
  extracted netlist names its devices anew, so the mismatch samples drew
  again: the stage current sigmas went from 6.7, 10.7 and 9.8% to 9.4, 6.3
  and 6.1% at typical (``make spread``), which shows how loosely 20 samples
  fix a sigma.

RF networks
-----------

Stage 1 unstable with the stage 2 interstage values
  The first cut used one set of interstage values for both interstages.
  Behind stage 1 it gave abs(S11) above 1 near 120 GHz at fast, a whole
  amplifier K of -0.30 and a stage 1 K of 0.975 near 32 GHz. The stage 1 to
  2 network now has its own values: a 100 ohm resistor across a 160 pH feed,
  short series arms and an 85 pH base inductor with a 6 ohm damper.

Stage 2 mu of 1.07 at fast
  The stage 2 to 3 network left too little loss below the band. An 84 ohm
  resistor across its feed, a 7 ohm damper at the base bias return and a
  140 pH base inductor bring stage 2 mu to 1.21 and stage 3 K to 1.25.

Gain peak below the band after the input retune
  Retuning the input network for noise raised a 38 dB gain peak at 63 to
  66 GHz at fast, with S22 of -7 dB, and the amplifier's K fell to 0.95.
  The output network was retuned (16 pH series arm, 130 pH feed with 290
  ohm across it, 55 fF block, 110 pH pad inductor), which gives K of 1.21.

Input network too far from the noise match
  The first input network presented 34 mS at Q1's base against an optimum
  of 15 mS, so NF sat 1.4 dB above NFmin. A 70 pH pad inductor, a 0.16 pF
  block and a 140 pH stub bring the source to 26 mS (NF 4.11 dB at typical
  and 6.23 dB at slow, against 4.37 and 6.47 dB before).

Stub tuned for noise at typical lost S11 at fast
  A stub set for the lowest NF at typical gave S11 of -8.9 dB at fast,
  because Q1's Miller input grows at -40 C. We set the stub against the
  fast band edge, which leaves 1.5 dB of S11 margin for about 0.15 dB of NF.

Amplifier K under 1 near 125 GHz with the drawn core
  The extracted core put 1.2 fF of wiring between b1 and c1, on top of Q1's
  own feedback capacitance. At fast_slow_rc the whole amplifier's K fell from
  1.49 to 1.12 and, in 3 of 20 mismatch samples, below 1 between 121 and 131
  GHz, where S11 reached 0.87 with 20 dB of gain left. A shorter base arm in
  the first interstage (13 pH against 18 pH) and a 4 pH series arm in the
  second bring K at fast_slow_rc back to 1.73 in the worst sample, for about
  0.4 dB of in-band gain.

Oscillation near 34 GHz with a spiral's loss law
  The inductor model had put all of its loss in a series resistance set
  for Q 15 at 79 GHz, so its Q fell to 6.5 at 34 GHz, and that loss alone
  held the stages below the band. With the loss law of a spiral (Q 20 at
  34 GHz, the fast corners' law) the amplifier oscillated at 34.7 GHz at
  fast: mu -0.34 for the whole amplifier and -0.55 for stage 1 in place
  (``signoff sim`` of the schematic core while designing). The inductor now
  follows the corner's law, and the damping below was redesigned for it.

Supply loop behind the bond wire
  The macro had no supply bypass, so vdd sat behind the 0.5 nH bond wire,
  about 100 ohm at 30 GHz. The collector feeds and the PMOS bias sources all
  hang on vdd, and in place stage 1's base-to-collector admittance read
  -7.4 mS of real part at 31.7 GHz, four times what Cbc gives, with the
  collector admittance negative. A 5 pF bypass took it to -0.14 mS and every
  stage's mu above 1.1 at fast. ``caurix_bypass`` holds 5 pF direct and
  20 pF through 5 ohm, which damps the bond wire's resonance with it near
  2 GHz.

Bypass banks that hid the dampers
  Each return had four 0.28 pF units beside its R-C damper, so below the
  band the bank, not the damper, set the return, and the return stayed a
  near-lossless short down to 20 GHz. With one unit a return (still series
  resonant near 79 GHz) and the damper resistors raised to 19 ohm at the
  stub, 33 ohm at the feeds, 12 ohm at the base feeds and 60 ohm at the
  output feed, the returns are resistive below the band. The in-band gain
  moved by under 0.1 dB.

Slow gain near its limit with the stages drawn
  Drawing stages 2 and 3 gave each its leads (6, 6 and 2 pH), its wiring
  resistance and 14 to 15 fF at base and collector in place of 3 fF, and the
  slow gain fell from 14.35 to 12.22 dB, 0.22 dB above the row. With Q1's
  wiring resistances as a first guess the collector's 1.9 ohm alone cost 0.8
  dB over the two stages, so the stage's collector columns got twelve vias a
  layer (0.98 ohm). The resistors across the interstage feed inductors (84
  and 100 ohm) loaded every collector in the band, and with the new dampers
  they were no longer needed below it: at about 230 ohm the slow gain is
  13.66 dB, and every stage's mu in place stays at least 1.12 over 20
  samples at fast and fast_slow_rc (``signoff sim`` while designing). Lower
  first-interstage inductors (lbias 70 pH, lfeed 130 pH) gave 0.4 dB more
  but took stage 3 to mu 0.85 at fast_slow_rc, and were backed out.

No default law in the inductor file
  A ``.param inductor_q_low=15`` in the inductor's own file would come after
  the corner's parameter in every sign-off deck, because the command writes
  the corner's parameters before the cells, and the last definition wins in
  ngspice. The corners would then all have run the flat law. The inductor
  now takes ``q_low`` from ``inductor_q_low`` and has no default, so a deck
  without the parameter stops with an undefined parameter (the
  ``inductor_no_law`` test) instead of picking a law. Our own decks outside
  sign-off take it from the corner, like the supply.

Differential variant
--------------------

Mutual inductance that ngspice could not reach
  A K element couples inductors by name, and ngspice does not reach an
  inductor inside a subcircuit instance, so two ``caurix_inductor``
  instances could not be coupled. ``caurix_transformer`` writes its windings
  out with the inductor's law coefficients and couples only their main
  inductances, with the factor raised so that the coupling of the whole
  windings is the chosen one at 79 GHz.

Stage 2 unstable with a small balun primary
  A first balun of 50 pH primary, 150 pH secondary and coupling 0.7 with a
  4 um shunt gave 14.45 dB of slow gain, but stage 2 in place read K 0.82
  and mu 0.97 at fast_slow_rc, with the dip from 52 to 60 GHz: Q3's
  collector load there was nearly lossless. A 75 pH primary, 200 pH
  secondary, coupling 0.75 and about 220 ohm across the primary hold stage
  2 at K 1.6 and mu 1.09 there, and the slow gain fell to 13.70 dB. Series
  wire inductance of 12 and 20 pH at Q3's collector, tried instead, took
  stage 2 to K 0.67 and 0.25 (``signoff sim stability`` while designing).

Outputs unbalanced by the interwinding capacitance
  The capacitance between the windings, split between their two ends as in
  a drawn transformer, feeds both output ends a common-mode current in
  phase with the collector: in the transformer's test as it was then (100
  and 120 pH, coupling 0.7, 50 ohm at each end), 12 fF of it put the
  outputs 1.86 dB and 5.14 degrees apart at Q 15. A single rfcmim tuning
  capacitor across the secondary added to that, because its bottom plate
  carries the substrate capacitance and loads one end only. The first
  balun loaded both ends alike with two antiparallel tuning capacitors and
  drew a current of the other sign at outp's end with 10 fF to vss, tuned
  against the assumed 12 fF. Both are gone with the trap (next notes).

Balance that rested on the probe station's load
  The balun above balanced only into 50 ohm from each output to ground, a
  25 ohm common-mode load, and only for the 12 fF between the windings that
  its trim capacitor was tuned against. Its output's common mode was almost
  purely reactive. With the windings' capacitance computed from the drawn
  geometry (23.2 fF) and the trim capacitor gone, the balance read 3.2 dB
  and 18 degrees into 25 ohm, and into an open common mode or 20 fF a side
  the outputs were not balanced at all (15 to 18 dB, 104 to 120 degrees, at
  typical, ``signoff sim sparam`` while designing). The common-mode current
  is set by the primary's mean voltage, half the collector's swing, so no
  placement of the windings' ends removes it. A trap at the outputs now
  shorts the common mode in the band (see the next note).

Common-mode trap too sharp with a large inductor
  A first trap of 2 x 14 fF and 135 to 145 pH balanced typical to 0.97 dB
  and 7.7 degrees, but its pole against the secondary's halves sat near
  68 GHz, just under its zero, and a 10% change of the capacitance, the
  kit's capacitor corner, took the balance to 1.5 dB and 16 degrees. A
  resistor of 8 or 15 ohm in the trap broadened it but left too much common
  mode in the band (2.0 and 2.9 dB at typical). A capacitor of about 80 fF
  in series with the centre tap, so that the secondary's halves themselves
  formed the trap, left 3.4 dB. The trap built has 2 x 30 fF and 65 pH: its
  loss is half, its pole lies far below the band, and it holds every corner
  (0.79 dB, 7.6 degrees and 22.0 dB at fast, the worst). Its capacitors load
  the differential mode with 30 fF a side, which the secondary tunes out at
  173 pH in place of 200 pH, and the output match fell from -20.1 to -18.1
  dB at typical (``signoff sim sparam`` while designing).

Differential mu at 200 GHz with the trap
  The trap's capacitors shunt each output at 200 GHz, so the smallest mu of
  the differential two-port, with the common-mode termination swept or
  matched, fell at the 200 GHz edge: it was 1.33 to 1.61 over the corners
  and is now 1.04 to 1.11 (1.043 at slow_cold). It is above the row's limit but under
  the plan's 1.1 target at fast_slow_rc. A 3 ohm resistor in series with
  each trap capacitor raised it to 1.10 at slow_cold and 1.14 at
  fast_slow_rc, but took the amplitude balance at fast_slow_rc to 0.99 dB
  and the phase balance at fast to 9.1 degrees, with or without the trap
  retuned, so we left it out (``signoff sim`` of ``sparam`` and
  ``stability`` while designing).

Figures of the open centre tap lost in an if
  The stability bench reads the tied centre tap's figures in one plot and
  the open tap's in the next. ngspice's ``if`` does not expand
  ``{$tied}.mu_tied``, so a comparison written that way read nothing; the
  bench copies the tied figures into the current plot with ``let`` first.

Four stages through the bond wire
  A fourth stage, a copy of stage 3 with its own source ib4 in the core,
  gave 32.4 dB at typical on the schematic, but the four stages' feeds and
  sources closed a loop through the bond wire near 32 GHz: K -1.02 and mu
  0.013 at typical. With an ideal supply it was stable at typical, and feed
  resistors raised to about 20 ohm held typical but not fast; with an ideal
  supply stage 3 in place read K 0.39 and mu 0.72 at fast_slow_rc. We
  backed the fourth stage out (``signoff sim stability`` while designing).

Measurement code
----------------

Comparisons read as redirections
  In an ngspice control block ``>`` and ``<`` redirect output, so a guard
  such as ``if ic1 > 1e-3`` wrote a file and left the flag undefined. The
  includes use ``gt``, ``lt``, ``ge`` and ``le``.

A missing stage passed the settling measure
  With one stage's waveform missing, the worst-stage search skipped it and
  still printed a wake-up time. The final check now sums all three crossing
  times, so a missing one voids the figure.

Transient tone gain 0.25 dB low
  The function deck first used gear integration, whose numerical damping at
  about 0.36 ps steps read the 79 GHz tone 0.25 dB below the ac gain. The
  deck now uses the trapezoidal rule with ``trtol=1``, which reads within
  0.1 dB of ac at every corner.

Stale copy of the amplifier in the stage 1 bench
  The stage 1 bench held its own copy of the blocks below ``caurix_lna``,
  and that copy went stale when the first interstage was retuned. The
  amplifier after its input network is now one subcircuit (``caurix_amp``)
  that both the top and the bench place. The bench still compares its gain
  from Q1's base to the output with the whole amplifier's and prints nothing
  when they differ by more than 1%, which would catch a bench that drives
  ``caurix_amp`` at another bias.

Relative includes resolve against the first file
  A nested relative ``.include`` resolves against the folder of the first
  included file, so scratch sweeps of Q1 quietly used the project's blocks
  and every emitter count gave the same result. Our scripts make every
  include path absolute before a run.

Split stages lost their probes
  Once a stage was eight instances, no single ``@q`` probe read its current,
  and an extracted HBT keeps its schematic name only when it is alone on its
  nets. Every deck now reads each stage current at the series inductor of its
  collector feed, outside the core, and the PTAT voltage at a net of the
  core's own level (``ptat``), so the same probes read the schematic and the
  extracted core.

Behavioural model
-----------------

Stage fit in a side minimum at fast
  The first fit of each stage started from one guess. At fast it settled
  with stage 1 at rb of 3 mohm and rc of 54.6 ohm, a Y-parameter error of 3%
  and a model gain 1.52 dB above the transistors'. The fit now starts from
  six fixed points and keeps the best, which gives under 0.7% at every
  corner.

Model bench stopped by a warning it had stepped past
  With both blocks extracted, the stage-bias fault at slow made ngspice warn
  of a singular matrix at a PTAT dummy's emitter during gmin stepping, which
  then completed. The model bench failed every run whose log named a
  singular matrix, so the fault's run gave no figure and the fault was not
  caught (``.ci/run`` at commit 9cbc895). The bench now fails on a singular
  matrix only when no "stepping completed" follows it, with three tests, and
  the fault's model gain at slow reads 10.61 dB.

Power sweep of the model at 36 s a point
  With ngspice's default sparse solver each transient point of the model
  took 36 s. The model deck uses KLU, which is about four times faster, and
  a 3 ns transient read over its last nanosecond, because the bias settles
  within 0.02 dB by 2 ns.

Tone frequency lost between transients
  The tone measurement kept its frequency in a vector of the plot it was
  defined in, and the next transient of the sweep opened a new plot without
  it. The sweep now defines the frequency after each transient.

Stage-bias fault hidden by the bias guard
  The first stage-bias patch cut stage 2's source from 27 fingers to 2. The
  stage then ran at 0.48 mA, under the benches' 1 mA guard for a live stage,
  so the gain row read not measured and the model found no compression.
  The patch cuts it to 7 fingers, which leaves stage 2 near 1.7 mA. In the
  layout the source's drop to the stage 2 reference had to move with the
  shorter row, or it landed on the drain of stage 1's source.

Plots
-----

gnuplot installed but reported missing
  On a machine without gnuplot, ``apt-get install`` put the package in and
  then exited non-zero on a failed man-db trigger, and the plot script took
  that for a failed install. The script now judges by whether the command
  is there after the install, and prints apt's message either way.
