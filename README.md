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

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone on 2026-12-22, whose `signoff run signoff/caurix.toml` simulated the schematic (no layout is extracted yet) at the four corners of the locked limits. Rows with mismatch give the range over 20 samples at typical. Only SIGNOFF PASS is signed off, and this run ends SIGNOFF OPEN, because the items in `signoff/pending` are not built yet. The final CI run on a fresh clone took 728 s on 8 cores, and gave the same figures as the two runs before it.

| row | limit | typical | slow | fast | slow_cold |
| --- | --- | --- | --- | --- | --- |
| gain, smallest S21 76 to 81 GHz (dB) | ≥ 12 | 24.12 | 16.29 | 31.35 | 20.35 |
| input_match, largest S11 76 to 81 GHz (dB) | ≤ -10 | -13.07 | -13.14 | -11.38 | -13.91 |
| noise_figure at 79 GHz (dB) | ≤ 8 | 4.11 | 6.23 | 2.77 | 4.04 |
| stability_k, smallest K 1 to 200 GHz | ≥ 1.0001 | 2.95 | 7.47 | 1.215 | 3.17 |
| stability_mu, smallest mu 1 to 200 GHz | ≥ 1.0001 | 1.321 | 1.279 | 1.182 | 1.315 |
| supply_power (mW), 20 samples | ≤ 40 | 20.55 to 29.27 | | | |
| standby_current at 125 C (uA) | ≤ 5 | 0.56 | 0.23 | 1.52 | 0.23 |
| wakeup (ns) | ≤ 200 | 44.2 | 51.8 | 39.4 | 55.9 |
| startup, worst stage current error (%) | ≤ 2 | 0.0 | 0.0 | 0.0 | 0.0 |
| function_typical, tone gain (dB), 20 samples | ≥ 12 | 23.29 to 25.71 | | | |
| function, tone gain (dB) | ≥ 12 | 24.71 | 16.88 | 31.96 | 20.93 |
| noise_figure_stretch (dB), stretch | ≤ 6 | 4.11 | 6.23 (missed) | 2.77 | 4.04 |
| model_agreement, compression_stretch | | not built | | | |

The idle output peak that `power` prints stayed below 5e-11 mV in all 20 samples, so no stage oscillates after the enable edge. The start-up fault (`tests/faults/startup_sense_gate.patch`) leaves the bias dead and the startup row without a figure, and the same run's `faults` check passed.

Stage currents from the operating point that every small-signal bench prints (same run):

| corner | Ic1 (mA) | Ic2 (mA) | Ic3 (mA) | I0 (uA) |
| --- | --- | --- | --- | --- |
| typical | 4.44 | 6.70 | 6.75 | 62.2 |
| slow | 4.77 | 7.11 | 7.14 | 74.3 |
| fast | 4.32 | 6.57 | 6.64 | 54.0 |
| slow_cold | 2.84 | 4.29 | 4.30 | 42.2 |

Q1 sizing at 79 GHz from `make stage1_match` (Q1 of 8 emitters at 0.56 mA each, stub 140 pH), run on 2026-12-22:

| figure | typical | slow |
| --- | --- | --- |
| NFmin (dB) | 3.03 | 5.28 |
| Γopt at Q1's base | 0.436 ∠ 98.0° | 0.445 ∠ 110.2° |
| loaded Γin at Q1's base | 0.603 ∠ -136.0° | 0.600 ∠ -133.4° |
| VSWR circle of Γopt about the stub's source | 1.85 | 1.47 |
| NF at the chosen stub (dB) | 4.11 | 6.23 |
| S11 at 79 GHz, at the chosen stub (dB) | -13.8 | -14.5 |

Under mismatch the stage currents spread widely (Ic3 from about 5 to 10 mA over 20 samples of a `signoff sim` run of the power bench at typical made while designing), because each stage copies a single-emitter reference. Every row still holds; closing the mismatch spread is the next step.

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
