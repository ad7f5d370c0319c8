# Caurix

Caurix is a 79 GHz low-noise amplifier hard macro for the receive chain of an automotive radar chip on IHP SG13G2. It covers 76 to 81 GHz from a 1.14 to 1.26 V supply over -40 to 125 C. Three common-emitter npn13G2 stages without emitter degeneration give the gain, and the first stage is sized so that one shunt stub at its base gives both the noise match and the input match. A PTAT generator with start-up biases every stage, and the enable pin powers the whole amplifier down between chirps and wakes it within the specification's 200 ns.

## Block diagram

```
          caurix_input_net        caurix_core                caurix_interstage   caurix_stage     caurix_interstage   caurix_stage    caurix_output_net
 rfin ─ pad ─┬─ C_dc ─┬─ b1 ─ Q1 ─ c1 ─ T match ─ b2 ─ Q2 ─ c2 ─ T match ─ b3 ─ Q3 ─ c3 ─ T match ─ C_dc ─ pad ─┬─ rfout
           L_pad   L_stub1     │                     │                    │                               L_out
          R ∥ C      nb1 ── ib1 (Q1 ref)      ib2 (Q2 ref) ── nb2     ib3 (Q3 ref) ── nb3                R ∥ C
                                  └──────── PTAT, start-up, enable, stage sources ◄── en
```

| port | direction | description |
| --- | --- | --- |
| `rfin` | in | RF input, 50 ohm, at 0 V DC through `L_pad` |
| `rfout` | out | RF output, 50 ohm, at 0 V DC through `L_out` |
| `en` | in | enable, CMOS level of `vdd`, low powers down |
| `vdd` | supply | 1.14 to 1.26 V |
| `vss` | supply | ground and substrate |

RESULTS_TABLE

## Design

The input pad and its shunt inductor `L_pad` look like 50 ohm at 79 GHz. `L_pad` returns to ground through 50 ohm in parallel with a capacitor bank, so the port stays resistive below 10 GHz and mu keeps its margin there. After the DC block, one shunt stub `L_stub1` at Q1's base sets the source admittance. We sized Q1 by the method of Gilreath, Jain and Heydari ("A W-band LNA in 0.18-um SiGe BiCMOS", Section II), with Q1 loaded by its real interstage and stage 2: first the current density for the lowest NFmin, then the emitter count, so that the optimum source reflection coefficient lies inside a constant-VSWR circle near 2.5:1 while the unmatched input lies on the same conductance circle. `benches/stage1_match.sp` prints the numbers (`make stage1_match`).

Between stages a T network matches each collector to the next base. The collector is fed through a shunt inductor to a supply node of its own, which has its own bank of small MIM units (near series resonance at 79 GHz), its own `rsil` feed and a series R-C damper. The next base is biased through a shunt inductor whose far end is bypassed. No resistor carries collector current.

Each stage has a 1:K reference diode pushed by a PMOS source. The reference drives the base through a ballast `R_b`, and a resistor of K·R_b sits in the reference's own base lead, so both base-current drops cancel whatever beta is. The sources hang on a gate line driven by an NMOS copy of the PTAT current, so the line slews in tens of nanoseconds. With `en` low both gate lines go to `vdd`, the start-up is cut and NMOS switches pull every reference node, and so every base, to `vss`. No switch sits in series with a collector.

Every inductor is the lumped model `caurix_inductor` (Q of 15 at 79 GHz, series loss) and every pad is `caurix_pad` (30 fF). Capacitors are the kit's `cap_rfcmim`, resistors `rppd` or `rsil`, and each RF net carries an estimated wire capacitance.

## Use

Two commands do all the set-up and checking on a fresh clone:

| command | what it does |
| --- | --- |
| `make` | runs every bench at the typical corner through `signoff sim` and prints the results table |
| `make test` | runs the measurement tests (`tests/run.tcl`), then `signoff run signoff/caurix.toml`, then prints `signoff/pending` |
| `make stage1_match` | the Q1 sizing bench at typical and slow |

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. The last line `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make test`.

## Files

| path | contents |
| --- | --- |
| `spice/` | one subcircuit a file, hand-written |
| `benches/` | ngspice decks, one for each bench of the limits, and `stage1_match.sp` |
| `benches/lib/` | measurement code that the decks include |
| `tests/` | tests of the measurement code, planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review table, design failures |
