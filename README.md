# Caurix

Caurix is a 79 GHz low-noise amplifier hard macro for the receive chain of an automotive radar chip on IHP SG13G2. It covers 76 to 81 GHz from a 1.14 to 1.26 V supply over -40 to 125 C, and comes in two variants that share every cell up to the third stage's collector: `caurix_lna`, with a single-ended 50 ohm output for the probe station, and `caurix_lna_diff`, whose transformer balun gives a mixer a differential output into 100 ohm, with the centre tap on the pin `cm` for the mixer's bias. Three common-emitter npn13G2 stages without emitter degeneration give the gain, and the first stage is sized so that one shunt stub at its base gives both the noise match and the input match. A PTAT generator with start-up biases every stage, and the enable pin powers the whole amplifier down between chirps and wakes it within the specification's 200 ns. The core (Q1, its reference, the PTAT generator, start-up, enable buffer, stage sources and power-down switches) and the gain stage (placed twice, as stages 2 and 3) are drawn in Magic and signed off as extracted in both variants, so every HBT of the RF path is drawn. The lumped networks, the transformer and the balun stay schematic. A Verilog-A model of each variant, with each stage fitted to the transistors at every corner, gives the gain and the input 1 dB compression point for system work. The datasheet is `doc/datasheet.rst`.

On a fresh clone two commands do all the set-up: `make` runs every bench of both variants at the typical corner and prints each as it ends, with a summary line, and `make test` runs the tests and `signoff run` on every configuration in `signoff/`. Both need `signoff`, the sign-off command installed on these machines (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off.

The macro has no clocked logic. The enable buffer is two inverters built from transistors in the core, so no RTL, synthesis flow or logic fault applies to it.

| variant | output | sign-off configuration | for |
| --- | --- | --- | --- |
| `caurix_lna` | `rfout`, single-ended 50 ohm | `signoff/caurix.toml` | the probe station with 50 ohm equipment |
| `caurix_lna_diff` | `outp` and `outn`, 100 ohm differential, centre tap `cm` | `signoff/caurix_diff.toml` | the RF port of the receiver's mixer |

## Block diagrams

```
 caurix_lna
          caurix_input_net        caurix_core (drawn)        caurix_interstage   caurix_stage     caurix_interstage   caurix_stage    caurix_output_net
                                                                                (drawn)                              (drawn)
 rfin ─ pad ─┬─ C_dc ─┬─ b1 ─ Q1 ─ c1 ─ T match ─ b2 ─ Q2 ─ c2 ─ T match ─ b3 ─ Q3 ─ c3 ─ T match ─ C_dc ─ pad ─┬─ rfout
           L_pad   L_stub1     │                     │                    │                               L_out
          R ∥ C      nb1       e1 (lead to vss)      │                    │                               R ∥ C
                      └── ib1 (Q1 ref)      ib2 (Q2 ref) ── nb2     ib3 (Q3 ref) ── nb3
                                  └──────── PTAT, start-up, enable, stage sources ◄── en
 Each reference's emitters leave on their own pin (er1, er) and meet the stage's emitters in the frame (Kelvin); vdd ─ caurix_bypass (5 pF, 20 pF + 5 ohm) ─ vss

 caurix_lna_diff: the same cells from rfin to Q3's collector c3, then caurix_balun in place of caurix_output_net and Q3's feed
                 caurix_transformer (from its geometry: k 0.7, 23 fF between the windings, 23 fF from the secondary to vss)
 c3 ─ 4 pH ─ p ─┬── primary 72 pH ──┬── sup ─ 6.4 ohm ─ vdd        sup: 0.28 pF, and 60 ohm + 3.9 pF, to vss
                └───── 220 ohm ─────┘
                  secondary 173 pH:  s1 ─ 52 ohm ∥ 0.28 pF ─ outp ─┬─ 30 fF ─┐
                                     ct ─ 0.1 ohm ─ cm              │         trap ─ 65 pH ─ vss (common-mode trap, 80 GHz)
                                     s2 ─ 52 ohm ∥ 0.28 pF ─ outn ─┴─ 30 fF ─┘
                                     ct: 0.28 pF, and 30 ohm + 3.9 pF, to vss
```

| port | direction | `caurix_lna` | `caurix_lna_diff` | description |
| --- | --- | --- | --- | --- |
| `rfin` | in | yes | yes | RF input, 50 ohm, at 0 V DC through `L_pad` |
| `rfout` | out | yes | no | RF output, 50 ohm, at 0 V DC through `L_out` |
| `outp`, `outn` | out | no | yes | differential RF output, 100 ohm between them, at the DC level of `cm` through the secondary and the 52 ohm lines |
| `cm` | in | no | yes | centre tap of the secondary: a Gilbert mixer biases its input pair through it, a passive mixer ties it to `vss`; bypassed on the macro, so it is an RF ground in the band whether the mixer ties it or leaves it open |
| `en` | in | yes | yes | enable, CMOS level of `vdd`, low powers down |
| `vdd` | supply | yes | yes | 1.14 to 1.26 V |
| `vss` | supply | yes | yes | ground and substrate; each RF port returns to it beside its own pad, and the input's and output's returns must share no inductance, because a shared one takes mu below 1 (`doc/datasheet.rst`, Operating conditions) |

## Results

Every figure in this section comes from one run unless it says otherwise: `.ci/run` on a fresh clone of commit 0f27d48 on 2026-12-24, with an empty HOME, which took 1296 s on 8 cores and 128 minutes of CPU. That run's `signoff run signoff/caurix.toml` and `signoff run signoff/caurix_diff.toml` simulated the extracted core and the extracted gain stage, in both its placements, with the networks, the transformer and the balun as schematic (the command labels such a netlist "schematic"), at the five corners of the locked limits, each with its inductor loss law, and both ended SIGNOFF PASS, each with its planted faults caught. The same run's `signoff run signoff/core.toml` and `signoff run signoff/stage.toml` ended SIGNOFF PASS: zero DRC errors and an LVS match for both blocks, the core's start-up row and the stage's own stability row at every corner. Only SIGNOFF PASS is signed off. Open items stand in `signoff/pending`: the stretch noise figure at slow and the drops inside the drawn cells by a numerical solve.

Each cell gives the single-ended figure, then the differential one. The differential variant's gain is Sds21 from the 50 ohm input to the 100 ohm output, its noise figure is taken at the differential output, and its K and mu are those of the two-port from `rfin` to the differential output, mu the smallest with the common-mode termination at 16 points around the unit circle and matched, with `cm` tied to `vss` and open at RF. The variant's mu is smallest at 200 GHz, where the common-mode trap's capacitors shunt its outputs.

| row | limit | typical | slow | fast | slow_cold | fast_slow_rc |
| --- | --- | --- | --- | --- | --- | --- |
| inductor Q at 34 GHz (`inductor_q_low`, from the corner) | | 15 | 10 | 20 | 15 | 20 |
| gain, smallest S21 or Sds21 76 to 81 GHz (dB) | ≥ 12 | 20.85 / 20.75 | 13.66 / 13.24 | 27.11 / 27.15 | 17.45 / 17.23 | 26.59 / 26.32 |
| input_match, largest S11 76 to 81 GHz (dB) | ≤ -10 | -16.26 / -17.17 | -14.93 / -15.17 | -18.25 / -20.31 | -16.58 / -17.61 | -17.51 / -19.55 |
| input_match_mismatch, worst of 20 samples (dB) | ≤ -10 | -15.07 / -16.02 | -13.45 / -13.89 | -15.31 / -17.31 | -15.34 / -16.35 | -15.50 / -17.55 |
| noise_figure at 79 GHz (dB) | ≤ 8 | 4.39 / 4.40 | 6.56 / 6.57 | 3.04 / 3.04 | 4.28 / 4.29 | 2.97 / 2.97 |
| stability_k, smallest K 1 to 200 GHz | ≥ 1.0001 | 5.21 / 6.57 | 12.9 / 15.0 | 2.57 / 3.13 | 4.71 / 5.79 | 1.77 / 2.13 |
| stability_k_mismatch, worst of 20 samples | ≥ 1.0001 | 5.11 / 6.44 | 12.7 / 14.7 | 2.49 / 3.00 | 4.59 / 5.60 | 1.67 / 2.02 |
| stability_mu, smallest mu 1 to 200 GHz | ≥ 1.0001 | 1.202 / 1.048 | 1.073 / 1.049 | 1.262 / 1.107 | 1.200 / 1.043 | 1.184 / 1.082 |
| stability_mu_mismatch, worst of 20 samples | ≥ 1.0001 | 1.201 / 1.048 | 1.072 / 1.049 | 1.258 / 1.106 | 1.200 / 1.043 | 1.184 / 1.082 |
| stage_stability, smallest mu of both stage placements in place (`signoff/stage.toml`, single-ended) | ≥ 1.0001 | 1.291 | 1.355 | 1.147 | 1.280 | 1.214 |
| supply_power (mW), 20 samples | ≤ 40 | 23.42 to 28.20 / 23.27 to 28.06 | | | | |
| standby_current at 125 C (uA) | ≤ 5 | 0.81 / 0.81 | 0.37 / 0.37 | 2.04 / 2.04 | 0.37 / 0.37 | 2.04 / 2.04 |
| wakeup (ns) | ≤ 200 | 66.9 / 66.9 | 77.4 / 77.4 | 61.7 / 61.8 | 78.2 / 78.1 | 67.6 / 67.6 |
| startup, worst stage current error (%) | ≤ 2 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| function_typical, tone gain (dB), 20 samples | ≥ 12 | 20.77 to 21.98 / 20.53 to 21.86 | | | | |
| function, tone gain (dB) | ≥ 12 | 21.41 / 21.26 | 14.24 / 13.75 | 27.65 / 27.66 | 18.00 / 17.74 | 27.12 / 26.85 |
| model_agreement, model against transistors at 79 GHz (dB) | ≤ 1 | 0.030 / 0.023 | 0.141 / 0.102 | 0.013 / 0.060 | 0.084 / 0.036 | 0.004 / 0.042 |
| model_agreement_76ghz, at 76 GHz (dB), own row | ≤ 1 | 0.003 / 0.041 | 0.098 / 0.071 | 0.032 / 0.075 | 0.049 / 0.009 | 0.020 / 0.052 |
| model_agreement_81ghz, at 81 GHz (dB), own row | ≤ 1 | 0.047 / 0.014 | 0.168 / 0.120 | 0.002 / 0.054 | 0.106 / 0.052 | 0.005 / 0.038 |
| model_gain, the model's gain at 79 GHz (dB), own row | ≥ 12 | 21.49 / 21.31 | 14.43 / 13.95 | 27.70 / 27.68 | 18.14 / 17.86 | 27.19 / 26.91 |
| noise_figure_stretch (dB), stretch | ≤ 6 | 4.39 / 4.40 | 6.56 / 6.57 (both missed) | 3.04 / 3.04 | 4.28 / 4.29 | 2.97 / 2.97 |
| compression_stretch, input 1 dB compression from the model (dBm), stretch | ≥ -30 | -19.09 / -19.36 | -13.19 / -13.48 | -24.40 / -25.08 | -20.07 / -20.04 | -24.69 / -25.06 |

The differential variant's own rows, in `signoff/caurix_diff.toml`, from the same run. Balance and rejection come from the output node voltages against `vss` with `rfin` driven, over 76 to 81 GHz, as the worst of three common-mode loads with the differential mode in 100 ohm: 25 ohm (the probe station), open (a Gilbert pair on its tail) and 20 fF from each output to `vss` (a Gilbert pair's input), each with `cm` tied and open:

| own row | limit | typical | slow | fast | slow_cold | fast_slow_rc |
| --- | --- | --- | --- | --- | --- | --- |
| amplitude_balance, abs(20 log abs(V_p / V_n)) (dB) | ≤ 1 | 0.36 | 0.59 | 0.79 | 0.61 | 0.64 |
| amplitude_balance_mismatch, worst of 20 samples (dB) | ≤ 1 | | 0.67 | 0.85 | | |
| phase_balance, abs(180° − abs(arg(V_p / V_n))) (degrees) | ≤ 10 | 4.07 | 1.83 | 7.56 | 2.92 | 2.90 |
| phase_balance_mismatch, worst of 20 samples (degrees) | ≤ 10 | | 1.87 | 7.66 | | |
| common_mode_rejection, smallest abs(V_p − V_n) / abs(V_p + V_n) (dB) | ≥ 20 | 28.7 | 29.1 | 22.0 | 28.2 | 27.8 |
| common_mode_stability, smallest mu from `rfin` to the common-mode output, Γd swept | ≥ 1.0001 | 1.182 | 1.165 | 1.208 | 1.170 | 1.173 |
| output_match, largest Sdd22 (dB) | ≤ -10 | -18.1 | -11.0 | -17.0 | -15.4 | -14.8 |

Each load's own figures from the same run, amplitude balance (dB), phase balance (degrees) and rejection (dB), the worst of `cm` tied and open:

| corner | 25 ohm | open | 20 fF a side |
| --- | --- | --- | --- |
| typical | 0.32, 3.77, 29.6 | 0.35, 4.06, 28.7 | 0.36, 3.53, 30.2 |
| slow | 0.56, 1.68, 29.8 | 0.59, 1.83, 29.1 | 0.54, 1.80, 29.2 |
| fast | 0.39, 7.31, 23.5 | 0.79, 7.56, 22.0 | 0.45, 6.46, 24.2 |
| slow_cold | 0.59, 1.49, 29.1 | 0.61, 1.73, 28.4 | 0.52, 2.92, 28.2 |
| fast_slow_rc | 0.61, 1.52, 28.8 | 0.64, 1.66, 28.1 | 0.55, 2.90, 27.8 |

The load now moves the balance by at most 0.4 dB and 1.4°, because the common-mode trap holds the outputs' common mode in the band; before it, into an open common mode the phase balance read 15 to 21° and with 20 fF a side the outputs were not balanced at all. Fast has least margin, 7.56° and 22.0 dB, because the kit's fast capacitors tune the trap about 4 GHz above the band's centre. Mismatch hardly moves the balance, because it moves the stages ahead of the balun, which feed both outputs alike. The balance figures meet the plan's targets at typical (0.5 dB and 5°). The swept terminations find no mode that the matched reduction hides: the variant's smallest mu with the common-mode termination swept equals the matched one, and both fall at 200 GHz, where the trap's capacitors shunt the outputs (1.043 at slow_cold, under the plan's 1.1 target at fast_slow_rc with 1.082; `doc/failures.rst`, Differential mu at 200 GHz with the trap). The trap costs the variant 0.46 dB of slow gain against the balun before it, so its slow gain, 13.24 dB, is 0.42 dB under the single-ended one and under the plan's 13.5 dB budget; the row's limit is 12 dB.

`make balun_sweep` moved the transformer's coupling over 0.6 to 0.75 and both its computed capacitances by ±30% at typical and fast_slow_rc, and every limit held in its 24 runs: amplitude balance at most 0.94 dB, phase balance 7.99° and rejection at least 21.8 dB, all at k 0.6 with both capacitances 1.3 times at fast_slow_rc, and stage 2's mu in place at least 1.036 (k 0.6). Its table is in `doc/design_review.rst`. At fast it fails: at k 0.6 the phase balance misses its limit, with the interwinding capacitance 1.3 times the rejection does, at k 0.6 and 0.65 with both capacitances 1.3 times both do, and at k 0.75 with both 1.3 times the amplitude balance does (the sweep's script run at fast, with the k 0.65 and 0.75 cases added, on the circuit of commit cd11078, extracted core and gain stage).

Both variants hold K of at least 1.1 at fast and fast_slow_rc before mismatch (single-ended 2.57 and 1.77, differential 3.13 and 2.13), and mu of at least 1.1 but for the variant at fast_slow_rc (single-ended 1.262 and 1.184, differential 1.107 and 1.082). We also hold each stage's own K and mu, with its neighbours in place, above 1 in every sample at the two fast corners, because a loop around one stage need not reach the ports. These are rows of our own in both configurations, so in `caurix_lna_diff` stage 3 is held with the balun as its load. The same run gave, nominal and worst of 20 samples, single-ended / differential:

| stage | K, fast | mu, fast | K, fast_slow_rc | mu, fast_slow_rc |
| --- | --- | --- | --- | --- |
| 1, nominal | 2.343 / 2.348 | 1.190 / 1.162 | 2.377 / 2.380 | 1.199 / 1.169 |
| 1, worst sample | 2.051 / 2.207 | 1.170 / 1.146 | 2.256 / 2.215 | 1.176 / 1.153 |
| 2, nominal | 1.516 / 2.050 | 1.226 / 1.216 | 2.087 / 1.772 | 1.214 / 1.111 |
| 2, worst sample | 1.304 / 1.954 | 1.211 / 1.201 | 1.987 / 1.528 | 1.174 / 1.091 |
| 3, nominal | 1.249 / 1.794 | 1.147 / 1.224 | 1.435 / 1.387 | 1.240 / 1.212 |
| 3, worst sample | 1.150 / 1.757 | 1.105 / 1.212 | 1.216 / 1.133 | 1.175 / 1.200 |

In the differential variant stage 2 has least margin: mu 1.111 in place at fast_slow_rc and 1.091 in its worst sample, up from 1.085 and 1.066 with the balun before the trap. The balun's primary sets Q3's collector load below the band, and a smaller primary with more gain took stage 2 under 1 (`doc/failures.rst`, Stage 2 unstable with a small balun primary). Single-ended, stage 3's worst sample at fast fell from mu 1.122 to 1.105 in this landing, with the wider supply feeds.

Six planted faults, each a patch applied to a copy, were caught. The start-up fault (`tests/faults/startup_sense_gate.patch`) left the core's bias dead at every corner on the core's own start-up bench in `signoff/core.toml`, which printed no current. The stage-bias fault (`tests/faults/stage_bias.patch`, stage 2's source cut from 27 fingers to 7 in the schematic and the layout) failed the gain row (9.80 dB at slow) and, as a second entry, the model's own gain row (10.61 dB at slow), because the model is fitted to the transistors under the fault. The balun fault (`tests/faults/balun_balance.patch`, the trap's capacitor at `outn` drawn at half the area of its twin) failed the differential variant's amplitude balance at every corner (6.02 to 6.47 dB). The core's layout fault (`tests/faults/core_mirror_swap.patch`) failed LVS in the core's run, and the stage's (`tests/faults/stage_kelvin_short.patch`, the reference's emitter line joined to the emitter band inside the cell) failed LVS in the stage's run.

Stage currents at the collector feeds and the PTAT voltage, from the operating point of the same run's single-ended `sparam` bench; the differential variant's differ by at most 0.002 mA. Ic1 before Q1's reference got its own emitter line (`.ci/run` at commit 378f334) is beside it. No run saw the drop on the old shared return, so the simulated Ic1 moved by about 1% only; the shift of about 15% that the line takes away in silicon was worked by hand (`doc/design_review.rst`, M3):

| corner | Ic1 (mA) | Ic1 before (mA) | Ic2 (mA) | Ic3 (mA) | PTAT voltage (mV) |
| --- | --- | --- | --- | --- | --- |
| typical | 4.32 | 4.28 | 6.44 | 6.45 | 55.5 |
| slow | 4.74 | 4.70 | 7.00 | 7.00 | 74.8 |
| fast | 3.98 | 3.93 | 5.98 | 5.99 | 42.6 |
| slow_cold | 2.81 | 2.79 | 4.17 | 4.18 | 42.2 |
| fast_slow_rc | 3.31 | 3.28 | 4.98 | 4.98 | 42.6 |

Over mismatch, `make spread` (20 samples at each corner, run on 2026-12-23 at commit 694ad49, with the core extracted and the stages as schematic) gives these sigmas, each relative to the mean of its samples. We have not run it again with the stage drawn, which draws its samples anew:

| corner | Ic1 | Ic2 | Ic3 | PTAT voltage, so I0 |
| --- | --- | --- | --- | --- |
| typical | 7.15% | 7.48% | 6.77% | 3.33% |
| slow | 6.46% | 6.62% | 6.03% | 3.33% |
| fast | 7.43% | 7.84% | 7.11% | 3.31% |
| slow_cold | 7.27% | 7.68% | 6.91% | 3.40% |
| fast_slow_rc | 7.46% | 7.90% | 7.14% | 3.30% |

The PTAT voltage is I0 times the PTAT resistor, a 2 by 6.9 um `rppd` whose own mismatch we leave out. The area draws of a stage's eight devices against its two-device reference give a ratio sigma of 7.9%, and I0 adds about 3% to every stage, so we expect about 8.5%. Twenty samples measure a sigma only to about ±16% of itself.

Drawing stages 2 and 3 changed the figures as below, from the CI run at commit 694ad49 (core extracted, stages schematic with 3 fF of wiring at base and collector and no leads) to the CI run at commit 266a378 (both blocks extracted, with their leads and wiring estimates). In between, the resistors across the interstage feed inductors went from 84 and 100 ohm to about 230 ohm, because the drawn stages had cost 2.1 dB of slow gain (12.22 dB at slow with the old resistors, `signoff sim sparam` while designing; `doc/failures.rst`, Slow gain near its limit with the stages drawn), so the shift below is the drawing and that retune together:

| figure | typical: stages schematic | drawn | shift | worst corner | stages schematic | drawn | shift |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain, smallest S21 (dB) | 21.84 | 20.85 | -0.99 | slow | 14.35 | 13.66 | -0.69 |
| input match, largest S11 (dB) | -17.50 | -16.26 | +1.24 | slow | -16.05 | -14.93 | +1.12 |
| NF at 79 GHz (dB) | 4.54 | 4.39 | -0.15 | slow | 6.84 | 6.56 | -0.28 |
| smallest K | 5.09 | 5.21 | +0.12 | fast_slow_rc | 1.80 | 1.77 | -0.03 |
| smallest mu | 1.202 | 1.202 | 0.000 | slow | 1.098 | 1.073 | -0.025 |
| stage 1 mu in place, fast | | | | fast | 1.127 | 1.190 | +0.063 |
| stage 2 mu in place, fast_slow_rc | | | | fast_slow_rc | 1.135 | 1.214 | +0.079 |
| stage 3 mu in place, fast | | | | fast | 1.201 | 1.161 | -0.040 |
| wake-up (ns) | 66.95 | 66.85 | -0.10 | slow_cold | 78.22 | 78.22 | 0.00 |

The stages' K in place fell most: stage 3's at fast from 1.38 to 1.28 and stage 2's from 2.13 to 1.55, because the raised feed resistors damp less below the band. The noise figure fell because stage 2 now gains more behind stage 1.

`make shift` runs `sparam`, `noise`, `stability` and `wakeup` at the five corners without samples, once with every block as schematic and once extracted, and prints each row's figure on both. We have not run it with the stage drawn.

The noise figure depends on Q1's base wiring. With the frame's 0.54 ohm at `b1` set to 1 mohm, NF reads 4.45 dB at typical and 6.69 dB at slow, and with the 4.3 ohm in effect of the 0.16 um base rows drawn before, 5.19 and 7.82 dB (`signoff sim noise` on copies of commit 694ad49 with that one value changed). The 1.6 um rows saved 0.64 dB at typical and 0.98 dB at slow.

The gain spans 13.7 dB (slow) to 27.1 dB (fast) single-ended and 13.2 to 27.2 dB differential. Most of that spread is the devices' own speed over process and temperature: `make stage_sweep` moved each stage's current by ±20% and the in-band gain at typical by only -0.65 to +0.46 dB (`doc/design_review.rst`, Stage-current sweep). The slow gains, 13.66 and 13.24 dB, meet the 12 dB row. A fourth stage is not built: it would add about 8 mW and a bond-wire loop near 32 GHz for gain the specification does not ask for, and a four-stage first cut oscillated through the bond wire (`doc/failures.rst`, Four stages through the bond wire).

The model's collector knee is fitted at each corner from collector-voltage sweeps of each stage's transistors in the model bench; in this run it came to 12.8 ohm for stages 2 and 3 at typical, 11.3 at fast and 15.2 at slow_cold. `make compression` drives each variant's transistor amplifier at its model's IP1dB at the five corners and requires between 0.5 and 1.5 dB of compression there. Its run on 2026-12-24, on the circuit of commit a4230cb and the model of commit 0f27d48, gave, single-ended / differential:

| corner | model's IP1dB (dBm) | transistor compression there (dB) | result |
| --- | --- | --- | --- |
| typical | -19.09 / -19.36 | 0.73 / 0.66 | within the window |
| slow | -13.19 / -13.48 | 0.82 / 0.68 | within the window |
| fast | -24.40 / -25.08 | 0.71 / 0.58 | within the window |
| slow_cold | -20.07 / -20.04 | 0.72 / 0.70 | within the window |
| fast_slow_rc | -24.69 / -25.06 | 0.76 / 0.65 | within the window |

Q1 sizing at 79 GHz from `make stage1_match`, run on 2026-12-23 on a fresh clone of commit 266a378. The bench simulates the schematic core and stages (Q1 of eight unit devices, stub 130 pH) with the frame's leads and wiring estimates, without the blocks' extracted wiring, so its NF and S11 differ from the rows above:

| figure | typical | slow |
| --- | --- | --- |
| NFmin (dB) | 2.93 | 5.10 |
| Rn (ohm) | 24.5 | 42.3 |
| Γopt at Q1's base | 0.387 ∠ 99.2° | 0.388 ∠ 112.9° |
| loaded Γin at Q1's base | 0.545 ∠ -136.3° | 0.564 ∠ -137.6° |
| VSWR circle of Γopt about the stub's source | 2.27 | 1.79 |
| NF at the chosen stub (dB) | 4.37 | 6.38 |
| S11 at 79 GHz, at the chosen stub (dB) | -47.5 | -27.6 |

`make crossings` runs the short benches of both variants once at four crossings that the locked corners leave out (fast devices hot at 1.14 V and at 1.26 V, slow devices with fast passives hot and cold), each with the inductor law of its devices' edge. Its results, and those of `make stage_sweep` and `make balun_sweep`, are in `doc/design_review.rst`.

## Design

The input pad and its shunt inductor `L_pad` (58 pH) look like 50 ohm at 79 GHz. `L_pad` returns to ground through 50 ohm in parallel with a capacitor bank, so the port stays resistive below 10 GHz and mu keeps its margin there. After a 0.11 pF DC block, one shunt stub `L_stub1` (130 pH) at Q1's base sets the source admittance. We sized Q1 by the method of Gilreath, Jain and Heydari ("A W-band LNA in 0.18-um SiGe BiCMOS", Section II), with Q1 loaded by its real interstage and stage 2: first the current density for the lowest NFmin, then the emitter count, so that the optimum source reflection coefficient lies inside a constant-VSWR circle near 2.5:1 while the unmatched input lies on the same conductance circle. We placed the pad inductor and the stub about 0.15 dB of NF away from the lowest NF that our sweeps of the extracted amplifier found, so S11 keeps 4 dB of margin in every mismatch sample. `benches/stage1_match.sp` prints the numbers (`make stage1_match`).

Between stages a T network matches each collector to the next base. The collector is fed through a shunt inductor to a supply node of its own, which has one 0.28 pF MIM unit (series resonant near 79 GHz), its own `rsil` feed and a series R-C damper. The next base is biased through a shunt inductor whose far end has the same unit and damper. No resistor carries collector current.

The stages have their most gain below the band, near 30 to 35 GHz, where a drawn spiral keeps a Q of 10 to 20. The damping is set for the whole range of inductor loss laws that the corners carry, so no stage relies on its inductors' loss there. Each return has one bypass unit and not a bank, so below the band the damper's resistor sets the return: 19 ohm at the stub, 33 ohm at the collector feeds of stages 1 and 2, 12 ohm at the base feeds and 60 ohm at the output feed, each into 3.9 to 4.7 pF. A resistor across each collector feed inductor (about 230 ohm at both interstages, 290 ohm at the output) trims the gain below the band; it was 84 to 100 ohm at the interstages until the drawn stages needed the in-band gain back, and the dampers now hold the stages there. `caurix_bypass` holds `vdd` at the macro with 5 pF, and 20 pF through 5 ohm against the bond wire's resonance with it near 2 GHz; without it `vdd` sat behind the 0.5 nH bond wire, and the stage feeds and bias sources closed a loop through it near 32 GHz (`doc/failures.rst`).

Every stage is eight unit npn13G2 (`Nx=1`), exactly as drawn, because the kit draws one area factor for each instance with a sigma of 10%. Each stage copies a reference of two unit devices (ratio 4), which drives the base through a ballast `R_b`, and a resistor of 4·R_b sits in the reference's own base lead, so both base-current drops cancel whatever beta is. The stage currents then spread with a sigma near 8.5% over mismatch (see Results).

The PTAT cell is a 2:16 pair of unit devices under a PMOS mirror, with I0 = VT ln 8 / R near 60 uA at typical. A PMOS copy of I0 feeds a degenerated NMOS mirror of equal 5 um fingers, which sinks about 125 uA from the stage gate line. The line's diode and the three stage sources all use 18 um fingers, and the diode's drain sits one unit resistor above its gate, so its drain voltage is near the sources'. Together these hold the ratio of Ic1 to I0 within 63 to 74 over the five corners, against 64 to 81 before, in an operating-point run of the schematic made while designing. With `en` low both gate lines go to `vdd`, the start-up is cut and NMOS switches pull every reference node, and so every base, to `vss`. No switch sits in series with a collector.

Every inductor is the lumped model `caurix_inductor` and every pad is `caurix_pad` (30 fF). The inductor has a Q of 15 at 79 GHz, and its Q at 34 GHz is the corner's `inductor_q_low`: 10 for a skin-effect law (Q rising with frequency), 15 for a flat law and 20 for a spiral whose Q peaks below the band. It is built from a DC resistance, a skin-effect ladder of two R ∥ L sections, a parallel loss and a winding capacitance, with the coefficients of the three laws blended linearly, and its inductance at 79 GHz is its value. Every deck sets `inductor_q_low` from its corner; the file has no default, because a `.param` in it would come after the corner's and win, so a deck without it stops with an undefined parameter (`doc/failures.rst`, No default law in the inductor file). Capacitors are the kit's `cap_rfcmim`, resistors `rppd` or `rsil`, and each RF net outside the core carries an estimated wire capacitance. Q1's base, collector and emitter reach the networks through estimated leads of 6, 6 and 2 pH, because the extraction gives no inductance, and through the wiring resistance the extraction does not give either, estimated from the drawn widths and lengths with the eight cells fed in parallel: 0.54 ohm at `b1`, 1.9 ohm at `c1` and 0.025 ohm at `e1`. Q1's reference returns its emitters on the core's own pin `er1`, and the frame joins it to Q1's emitter node through 0.11 and 0.01 ohm, so the reference copies Q1's emitter potential and not that of a shared `vss` rail (Kelvin). `caurix_stage` has the same pin `er`, and the frame gives each placement its own leads and wiring estimates in the same way: 6, 6 and 2 pH, 0.56 ohm at `b`, 0.98 ohm at `c`, 0.015 ohm at `e` and 0.079 ohm along the reference line to `er`. Each stage's base and collector also carry 4 fF for the route from the block to its network. The networks' own node capacitances stay, but those that stood for the stages' wiring went when the stages were drawn.

Each bench reads a stage's current at the series inductor of its collector feed and the PTAT voltage at the core's net `ptat`, so the same probes read the schematic and the extracted core.

### Differential output

`caurix_lna_diff` places the same input network, core, stages, interstages and supply bypass as `caurix_lna` (`spice/caurix_amp_diff.spice`), and `caurix_balun` takes the place of the output T network and Q3's collector feed. Q3's collector reaches the primary through 4 pH of wire. The primary returns to a supply node of its own, bypassed like the other feeds (one 0.28 pF unit, a 6.4 ohm `rsil` feed from `vdd`, 60 ohm into 3.9 pF), so Q3's current flows through the primary and no resistor carries it. About 220 ohm of `rppd` across the primary sets the output match and damps Q3's collector below the band.

`caurix_transformer` is a lumped model of a stacked pair whose values come from its drawn geometry: a primary of one 4 um turn of TopMetal2, 36 um across, lying over the 2 um gap between the two 4 um turns of a TopMetal1 secondary, 39 um across, with its centre tap. Each winding's inductance comes from the current-sheet formula for a square spiral ("Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits 1999, the current-sheet expression): 72.3 pH and 173.1 pH. The capacitances come from the kit's Magic extraction coefficients. Between the windings the primary covers the gap and 1 um of each turn beside it, so 12.965 aF/um² over 2 um, 44.735 aF/um at both its edges and 33.071 aF/um at both TopMetal1 edges under it, along its 128 um, give 23.2 fF, of which the plate term is only 3.3 fF. The secondary's 232 um of TopMetal1 give 22.6 fF to the substrate. The capacitance between the windings is split between their two ends, so the model is unbalanced as a drawn transformer is, and the substrate capacitance is spread over the secondary's ends and centre tap. The coupling is stated, not computed: stacked windings of this size and about 2.5:1 inductance, 2.8 um apart, couple at 0.65 to 0.7, and the primary over the gap links both turns, so we take 0.7. `tests/cases/transformer_geometry.sp` reads the four values back against the hand figures. Each winding follows `caurix_inductor`'s loss law (Q 15 at 79 GHz and the corner's Q at 34 GHz). ngspice's K element does not reach inductors inside subcircuit instances, so the windings are written out with the inductor's law coefficients and only their main inductances are coupled, with the factor set so that the whole windings couple by 0.7 at 79 GHz. The small primary leaves enough of the secondary's load on Q3 below the band to hold stage 2 in place at fast_slow_rc; a 50 pH primary with a 150 pH secondary gave 0.75 dB more slow gain but stage 2 mu 0.97 (`doc/failures.rst`, Stage 2 unstable with a small balun primary).

The capacitance between the windings feeds the secondary a common-mode current, set by the primary's mean voltage, half the collector's swing, so no placement of the windings' ends removes it. Into the probe station's 25 ohm common-mode load the first balun balanced only with a trim capacitor tuned against an assumed 12 fF, and into an open common mode, as a Gilbert pair on its tail presents, or 20 fF a side, as its input presents, the outputs were not balanced at all. A common-mode trap at the outputs now holds the common mode in the band whatever the load: a 30 fF `cmim` from `outp` and from `outn` to one node, and 65 pH from that node to `vss`, series resonant near 80 GHz. The differential mode sees each capacitor as 30 fF to ground, which the 173 pH secondary tunes out. A small inductor keeps the trap's loss low and its pole against the secondary's halves far below the band, because a first trap of 2 x 14 fF and 135 pH moved from 0.97 to 1.5 dB of imbalance with a 10% change of its capacitors (`doc/failures.rst`, Common-mode trap too sharp with a large inductor). The trap's capacitors shunt the outputs at 200 GHz, so the smallest mu of the differential two-port falls to about 1.04 at the top of the stability sweep (`doc/failures.rst`, Differential mu at 200 GHz with the trap). The centre tap is bypassed on the macro by one 0.28 pF unit, with 30 ohm into 3.9 pF as its damper, and reaches `cm` through 0.1 ohm, so the common mode sees an RF ground there whether the mixer ties `cm` or leaves it open through its bias. Each output line is 52 ohm of `rsil` in parallel with one 0.28 pF unit, which is a short in the band, so the differential port stays resistive below about 10 GHz, where the secondary alone would short it; each output pin carries 3 fF of wiring.

Every bench of the variant (`benches/diff/`) is a three-port `.sp` or transient run with 50 ohm at `rfin` and at each output. `benches/lib/mixed.inc` forms the mixed-mode parameters from the three-port S-matrix, and `benches/lib/differential.inc` reads the differential gain Sds21, S11 and Sdd22 from them. The balance and the common-mode rejection come from the output node voltages against `vss` with `rfin` driven from 50 ohm, in three `ac` runs with 100 ohm across the outputs and the common mode in 25 ohm, open, and with 20 fF from each output to `vss`; `benches/lib/balance.inc` reads each load's amplitude balance, phase balance and rejection abs(V_p − V_n) / abs(V_p + V_n) over 76 to 81 GHz, and `balance_worst.inc` prints the worst over the loads. `benches/lib/kmu_swept.inc` reduces the three-port to the differential two-port with the common-mode termination swept over 16 points of the unit circle and matched, and to the common-mode two-port with the differential termination swept, and the sparam and stability benches run every figure with `cm` tied to `vss` and open at RF. The function bench reads its tone across the 100 ohm pair, and the power bench's oscillation check takes the larger of the two outputs. The model bench (`tclsh model/characterise.tcl diff`) fits the same three model stages and places them with the same balun (`model/caurix_lna_diff_model.spice`).

The transformer and the balun are lumped models and are not drawn. `make touchstone` writes the variant's three-port file, `build/touchstone/caurix_diff_CORNER.s3p` (ports `rfin`, `outp`, `outn`, 50 ohm each, `cm` tied to `vss`), and the datasheet has its section with plots of the differential gain, the balance and the common-mode rejection.

### Layout

`layout/core.tcl` draws the core (101.8 by 76.9 um) from the kit's generators, with every npn13G2 taken from the kit's one-emitter cell. Q1 is a 2 by 4 block whose collectors rise to a metal5 bar that leaves at the left edge, while its base strips join at the far end, next to its reference pair, so b1 and c1 never cross (0.26 fF between them in the extraction at commit 4b63a18). Pin b1 therefore sits inside the core, at its reference pair, and is reached from above, as are the pins ib2 and ib3 on their sources' drain straps. Every route that carries more than 0.5 mA is sized for the process specification's current densities at the hottest and fastest crossing (`doc/design_review.rst`, Current density in the drawn core). Q1's base rows are 1.6 um wide, and its reference's emitters leave on a line of their own to `er1`. The drops left along the routes that set a copy ratio are under 0.25 mV at the hottest crossing, by hand from the drawn geometry (`doc/design_review.rst`, Drops inside the drawn core). The PTAT pair is a 3 by 6 array whose two centroids coincide, with the two 1x cells in the middle columns of the middle row, where a gradient from Q1's heat weighs least, and a dummy device at each end of its three rows (base, collector and emitter at `vss`). The stage gate line's diode and the three stage sources are one interdigitated PMOS array of 74 fingers on one gate line: each drain stripe belongs to one device, the stripes spread evenly along the array, and each device's centroid lies within 1.1 um of the array's middle. The PTAT mirror and the I0 copy are one 12-finger array in the order copy, mpa, mpb, copy, mpb, mpa, copy. The NMOS mirror is not interdigitated, because its two devices share no terminal but the gate: each has its own source degeneration. `make layout` writes `build/layout/caurix_core.gds`.

`layout/stage.tcl` draws the gain stage (31.5 by 21.3 um) the same way, and the two scripts share the small file of drawing procedures `layout/draw.tcl`. Its eight devices are a 2 by 4 block with their collectors rising to a metal5 bar that leaves on the left, its base rows joined by a bar on the right, and its two reference devices above the middle columns. Their emitters leave on a 3 um line of their own down a gap in the top emitter band to `er`, beside `e` at the top of the emitter spine. The middle columns stand 3 um further apart than Q1's to make room for the spine and that line, and each collector column has twelve vias a layer, because the stage carries up to 10.3 mA (`doc/design_review.rst`, The drawn gain stage). The ballast resistors hang beside the reference pair with `ib` and `nb`. `signoff/stage.toml` judges the stage alone: zero DRC errors, an LVS match, and `stage_stability`, the smallest mu of both placements in place at the five corners, with the extracted core around it. `doc/plots/core.png` and `doc/plots/stage.png` show both blocks.

## Use

Two commands do all the set-up and checking on a fresh clone:

| command | what it does |
| --- | --- |
| `make` | runs every bench of both variants at the typical corner without mismatch samples through `signoff sim`, eight at a time with one ngspice thread each, the model benches included, and prints each bench's figures as it ends, naming what they came from, then one summary line of benches run, rows met and rows missed (a few minutes); the differential variant's benches are named `diff_BENCH` |
| `make samples` | runs the single-ended benches with mismatch rows (`function`, `power`, `stability`, `sparam`) with their 20 samples at typical |
| `make test` | compiles the model, runs the tests of the measurement code, the inductor and the transformer, and of the model fit (`tests/run.tcl`, `tests/model.tcl`), draws the core and the gain stage, runs `signoff run` on `signoff/caurix.toml`, `signoff/caurix_diff.toml`, `signoff/core.toml` and `signoff/stage.toml`, then prints `signoff/pending`, after a failed sign-off too |
| `make layout` | draws the core and the gain stage into `build/layout/` |
| `make stage1_match` | the Q1 sizing bench at typical and slow |
| `make crossings` | the short benches of both variants once at the crossings outside the locked corners, every row printed as met, missed or not measured (a few minutes, outside CI) |
| `make stage_sweep` | S11, NF, gain, K, mu and each stage's K and mu in place with one stage's collector current at 80% and 120% of nominal, both variants, at typical and fast_slow_rc (a few minutes, outside CI) |
| `make balun_sweep` | the differential variant with the transformer's coupling at 0.6 to 0.75 and its two capacitances at 0.7 and 1.3 times the computed values, at typical and fast_slow_rc: gain, balance, rejection and stage 2's mu in place (a few minutes, outside CI) |
| `make model` | compiles the Verilog-A stage with OpenVAF into `build/model/` |
| `make shift` | runs `sparam`, `noise`, `stability` and `wakeup` at the five corners on the schematic and on the extracted core, and prints each row's figure on both (under a minute on 8 cores, outside CI) |
| `make spread` | runs `sparam` with 20 mismatch samples at each corner and prints the sigma of each stage current and the PTAT voltage (under a minute, outside CI) |
| `make compression` | drives each variant's transistor amplifier at its model's IP1dB at the five corners and requires 0.5 to 1.5 dB of compression (outside CI) |
| `make plots` | redraws `doc/plots/` from `signoff sim` runs of both variants and the drawn blocks; it needs gnuplot (`apt-get install gnuplot-nox`) and stops if it is missing |
| `make touchstone` | writes `build/touchstone/caurix_CORNER.s2p` and the differential variant's three-port `build/touchstone/caurix_diff_CORNER.s3p` (ports `rfin`, `outp`, `outn`, `cm` tied), 1 to 200 GHz in 0.1 GHz steps, for system simulation; each header names the variant, the corner, its inductor law and the ports |

`make` took 117 s on 8 cores for the 19 benches of both variants, run on 2026-12-24 in the working tree of commit 0f27d48 with the model already compiled, printing each bench as it ended and then `summary: 19 benches run, 0 failed, 36 rows met, 0 missed`; the two model benches end last.

The project needs `signoff`, the sign-off command of this design flow, with ngspice 45, Magic, OpenVAF, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs gnuplot and the KLayout Python module under `$PYTHON_EXE`. The last line `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses and calls `make test`.

## Files

| path | contents |
| --- | --- |
| `spice/` | one subcircuit a file, hand-written |
| `benches/` | ngspice decks, one for each bench of the limits, `core_startup.sp` for the core alone, `stage1_match.sp`, `compression.sp`, the stage-current sweep's decks (`sweep_*`), and the crossings configurations of both variants; `benches/diff/` the differential variant's three-port decks |
| `benches/lib/` | measurement code that the decks include |
| `layout/` | the Magic scripts of the core and the gain stage, and their shared drawing procedures |
| `tests/` | tests of the measurement code (the mixed-mode, balance and swept-termination code too), the inductor and the transformer, the model fit, planted faults |
| `signoff/` | sign-off configurations of both amplifier variants, the core and the gain stage, locked limits, pending list |
| `model/` | the Verilog-A stage, the model amplifier of each variant and the model stages they share, the characterisation bench and the compression check |
| `scripts/` | Tcl for the results table, scratch runs, plots, Touchstone files, the crossings and the stage-current and balun sweeps |
| `doc/` | datasheet, design review, design failures, plots (`doc/plots/`, generated by `scripts/plots.tcl`) |
