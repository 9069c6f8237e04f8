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

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit ca0ef5c, at the corners tt, ss and ff, which ended SIGNOFF OPEN (12 of 24 items of the specification passed) with every open row listed in `signoff/pending`. The doubled wire loads (ss_wires and ff_wires) run outside CI from `make margins`, and `doc/margins.rst` tables how each row moves there, from the margins run of ca0ef5c made after the sign-off run in the same clone. That run meets every built row at both corners: coverage 1.96 / 5.20 GHz at ss_wires and 2.18 / 8.51 GHz at ff_wires with at least 61% overlap, no dead seed, the model's frequency step within 0.1% at ss_wires and 7.0% at ff_wires, and the cold start within 2.46 us with no code change. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

The later clean-clone run of 37b35e9, with the trims, the detector, the cold start over the range, the loss-of-lock flag, the jitter run and the buffer's centred duty trim, ended SIGNOFF OPEN with 16 of 24 items passed in 57 min 33 s of wall time, over the 40-minute target (`signoff/pending`, ci_budget). The run of 06ff64e before it, on the same cells and benches, gave the same figures and ended SIGNOFF FAIL on model_frequency_step at ss, which 37b35e9 lists in `signoff/pending` with its three recorded attempts. In that run: lock tt 4.64, ss 18.3, ff 5.78 ns (presets band 3 code 302, band 1 code 235, band 4 code 295); model_phase_step 3.47, 5.13 and 6.39%; model_frequency_step 8.94, 22.58 (missed) and 10.57%; deterministic_jitter (dj_pp_ps) 1.10 (I 0.92, Q 1.10), 0.87 (I 0.82, Q 0.87) and 1.05 ps (I 0.83, Q 1.05); lock_range 58.7, 69.6 and 47.5 MHz; coverage 2.25 / 7.47, 2.10 / 5.83 and 2.28 / 9.36 GHz with at least 62.6% overlap and no dead seed; cold start worst of 17 clocks 2.63 us (1600 MHz), 2.69 us (1700 MHz) and 2.99 us (1700 MHz) with no code change and static phase at most 1.17, 2.46 and 2.21 degrees; trimmed quadrature 0.51, 0.47 and 0.47 degrees with duty 49.42 to 50.49%, 49.22 to 50.53% and 49.54 to 50.37% (untrimmed 3.48, 4.72 and 3.77 degrees, 43.76 to 52.52%). All from the schematic except the cold start (model). Rows below that name an older run keep its figures.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes and a phase error of 54 to 68 degrees (lock_typical at tt, lock at every corner; at most 100 ns, code held in the last 20 ns before the phase step at 45 ns) | met: tt 4.8 ns (band 3 code 301 held, parked_error_lsb -0.39), ss 18.3 ns (band 1 code 234 held, +0.18), ff 5.8 ns (band 4 code 294 held, -0.23) | schematic | sign-off run, bench loop |
| Model against transistors, relock time constant after a 45 degree phase step (model_phase_step, within 20%) | met: tt 4.9%, ss 5.4%, ff 6.6% | schematic and model | sign-off run, bench loop |
| Model against transistors, static phase change after a 0.2% frequency step (model_frequency_step, within 20%) | tt 3.5% and ff 10.2%, met; ss 22.4%, missed, since the zero sits at the end of its fine trim there and the transistors' zero steps its coarse delay where the model's does not (listed, model_frequency_step, with three attempts in `doc/failures.rst`) | schematic and model | sign-off run, bench loop |
| Deterministic jitter at 4.8 GHz from a 48% duty forwarded clock (deterministic_jitter, at most 2 ps): the larger of the I and Q peak to peak of the differential rising crossings against fitted grids, over 202 cycles from 13 ns of a run that starts from the preset codes in the locked state (LOCKED_RESET: 4 pulses blanked every 8 ckl cycles, the zero held) at a step of 1 ps | tt 0.77 ps (I 0.59, Q 0.77), ss 0.77 ps (I 0.69, Q 0.77), ff 0.64 ps (I 0.43, Q 0.64); the edges after each gating move 0.42, 0.47 and 0.25 ps on I, and Q's even and odd cycles sit 0.56, 0.47 and 0.32 ps apart from the 48% duty, where I's sit within 0.09 ps | schematic | loop bench on branch jitter, runs of f07d229 at each corner, read again with the window of a89b5ba (`--kept-jitter`); the lock, phase-step and frequency-step figures of the same runs equal those of the runs before the change (tt 4.57 ns, 3.18%, 2.87%; ss 18.3 ns, 1.71%, 0.58%; ff 5.73 ns, 26.13%, 10.25%) |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | met: tt 58.8, ss 69.6, ff 47.5 MHz, each at 3.2 GHz (at 4.8 GHz 122.2, 73.1 and 101.3 MHz); ff is under the design target of 50 MHz | schematic | sign-off run, bench blocks |
| Ring coverage, slowest band at code 0 / fastest band at code 511 (coverage_low, coverage_high) | met: tt 2.25 / 7.48, ss 2.10 / 5.83, ff 2.28 / 9.37 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands (band_overlap, at least 30%) | met: tt 68.9%, ss 62.5%, ff 70.3% | schematic | same |
| Ring started from its preset with 12 mV sigma of threshold mismatch on every FinFET of the ring and bank, seeds 1 to 10 at the settings nearest 4.8 and 3.2 GHz: dead seeds, worst ring-only quadrature error at 4.8 / 3.2 GHz, frequency against the seedless ring | 0 of 20 dead at every corner; tt -3.64 / -3.26 degrees, -3.2 to +3.2%; ss -3.03 / -2.84 degrees, -2.7 to +2.7%; ff +4.50 / +3.83 degrees, -3.9 to +3.4% | schematic | sign-off run, bench ring |
| The same start over seeds 1 to 100 | 0 of 200 dead at tt, ss and ff; worst quadrature error tt +5.89 / +6.37, ss -5.07 / -4.87, ff +8.63 / +8.88 degrees; frequency -8.1 to +4.0% | schematic | `make ring-seeds` of 43890dd, outside CI |
| DAC step at the unary carries, band nearest 4.8 GHz, against the mean LSB of its half | 0.65 to 1.17 LSB at tt, 0.78 to 1.47 LSB at ss, 0.80 to 1.17 LSB at ff (LSB 4.10 MHz in the lower half and 2.59 in the upper at tt, 3.37 and 1.96 at ss, 4.75 and 3.23 at ff) | schematic | sign-off run, bench blocks |
| Free-running ring at the setting nearest 4.8 GHz, supply 10 mV up / down (design target under a quarter of the half lock range, about 10 MHz) | tt +76.3 / -77.9 MHz (band 2 code 124), ss +82.9 / -85.0 MHz (band 1 code 234), ff +63.9 / -64.0 MHz (band 3 code 146); not met, the resistor DAC's cells follow the supply (listed, supply_sensitivity) | schematic | sign-off run, bench ring |
| Injection pulse width at 4.8 GHz, rising / falling edge | tt 10.6 / 10.6 ps, ss 13.6 / 13.7 ps, ff 8.6 / 8.5 ps | schematic | sign-off run, bench blocks |
| Sampler decision zero after its pick, 4.8 GHz; worst offset over five seeds | 12.9 ps and 49.6 mV at tt, 16.2 ps and 57.2 mV at ss, 9.9 ps and 44.0 mV at ff (target 15 ps at ss) | schematic | sign-off run, bench blocks |
| Cold start at 17 forwarded clocks from 1.6 to 2.4 GHz every 50 MHz with 48% duty, with the parameters fitted at the corner and the phase response measured at 3.2 GHz below 1960 MHz, worst of the 17 with its clock (cold_start, at most 5 us; code_hold, no change in 10 us; static_phase, at most 5 degrees) | tt 2.81 us (1650 MHz), 0 code changes, 1.63 degrees (1900 MHz); ss 3.08 us (1650 MHz), 0, 2.20 degrees (2150 MHz); ff 3.55 us (2200 MHz), 0, 1.77 degrees (1950 MHz); the three rows met at every corner | model | the blocks bench's cold start run alone on the fitted parameters of the blocks bench in a clean-clone sign-off run of 082a84f, not yet in a sign-off run |
| Forwarded clock stepped by +1.5% and -1.5% after lock at 2.4 GHz, time from the step to the flag (locked low) and to the new lock (design target 1 us and 5 us) | +1.5%: 26 ns and 3.11 us; -1.5%: 20 ns and 3.53 us; no new band search | model with the tt parameters | logic bench, cases lock_step_up and lock_step_down |
| Receiver, 200 mVppd at 2.4 GHz with 50 mV of common mode at 330 MHz, edge-time spread and duty distortion (design target 1 ps and 1%) | 1.89 ps and -0.46% at tt, 2.25 ps and -0.96% at ss, 2.25 ps and +0.40% at ff, at 20 to 29 uA; the 1 ps target is not met (listed, receiver_common_mode) | schematic | sign-off run, bench blocks |
| Phase-spacing trim over seeds 1 to 5 (12 mV sigma on every FinFET of the ring, bank, both buffers, detector and comparator) at the settings nearest 3.2 and 4.8 GHz, and the fixed draw ip_path of `tests/cases/trim_cases.toml` on the 19 FinFETs of the I buffer's p path at 4.8 GHz, worst quadrature error and least / greatest duty of the four outputs after trim (quadrature, duty_low, duty_high), and before trim | tt 0.51 degrees, 49.42 / 50.49% (before 3.48 degrees, 46.10 / 52.33%); ss 0.47 degrees, 49.22 / 50.53% (before 4.72 degrees, 43.76 / 52.52%); ff 0.47 degrees, 49.54 / 50.37% (before 3.77 degrees, 47.18 / 52.46%); ip_path trims ip from 46.10, 43.76 and 47.18% to 49.81, 49.99 and 49.93% at codes 24, 28 and 22; all three rows met | schematic, with the searches through d_cosim against each draw's measured responses | sign-off run of 37b35e9, bench trim |
| Detector with the chop at its inputs, residual after the chop over seeds 1 to 5 at 3.2 and 4.8 GHz (design target 0.5% and 0.75 degrees) | tt +0.19% and -0.38 degrees, ss +0.30% and -0.51 degrees, ff -0.14% and -0.34 degrees | schematic | detector offset bench (benches/detector_offsets.py) of branch detector at 438315c |
| Logic bench, 17 cases around the model with the tt parameters and the Icarus reset test | every item passed (failures 0, logic_bench met), including the 7.2 GHz target at the top of band 0; reset_unknowns 0 (logic_unknowns met) | model, RTL | sign-off run, bench logic |
| Logic bench, 40 cases around the model with the tt parameters of today's cells (eleven cold starts off the 50 MHz grid and the two steps of the forwarded clock among them) and the Icarus reset test | failures 0, reset_unknowns 0 | model, RTL | sign-off run of 37b35e9, bench logic, on `model/params_tt.txt` from the blocks bench at tt on the same cells |
| Model closed loop from preset codes (tb/tb_loop.sv, default parameters) | 25 passed, 0 failed | model | `make test` in the same `.ci/run` |

`doc/lock_tt.png` shows the output phase of the tt loop run up to the phase step (`benches/plot_lock.py`), `doc/ring_tt.png` the ring's tuning at tt (`benches/ring.py --kept`) and `doc/prc.png` the phase response at tt, ss and ff (`benches/prc.py --compare`), each drawn from this sign-off run's bench folders and naming it.

## CI budget

| Bench | Core-minutes a corner, sign-off run of 37b35e9 (tt / ss / ff) | Plan's budget |
|---|---|---|
| ring, with the supply steps and the mismatched start | 9.6 / 9.6 / 10.2 | 4, and 3 for the start |
| blocks, with the phase response, the model fit, the cold start at 17 clocks and the receiver | 37.6 / 37.5 / 36.2, of which the cold start 0.92 / 0.91 / 0.92 | 15, and 4 for the cold start |
| loop, with the phase response at the preset, the model comparison and the jitter run | 61.3 / 61.4 / 64.9, of which the lock run 23.6 / 24.3 / 25.1 and the jitter run 25.4 / 25.4 / 27.2 | 35 |
| logic (no corners) | under 2 minutes of wall time | in the 30 below |
| trim, 5 seeds at 3.2 and 4.8 GHz and one fixed draw at 4.8 GHz | 26.2 / 21.2 / 38.2 | 10 |
| power (tt), logic and flow | not built | 30 |
| four faults on short benches | not built | 30 |

The whole `.ci/run` of 37b35e9 on a clean clone with an empty HOME took 57 min 33 s of wall time on 8 cores, alone on the machine, against the 40-minute target (`signoff/pending`, ci_budget); the run of 06ff64e took 53 min 40 s beside one review run at nice 15, and core-minutes move by about 15% between such runs as the benches contend for the cores. The loop bench's jitter run and the trim bench carry most of the rise over the 30 min 12 s of ca0ef5c. Every bench prints the core-minutes of each of its decks (`core_minutes_DECK`).

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The project also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, and the ASAP7 models under `$PDK_ROOT`.

## Use

Run the closed loop at the typical corner, printing its figures and writing `doc/lock_tt.png` (it first installs the Python packages that the benches import):

    make loop

Run the tests (the measurement scripts, the logic's unit and reset tests, the cold-start engines, the model's testbenches, and `signoff run` on the whole configuration beside them), as CI does:

    make test

Outside CI, `make margins` runs the doubled-wire corners (margins/suwquad_wires.toml) and writes `doc/margins.rst` from that run and the last sign-off run, `make ring-seeds` starts the ring from its preset over 100 mismatch seeds at tt, ss and ff, `make decks CORNER=ss` runs the receiver, divider, buffer, comparator and detector decks at one corner, and `make gating` runs the model's locked gating at 4.8 GHz and 48% duty for 4 and 8 blanked pulses and two paces against the ring's frequency error (about 1 minute).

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
