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

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit e3b4c4a, whose cells, logic and benches are those of this commit. Bench runs are the same commands run alone at one corner. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes, tt (lock_typical, at most 100 ns) | met: 8.4 ns from a 77 degree start, band 2 code 153 held, no slip, parked_error_lsb -0.10 | schematic | sign-off run, bench loop at tt |
| Lock at ss and ff (lock, at most 100 ns) | ss 9.0 ns from 92 degrees (band 1 code 338 held, parked_error_lsb -0.33), ff 5.2 ns from 68 degrees (code 356 held, -0.18) | schematic | sign-off run, bench loop |
| Lock at ss_wires and ff_wires | ss_wires 13.5 ns from 69 degrees (band 0 code 460 held, parked_error_lsb 0.50), ff_wires 4.3 ns (code 268 held, -0.44); row lock met at every corner | schematic | sign-off run, bench loop |
| Cost of one time step of the loop deck, tt | 27.3 ms of one core with eight benches running (71,523 steps in 135 ns) | schematic | sign-off run, bench loop at tt |
| Loop bench at tt (ring search, presets, logic build, probe, the 135 ns run, the phase response and model run beside it) | 45.2 core-minutes, 38.6 minutes of wall time | schematic | same |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | tt 72.1, ss 88.3, ff 60.1, ss_wires 101.6, ff_wires 77.2 MHz as printed; sign-off judged none, because the bench then stopped at the sampler (see `signoff/pending`) | schematic | sign-off run, bench blocks |
| Model against transistors after a 45 degree phase step (model_phase_step, within 20%) | tt 4.3% (relock time constant 5.63 ns on transistors, 5.39 ns in the model), ss 1.0%, ss_wires 6.6%; ff 21.9% and ff_wires 23.1% miss | schematic and model | sign-off run, bench loop |
| Model against transistors after a 0.2% frequency step (model_frequency_step, within 20%) | met: tt 6.8% (static phase change 16.6 against 17.8 degrees), ss 3.6%, ff 15.5%, ss_wires 1.4%, ff_wires 12.0% | schematic and model | sign-off run, bench loop |
| Ring coverage, slowest band at code 0 / fastest band at code 511 | tt 2.04 / 7.17, ss 1.91 / 5.50, ff 2.06 / 9.16, ss_wires 1.77 / 4.85, ff_wires 1.96 / 8.25 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands | tt 67.2%, ss 59.0%, ff 70.6%, ss_wires 57.3%, ff_wires 70.5% | schematic | same |
| Largest DAC carry step, band nearest 4.8 GHz | -3.7 LSB at tt, -5.0 LSB at ss and ss_wires (the carries step the wrong way, see `signoff/pending`) | schematic | bench blocks |
| Injection pulse width, rising / falling edge | tt 10.6 / 10.6 ps, ss 13.6 / 13.7 ps | schematic | bench blocks |
| Sampler decision zero after its pick, 4.8 GHz, with the slimmer's pick | 12.7 ps at tt, 16.2 ps at ss (target 15 ps at ss) | schematic | bench blocks |
| Cold start, code hold and static phase with the parameters fitted at the corner | no figure in the sign-off run, whose blocks bench stopped at the sampler's mismatch copies (fixed after it). Bench runs at tt: no lock within 20 us at 1.6, 2.0 or 2.4 GHz with 48% duty. At ss: 1.98 us at 1.6 GHz with no code change in the hold and -0.21 degrees, no lock at 2.0 GHz, 3 code changes at 2.4 GHz | model | bench blocks at tt and ss |
| Logic bench, 17 cases around the model with the tt parameters and the Icarus reset test | 7 of 18 items missed (failures 7): the cold starts at 48% duty never lock, and five other cases change their code in the hold; reset_unknowns 0 (logic_unknowns met) | model, RTL | sign-off run, bench logic |
| Model closed loop from preset codes (tb/tb_loop.sv, default parameters) | 19 passed, 6 failed (the misses are listed) | model | `make model-loop-misses` |

`doc/lock_tt.png` shows the output phase of a tt loop run, `doc/ring_tt.png` the ring's tuning at tt (`python3 benches/ring.py --corner tt --plot doc/ring_tt.png`) and `doc/prc.png` the measured phase response at tt, ss and ff (`python3 benches/prc.py --compare tt=DIR --compare ss=DIR --compare ff=DIR --plot doc/prc.png` on the run folders of the prc bench).

## CI budget

The loop, blocks and ring benches run at every corner and the logic bench once, one thread each, eight at a time on an 8-core machine. In the sign-off run the loop bench took 45 to 48 core-minutes a corner (its 135 ns run at 22 to 28 ms a step, with the phase response for the model run beside it), the blocks bench about 55 core-minutes a corner and the ring bench about 14. The whole `.ci/run` on a clean clone with an empty HOME took 93 minutes of wall time on 8 cores (587 core-minutes), ending SIGNOFF OPEN. That is inside CI's two-hour limit on 8 cores, but not on a 2-core machine, which is listed in `signoff/pending` (ci_budget).

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The project also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, and the ASAP7 models under `$PDK_ROOT`.

## Use

Run the closed loop at the typical corner, printing its figures and writing `doc/lock_tt.png`:

    make loop

Run the tests (the measurement scripts, the logic's unit and reset tests, the cold-start engines, the model's testbenches, and `signoff run` on the whole configuration), as CI does:

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `suwquad_analog.sp` joining them |
| rtl/ | the logic, one module a file, and the d_cosim wrapper |
| model/ | real-number models of the analog blocks |
| tb/ | testbenches around the model |
| benches/ | ngspice decks, the loop and ring benches and the measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement scripts and of the logic |
| doc/ | datasheet, design review, design failures, plots |
