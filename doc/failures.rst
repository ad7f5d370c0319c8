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
