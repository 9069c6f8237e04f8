# suwquad

suwquad is the receive-side quadrature clock of a die-to-die link lane. It turns a forwarded clock of 1.6 to 2.4 GHz into four clocks at twice that rate, 90 degrees apart, for the 4:1 samplers of one lane (12.8 to 19.2 Gb/s). A pulse slimmer draws a pulse from both edges of the forwarded clock, and the pulse train injection-locks a two-stage pseudo-differential inverter ring through a switch across its I pair, so the ring locks with the pulse centred on an I crossing. A band capacitor bank and a 9-bit tuning DAC set the ring's free-running frequency. The logic keeps that frequency on the injection: a zero loop puts the sampler's decision zero on the ring's locked phase (a 6-bit offset trim and a 3-bit coarse delay of the injection), and pulse gating blanks the injection before some decisions so that they read the sign of the ring's own frequency error. The design is pre-layout, on the ASAP7 predictive low-threshold FinFET models at 0.7 V.

```
ckin_p/n -> rx --ck--+--> slimmer --inj, rel (2f)--> ring (I, Q) --> buffers --> ip in qp qn
                     |   ^   ^    |                 ^  ^   |  |          |
                     |   |   |    +--pick--> sampler (I: bb, Q: qpol)  |  +--> detector --> comparator
                     |   |   delay[2:0]       |     |  |   +--> div2 x3 --> cnt[2:0] (ckr)
                     |   skip                 v     |  band, dac (bank, dac, bias), band_t2 (boost)
                     +--> div2 --> div2 --> ckl (f/4) --> logic --> run, band, dac, offset, skip, delay
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit 66ade91, at the corners tt, ss and ff, which ended SIGNOFF OPEN with every open row listed in `signoff/pending`. Its figures equal those of the earlier clean-clone run of 5d4fcbe, since the commits between them changed no circuit, logic or model in the loop. The doubled wire loads (ss_wires and ff_wires) run outside CI from `make margins`, and `doc/margins.rst` tables how each row moves there. Its run of 5d4fcbe, made on its own, meets coverage, overlap, lock range, lock and the frequency step at both corners; the model's relock after the phase step is 65.8% off at ss_wires, and the model's 2.4 GHz cold start at ss_wires, whose target lies near the top of the fastest band, never settles its zero (`signoff/pending`). Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes and a phase error of 69 to 107 degrees (lock_typical at tt, lock at every corner; at most 100 ns, code held in the last 20 ns before the phase step at 45 ns) | met: tt 8.0 ns (band 2 code 172 held, parked_error_lsb +0.40), ss 18.0 ns (band 1 code 289 held, -0.55), ff 4.9 ns (band 3 code 199 held, +0.16) | schematic | sign-off run, bench loop |
| Model against transistors, relock time constant after a 45 degree phase step (model_phase_step, within 20%) | met: tt 2.9%, ss 10.4%, ff 10.5% | schematic and model | sign-off run, bench loop |
| Model against transistors, static phase change after a 0.2% frequency step (model_frequency_step, within 20%) | met: tt 2.2%, ss 1.2%, ff 17.1% | schematic and model | sign-off run, bench loop |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | met: tt 71.7, ss 85.1, ff 60.9 MHz | schematic | sign-off run, bench blocks |
| Ring coverage, slowest band at code 0 / fastest band at code 511 (coverage_low, coverage_high) | met: tt 2.04 / 7.34, ss 1.95 / 5.72, ff 2.06 / 9.26 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands (band_overlap, at least 30%) | met: tt 69.6%, ss 62.1%, ff 71.4% | schematic | same |
| DAC step at the unary carries, band nearest 4.8 GHz, against the mean LSB of its half | 0.75 to 1.27 LSB at tt, 0.66 to 1.47 LSB at ss, 0.72 to 1.22 LSB at ff (LSB 4.90 MHz in the lower half and 2.88 in the upper at tt, 3.54 MHz in the lower half and 1.93 in the upper at ss, 5.58 MHz in the lower half and 3.54 in the upper at ff) | schematic | sign-off run, bench blocks |
| Injection pulse width at 4.8 GHz, rising / falling edge | tt 10.6 / 10.6 ps, ss 13.6 / 13.7 ps, ff 8.6 / 8.5 ps | schematic | sign-off run, bench blocks |
| Sampler decision zero after its pick, 4.8 GHz; worst offset over five seeds | 12.7 ps and 49.4 mV at tt, 16.2 ps and 57.2 mV at ss, 9.8 ps and 43.9 mV at ff (target 15 ps at ss) | schematic | sign-off run, bench blocks |
| Cold start at 1.6, 2.0 and 2.4 GHz with 48% duty, with the parameters fitted at the corner (cold_start, at most 5 us; code_hold, no change in 10 us; static_phase, at most 5 degrees) | tt 3.27 us, 1 code change, 1.45 degrees; ss 2.00 us, 0 code changes, 1.83 degrees; ff 1.98 us, 0 code changes, 1.10 degrees (worst over the three clocks); cold_start and static_phase met at every corner, code_hold missed at tt (listed) | model | sign-off run, bench blocks |
| Receiver, 200 mVppd at 2.4 GHz with 50 mV of common mode at 330 MHz, edge-time spread and duty distortion (design target 1 ps and 1%) | 74.5 ps and 17.2% at tt, 81.7 ps and 16.4% at ss, 85.8 ps and 21.0% at ff, at 31 to 47 uA; the receiver senses ckin_p alone (listed, receiver_common_mode) | schematic | sign-off run, bench blocks |
| Logic bench, 17 cases around the model with the tt parameters and the Icarus reset test | 4 of 18 items missed (failures 4): the 2.0 GHz cold starts change their code once in the hold, reset during calibration likewise, and the zero never settles for a 7.2 GHz target at the top of band 0; reset_unknowns 0 (logic_unknowns met) | model, RTL | sign-off run, bench logic |
| Model closed loop from preset codes (tb/tb_loop.sv, default parameters) | 25 passed, 0 failed | model | `make test` |

`doc/lock_tt.png` shows the output phase of the tt loop run up to the phase step, `doc/ring_tt.png` the ring's tuning at tt and `doc/prc.png` the phase response at tt, ss and ff, each drawn from the sign-off run's bench folders (`benches/plot_lock.py`, `benches/ring.py --kept`, `benches/prc.py --compare`), and each names that run.

## CI budget

| Bench | Core-minutes a corner, sign-off run of 66ade91 (tt / ss / ff) | Plan's budget |
|---|---|---|
| ring | 2.2 / 2.5 / 2.2 | 4 |
| blocks, with the phase response, the model fit, the cold start and the receiver | 16.4 / 16.7 / 16.8 | 15 |
| loop, with the phase response at the preset and the model comparison | 13.4 / 13.1 / 14.2 | 35 |
| logic (no corners) | under 2 minutes of wall time | in the 30 below |
| trim, 5 seeds | not built | 10 |
| power (tt), logic and flow | not built | 30 |
| four faults on short benches | not built | 30 |

The whole `.ci/run` on a clean clone with an empty HOME took 13 min 56 s of wall time on 8 cores, run alone, so with the plan's 90 core-minutes for the trim, power, flow and fault runs still to come the whole specification would take about 25 minutes. The same benches took 2.2 to 2.6 times these core-minutes on the machine of the run of 5d4fcbe (32 min 59 s), so the blocks bench, whose four phase-response runs and ring table take 13.5 to 13.9 of its core-minutes, stays listed over its budget (`signoff/pending`, ci_budget), and every bench prints the core-minutes of each of its decks (`core_minutes_DECK`).

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The project also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, and the ASAP7 models under `$PDK_ROOT`.

## Use

Run the closed loop at the typical corner, printing its figures and writing `doc/lock_tt.png` (it first installs the Python packages that the benches import):

    make loop

Run the tests (the measurement scripts, the logic's unit and reset tests, the cold-start engines, the model's testbenches, and `signoff run` on the whole configuration beside them), as CI does:

    make test

Outside CI, `make margins` runs the doubled-wire corners (margins/suwquad_wires.toml) and writes `doc/margins.rst` from that run and the last sign-off run, and `make decks CORNER=ss` runs the receiver, divider, buffer, comparator and detector decks at one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `suwquad_analog.sp` joining them |
| rtl/ | the logic, one module a file, and the d_cosim wrapper |
| model/ | real-number models of the analog blocks |
| tb/ | testbenches around the model |
| benches/ | ngspice decks, the ring, blocks and loop benches, the ring's settled runs (`ringdeck.py`) and the measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| margins/ | the configuration of the doubled-wire corners |
| tests/ | tests of the measurement scripts and of the logic |
| doc/ | datasheet, design review, design failures, plots |
