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

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit 5319bd1, at the corners tt, ss and ff, which ended SIGNOFF OPEN (13 of 24 items of the specification passed) with every open row listed in `signoff/pending`. The doubled wire loads (ss_wires and ff_wires) run outside CI from `make margins`, and `doc/margins.rst` tables how each row moves there. Its run of a372f2b, made on its own after the sign-off run and with the same circuits, logic and model, meets every built row at both corners (the model's relock after the phase step within 7.2% at ss_wires and 8.2% at ff_wires, the cold start at 1.98 us with no code change at both), and lists the rows not built yet. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes and a phase error of 60 to 66 degrees (lock_typical at tt, lock at every corner; at most 100 ns, code held in the last 20 ns before the phase step at 45 ns) | met: tt 6.9 ns (band 2 code 172 held, parked_error_lsb +0.40), ss 17.6 ns (band 1 code 289 held, -0.55), ff 4.5 ns (band 3 code 199 held, +0.16) | schematic | sign-off run, bench loop |
| Model against transistors, relock time constant after a 45 degree phase step (model_phase_step, within 20%) | met: tt 1.2%, ss 9.2%, ff 9.8% | schematic and model | sign-off run, bench loop |
| Model against transistors, static phase change after a 0.2% frequency step (model_frequency_step, within 20%) | met: tt 0.2%, ss 1.9%, ff 16.4% | schematic and model | sign-off run, bench loop |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | met: tt 71.7, ss 85.1, ff 60.9 MHz | schematic | sign-off run, bench blocks |
| Ring coverage, slowest band at code 0 / fastest band at code 511 (coverage_low, coverage_high) | met: tt 2.04 / 7.34, ss 1.95 / 5.72, ff 2.06 / 9.26 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands (band_overlap, at least 30%) | met: tt 69.6%, ss 62.1%, ff 71.4% | schematic | same |
| DAC step at the unary carries, band nearest 4.8 GHz, against the mean LSB of its half | 0.75 to 1.27 LSB at tt, 0.66 to 1.47 LSB at ss, 0.72 to 1.22 LSB at ff (LSB 4.90 MHz in the lower half and 2.88 in the upper at tt, 3.54 MHz in the lower half and 1.93 in the upper at ss, 5.58 MHz in the lower half and 3.54 in the upper at ff) | schematic | sign-off run, bench blocks |
| Free-running ring at the setting nearest 4.8 GHz, supply 10 mV up / down (design target under a quarter of the half lock range, about 10 MHz) | tt +82.3 / -82.8 MHz (band 2 code 172), ss +93.1 / -89.4 MHz (band 0 code 132), ff +69.5 / -69.6 MHz (band 3 code 199); not met, the resistor DAC's cells follow the supply (listed, supply_sensitivity) | schematic | sign-off run, bench ring |
| Injection pulse width at 4.8 GHz, rising / falling edge | tt 11.3 / 11.4 ps, ss 14.7 / 14.5 ps, ff 9.2 / 8.9 ps | schematic | sign-off run, bench blocks |
| Sampler decision zero after its pick, 4.8 GHz; worst offset over five seeds | 12.7 ps and 49.4 mV at tt, 16.2 ps and 57.2 mV at ss, 9.8 ps and 43.9 mV at ff (target 15 ps at ss) | schematic | sign-off run, bench blocks |
| Cold start at 1.6, 2.0 and 2.4 GHz with 48% duty, with the parameters fitted at the corner (cold_start, at most 5 us; code_hold, no change in 10 us; static_phase, at most 5 degrees) | tt 1.98 us, 0 code changes, 1.32 degrees; ss 1.98 us, 0 code changes, 1.71 degrees; ff 1.98 us, 0 code changes, 1.08 degrees (worst over the three clocks); cold_start, code_hold and static_phase met at every corner | model | sign-off run, bench blocks |
| Receiver, 200 mVppd at 2.4 GHz with 50 mV of common mode at 330 MHz, edge-time spread and duty distortion (design target 1 ps and 1%) | 1.89 ps and -0.46% at tt, 2.25 ps and -0.96% at ss, 2.25 ps and +0.40% at ff, at 20 to 29 uA, with first stages that sense both inputs (74.5 to 85.8 ps for the earlier receiver that sensed ckin_p alone); the 1 ps target is not met (listed, receiver_common_mode) | schematic | sign-off run, bench blocks |
| Logic bench, 17 cases around the model with the tt parameters and the Icarus reset test | every item passed (failures 0, logic_bench met), including the 7.2 GHz target at the top of band 0; reset_unknowns 0 (logic_unknowns met) | model, RTL | sign-off run, bench logic |
| Model closed loop from preset codes (tb/tb_loop.sv, default parameters) | 25 passed, 0 failed | model | `make test` |

`doc/lock_tt.png` shows the output phase of the tt loop run up to the phase step, drawn from this sign-off run's bench folder (`benches/plot_lock.py`). `doc/ring_tt.png` (the ring's tuning at tt, `benches/ring.py --kept`) and `doc/prc.png` (the phase response at tt, ss and ff, `benches/prc.py --compare`) are drawn from the sign-off run of 5d4fcbe, whose ring and phase-response figures this run repeats, and each names the run it comes from.

## CI budget

| Bench | Core-minutes a corner, sign-off run of 5319bd1 (tt / ss / ff) | Plan's budget |
|---|---|---|
| ring, with the supply steps | 3.1 / 3.4 / 3.0 | 4 |
| blocks, with the phase response, the model fit, the cold start and the receiver | 21.1 / 21.1 / 21.6 | 15 |
| loop, with the phase response at the preset and the model comparison | 16.1 / 15.5 / 16.9 | 35 |
| logic (no corners) | under 2 minutes of wall time | in the 30 below |
| trim, 5 seeds | not built | 10 |
| power (tt), logic and flow | not built | 30 |
| four faults on short benches | not built | 30 |

The whole `.ci/run` on a clean clone with an empty HOME took 16 min 47 s of wall time on 8 cores, run alone, so with the plan's 90 core-minutes for the trim, power, flow and fault runs still to come the whole specification would take about 30 minutes. The blocks bench stays over its budget (`signoff/pending`, ci_budget): its four phase-response runs took 10.9 to 12.2 core-minutes a corner and its ring table 5.3 to 6.0, where the same decks took 8.2 to 9.1 and 4.8 to 5.5 in the run of 66ade91 on this machine, so these figures move by about a quarter from run to run. A second clean-clone run, of d0b70f2 with the same benches and figures, took 18 min 20 s with ring 3.6 / 4.1 / 3.5, blocks 22.2 / 22.3 / 22.7 and loop 18.4 / 18.0 / 19.1 core-minutes, which puts the ring bench over its budget at ss in that run. Every bench prints the core-minutes of each of its decks (`core_minutes_DECK`).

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
