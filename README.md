# Caurix

Caurix is a 79 GHz low-noise amplifier hard macro for the receive chain of an automotive radar chip on IHP SG13G2. It covers 76 to 81 GHz from a 1.14 to 1.26 V supply over -40 to 125 C. Three common-emitter npn13G2 stages without emitter degeneration give the gain, and the first stage is sized so that one shunt stub at its base gives both the noise match and the input match. A PTAT generator with start-up biases every stage, and the enable pin powers the whole amplifier down between chirps and wakes it within the specification's 200 ns. The core (Q1, its reference, the PTAT generator, start-up, enable buffer, stage sources and power-down switches) is drawn in Magic and signed off as extracted. The stages 2 and 3 and the lumped networks stay schematic. A Verilog-A model of the amplifier, with each stage fitted to the transistors at every corner, gives the gain and the input 1 dB compression point for system work. The datasheet is `doc/datasheet.rst`.

The macro has no clocked logic. The enable buffer is two inverters built from transistors in the core, so no RTL, synthesis flow or logic fault applies to it.

## Block diagram

```
          caurix_input_net        caurix_core (drawn)        caurix_interstage   caurix_stage     caurix_interstage   caurix_stage    caurix_output_net
 rfin ─ pad ─┬─ C_dc ─┬─ b1 ─ Q1 ─ c1 ─ T match ─ b2 ─ Q2 ─ c2 ─ T match ─ b3 ─ Q3 ─ c3 ─ T match ─ C_dc ─ pad ─┬─ rfout
           L_pad   L_stub1     │                     │                    │                               L_out
          R ∥ C      nb1       e1 (lead to vss)      │                    │                               R ∥ C
                      └── ib1 (Q1 ref)      ib2 (Q2 ref) ── nb2     ib3 (Q3 ref) ── nb3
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

Every figure in this section comes from one run unless it says otherwise: `.ci/run` on a fresh clone of commit 378f334 on 2026-12-23, with an empty HOME, which took 1117 s on 8 cores. The commits after it changed documents, and restructured `layout/core.tcl` (the same GDS geometry, compared layer by layer) and the scripts' figure parsing (`make spread` and `make compression` printed the same figures). That run's `signoff run signoff/caurix.toml` simulated the extracted core with stages 2 and 3 and the networks as schematic (the command labels such a netlist "schematic"), at the five corners of the locked limits, and ended SIGNOFF PASS. The same run's `signoff run signoff/core.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match and the core's start-up row at every corner. Only SIGNOFF PASS is signed off. The stretch noise figure row is missed at slow and stands in `signoff/pending` with its best figure.

| row | limit | typical | slow | fast | slow_cold | fast_slow_rc |
| --- | --- | --- | --- | --- | --- | --- |
| gain, smallest S21 76 to 81 GHz (dB) | ≥ 12 | 22.42 | 14.98 | 29.11 | 18.64 | 28.41 |
| input_match, largest S11 76 to 81 GHz (dB) | ≤ -10 | -19.56 | -17.83 | -19.40 | -20.58 | -18.66 |
| input_match_mismatch, worst of 20 samples (dB) | ≤ -10 | -16.86 | -15.73 | -16.18 | -17.54 | -15.37 |
| noise_figure at 79 GHz (dB) | ≤ 8 | 4.37 | 6.51 | 3.01 | 4.33 | 2.96 |
| stability_k, smallest K 1 to 200 GHz | ≥ 1.0001 | 4.67 | 10.4 | 2.36 | 4.87 | 1.91 |
| stability_k_mismatch, worst of 20 samples | ≥ 1.0001 | 4.56 | 10.0 | 2.27 | 4.71 | 1.84 |
| stability_mu, smallest mu 1 to 200 GHz | ≥ 1.0001 | 1.307 | 1.279 | 1.271 | 1.299 | 1.251 |
| stability_mu_mismatch, worst of 20 samples | ≥ 1.0001 | 1.294 | 1.278 | 1.261 | 1.286 | 1.222 |
| supply_power (mW), 20 samples | ≤ 40 | 23.53 to 26.82 | | | | |
| standby_current at 125 C (uA) | ≤ 5 | 0.81 | 0.37 | 2.04 | 0.37 | 2.04 |
| wakeup (ns) | ≤ 200 | 67.5 | 78.0 | 62.4 | 79.4 | 68.8 |
| startup, worst stage current error (%) | ≤ 2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| function_typical, tone gain (dB), 20 samples | ≥ 12 | 21.92 to 23.34 | | | | |
| function, tone gain (dB) | ≥ 12 | 22.96 | 15.54 | 29.66 | 19.18 | 28.96 |
| model_agreement, model against transistors at 79 GHz (dB) | ≤ 1 | 0.0845 | 0.0063 | 0.1461 | 0.0439 | 0.1212 |
| noise_figure_stretch (dB), stretch | ≤ 6 | 4.37 | 6.51 (missed) | 3.01 | 4.33 | 2.96 |
| compression_stretch, input 1 dB compression from the model (dBm), stretch | ≥ -30 | -20.92 | -14.03 | -27.30 | -21.21 | -27.56 |

Since the CI run at commit c10c97f the core was redrawn twice (see Layout): for current density, then with its sources and PTAT mirror interdigitated and dummies beside the PTAT pair. Against that run the gain fell by 0.07 to 0.12 dB, the largest in-band S11 fell by 0.15 to 0.54 dB, the noise figure rose by at most 0.014 dB and the wake-up fell by 0.3 to 0.6 ns. A CI run at commit 1a166b3, between the two redraws, gave the same nominal figures as this one except the wake-up. The second redraw renamed the extracted devices, so the mismatch rows drew new samples. Their worst figures moved by up to 0.8 dB in S11, 0.13 in K and 0.01 in mu, with every sample still met.

We hold each stage's own K and mu, with its neighbours in place, above 1 in every sample at the two fast corners, because a loop around one stage need not reach the ports. These are rows of our own in `signoff/caurix.toml`, and the same run gave these worst samples:

| stage | K, fast | mu, fast | K, fast_slow_rc | mu, fast_slow_rc |
| --- | --- | --- | --- | --- |
| 1 | 1.572 | 1.087 | 1.565 | 1.087 |
| 2 | 1.544 | 1.215 | 1.662 | 1.130 |
| 3 | 1.239 | 1.149 | 1.221 | 1.131 |

The idle output peak that `power` prints stayed below 3e-7 mV in all 20 samples, so no stage oscillates after the enable edge. Three planted faults, each a patch applied to a copy, were caught. The start-up fault (`tests/faults/startup_sense_gate.patch`) left the bias dead at every corner. The stage-bias fault (`tests/faults/stage_bias.patch`, stage 2's source cut from 27 fingers to 7 in the schematic and the layout) failed the gain row. The layout fault (`tests/faults/core_mirror_swap.patch`) failed LVS in the core's run.

Stage currents at the collector feeds and the PTAT voltage, from the operating point of the same run's `sparam` bench:

| corner | Ic1 (mA) | Ic2 (mA) | Ic3 (mA) | PTAT voltage (mV) |
| --- | --- | --- | --- | --- |
| typical | 4.28 | 6.39 | 6.42 | 55.5 |
| slow | 4.70 | 6.94 | 6.96 | 74.8 |
| fast | 3.93 | 5.91 | 5.96 | 42.6 |
| slow_cold | 2.79 | 4.15 | 4.17 | 42.2 |
| fast_slow_rc | 3.28 | 4.94 | 4.97 | 42.6 |

Over mismatch, `make spread` (20 samples at each corner on the extracted core, run on 2026-12-23 at commit dcaa038) gives these sigmas, each relative to the mean of its samples. CI's mismatch rows draw the same 100 samples:

| corner | Ic1 | Ic2 | Ic3 | PTAT voltage, so I0 |
| --- | --- | --- | --- | --- |
| typical | 9.43% | 6.30% | 6.14% | 2.87% |
| slow | 8.65% | 5.67% | 5.47% | 2.88% |
| fast | 9.71% | 6.54% | 6.50% | 2.86% |
| slow_cold | 9.43% | 6.38% | 6.28% | 2.93% |
| fast_slow_rc | 9.70% | 6.56% | 6.55% | 2.85% |

The PTAT voltage is I0 times the PTAT resistor, a 2 by 6.9 um `rppd` whose own mismatch we leave out. The area draws of a stage's eight devices against its two-device reference give a ratio sigma of 7.9%, and I0 adds about 3% to every stage, so we expect about 8.5%. Twenty samples measure a sigma only to about ±16% of itself, and a redrawn core draws new samples, because the extraction names its devices anew: the same run at commit 4b63a18, before the sources were interdigitated, gave 6.70%, 10.68%, 9.75% and 3.62% at typical, and the schematic core's own draws, in a run made while designing, 9.2%, 9.9% and 8.2% for Ic1 to Ic3.

`make shift` runs `sparam`, `noise`, `stability` and `wakeup` at the five corners without samples, once on the schematic core and once on the extracted core, and prints each row's figure on both. From its run on 2026-12-23 at commit dcaa038, at typical and at each row's worst corner on the extracted core:

| figure | typical: schematic | extracted | shift | worst corner | schematic | extracted | shift |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain, smallest S21 (dB) | 23.02 | 22.42 | -0.60 | slow | 15.45 | 14.98 | -0.47 |
| input match, largest S11 (dB) | -21.58 | -19.56 | +2.02 | slow | -20.42 | -17.83 | +2.59 |
| NF at 79 GHz (dB) | 4.40 | 4.37 | -0.03 | slow | 6.50 | 6.51 | +0.01 |
| smallest K | 4.24 | 4.67 | +0.43 | fast_slow_rc | 1.65 | 1.91 | +0.26 |
| smallest mu | 1.305 | 1.307 | +0.002 | fast_slow_rc | 1.247 | 1.251 | +0.004 |
| wake-up (ns) | 62.9 | 67.5 | +4.6 | slow_cold | 73.3 | 79.4 | +6.1 |

Over all five corners the extraction costs 0.47 to 0.75 dB of gain, moves the largest in-band S11 by -0.65 to +2.59 dB, moves the noise figure by -0.06 to +0.01 dB, raises K by 0.26 to 0.61, leaves mu within 0.004 and slows the wake-up by 2.9 to 7.4 ns. The extracted core adds wiring capacitance and resistance at Q1's pins and on the gate lines. We have not split the shifts among them.

The gain spans 15.0 dB (slow) to 29.1 dB (fast), a spread of 14.1 dB. Most of that spread is the devices' own speed over process and temperature. A sweep made while designing, with every stage source scaled by 0.8 and by 1.2 on the schematic core, moved the in-band gain at typical only from 22.1 to 24.6 dB.

Q1 sizing at 79 GHz from `make stage1_match`, run on 2026-12-23 at commit c10c97f (documents changed only). The bench simulates the schematic core (Q1 of eight unit devices at 0.54 mA each, stub 130 pH), without the core's extracted wiring, so its NF and S11 differ slightly from the rows above:

| figure | typical | slow |
| --- | --- | --- |
| NFmin (dB) | 3.03 | 5.29 |
| Rn (ohm) | 24.7 | 43.2 |
| Γopt at Q1's base | 0.406 ∠ 103.0° | 0.415 ∠ 116.2° |
| loaded Γin at Q1's base | 0.561 ∠ -141.4° | 0.563 ∠ -139.2° |
| VSWR circle of Γopt about the stub's source | 2.17 | 1.70 |
| NF at the chosen stub (dB) | 4.40 | 6.50 |
| S11 at 79 GHz, at the chosen stub (dB) | -25.3 | -24.9 |

`make crossings` runs the short benches once at four crossings that the locked corners leave out (fast devices hot at 1.14 V and at 1.26 V, slow devices with fast passives hot and cold). Its results are in `doc/design_review.rst`.

## Design

The input pad and its shunt inductor `L_pad` (58 pH) look like 50 ohm at 79 GHz. `L_pad` returns to ground through 50 ohm in parallel with a capacitor bank, so the port stays resistive below 10 GHz and mu keeps its margin there. After a 0.11 pF DC block, one shunt stub `L_stub1` (130 pH) at Q1's base sets the source admittance. We sized Q1 by the method of Gilreath, Jain and Heydari ("A W-band LNA in 0.18-um SiGe BiCMOS", Section II), with Q1 loaded by its real interstage and stage 2: first the current density for the lowest NFmin, then the emitter count, so that the optimum source reflection coefficient lies inside a constant-VSWR circle near 2.5:1 while the unmatched input lies on the same conductance circle. We placed the pad inductor and the stub about 0.15 dB of NF away from the lowest NF that our sweeps of the extracted amplifier found, so S11 keeps 4 dB of margin in every mismatch sample. `benches/stage1_match.sp` prints the numbers (`make stage1_match`).

Between stages a T network matches each collector to the next base. The collector is fed through a shunt inductor to a supply node of its own, which has its own bank of small MIM units (near series resonance at 79 GHz), its own `rsil` feed and a series R-C damper. The next base is biased through a shunt inductor whose far end is bypassed. No resistor carries collector current.

Every stage is eight unit npn13G2 (`Nx=1`), exactly as drawn, because the kit draws one area factor for each instance with a sigma of 10%. Each stage copies a reference of two unit devices (ratio 4), which drives the base through a ballast `R_b`, and a resistor of 4·R_b sits in the reference's own base lead, so both base-current drops cancel whatever beta is. The stage currents then spread with a sigma near 8.5% over mismatch (see Results).

The PTAT cell is a 2:16 pair of unit devices under a PMOS mirror, with I0 = VT ln 8 / R near 60 uA at typical. A PMOS copy of I0 feeds a degenerated NMOS mirror of equal 5 um fingers, which sinks about 125 uA from the stage gate line. The line's diode and the three stage sources all use 18 um fingers, and the diode's drain sits one unit resistor above its gate, so its drain voltage is near the sources'. Together these hold the ratio of Ic1 to I0 within 63 to 74 over the five corners, against 64 to 81 before, in an operating-point run of the schematic made while designing. With `en` low both gate lines go to `vdd`, the start-up is cut and NMOS switches pull every reference node, and so every base, to `vss`. No switch sits in series with a collector.

Every inductor is the lumped model `caurix_inductor` (Q of 15 at 79 GHz, series loss) and every pad is `caurix_pad` (30 fF). Capacitors are the kit's `cap_rfcmim`, resistors `rppd` or `rsil`, and each RF net outside the core carries an estimated wire capacitance. Q1's base, collector and emitter reach the networks through estimated leads of 6, 6 and 2 pH, because the extraction gives no inductance.

Each bench reads a stage's current at the series inductor of its collector feed and the PTAT voltage at the core's net `ptat`, so the same probes read the schematic and the extracted core.

### Layout

`layout/core.tcl` draws the core (101.8 by 76.9 um) from the kit's generators, with every npn13G2 taken from the kit's one-emitter cell. Q1 is a 2 by 4 block whose collectors rise to a metal5 bar that leaves at the left edge, while its base strips join at the far end, next to its reference pair, so b1 and c1 never cross (0.26 fF between them in the extraction at commit 4b63a18). Pin b1 therefore sits inside the core, at its reference pair, and is reached from above, as are the pins ib2 and ib3 on their sources' drain straps. Every route that carries more than 0.5 mA is sized for the process specification's current densities at the hottest and fastest crossing (`doc/design_review.rst`, Current density in the drawn core). The PTAT pair is a 3 by 6 array whose two centroids coincide, with a dummy device at each end of its three rows (base, collector and emitter at `vss`). The stage gate line's diode and the three stage sources are one interdigitated PMOS array of 74 fingers on one gate line: each drain stripe belongs to one device, the stripes spread evenly along the array, and each device's centroid lies within 1.1 um of the array's middle. The PTAT mirror and the I0 copy are one 12-finger array in the order copy, mpa, mpb, copy, mpb, mpa, copy. The NMOS mirror is not interdigitated, because its two devices share no terminal but the gate: each has its own source degeneration. `make layout` writes `build/layout/caurix_core.gds`.

## Use

Two commands do all the set-up and checking on a fresh clone:

| command | what it does |
| --- | --- |
| `make` | runs every bench at the typical corner through `signoff sim`, the model bench included, and prints the results table |
| `make test` | compiles the model, runs the tests of the measurement code and of the model fit (`tests/run.tcl`, `tests/model.tcl`), draws the core, runs `signoff run` on `signoff/caurix.toml` and `signoff/core.toml`, then prints `signoff/pending` |
| `make layout` | draws the core into `build/layout/` |
| `make stage1_match` | the Q1 sizing bench at typical and slow |
| `make crossings` | the short benches once at the crossings outside the locked corners (a few minutes, outside CI) |
| `make model` | compiles the Verilog-A stage with OpenVAF into `build/model/` |
| `make shift` | runs `sparam`, `noise`, `stability` and `wakeup` at the five corners on the schematic and on the extracted core, and prints each row's figure on both (under a minute on 8 cores, outside CI) |
| `make spread` | runs `sparam` with 20 mismatch samples at each corner and prints the sigma of each stage current and the PTAT voltage (under a minute, outside CI) |
| `make compression` | drives the transistor amplifier at typical at the model's IP1dB and prints the compression (about 3 minutes, outside CI) |
| `make plots` | redraws `doc/plots/` from `signoff sim` runs and the drawn core, installing gnuplot if it is missing |
| `make touchstone` | writes `build/touchstone/caurix_CORNER.s2p`, 1 to 200 GHz, for system simulation |

`make` took 14 min 51 s on 8 cores on 2026-12-23, most of it in the 20 mismatch samples of `function` and `power` at typical, and its table included both model rows. Each bench now takes 4 cores (`SIM_CORES`), so that the samples of the two long benches share the machine. Since that change we ran one bench this way (`sparam`), not the whole table.

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45, Magic, OpenVAF, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot and the KLayout Python module under `$PYTHON_EXE`. The last line `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make test`.

## Files

| path | contents |
| --- | --- |
| `spice/` | one subcircuit a file, hand-written |
| `benches/` | ngspice decks, one for each bench of the limits, `core_startup.sp` for the core alone, `stage1_match.sp`, and the crossings configuration |
| `benches/lib/` | measurement code that the decks include |
| `layout/` | the Magic script of the core |
| `tests/` | tests of the measurement code, planted faults |
| `signoff/` | sign-off configurations of the amplifier and the core, locked limits, pending list |
| `model/` | the Verilog-A stage, the model amplifier, the characterisation bench and the compression check |
| `scripts/` | Tcl for the results table, scratch runs, plots and Touchstone files |
| `doc/` | datasheet, design review, design failures, plots (`doc/plots/`, generated by `scripts/plots.tcl`) |
