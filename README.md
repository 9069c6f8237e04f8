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

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit f35ee77, whose blocks and loop benches ran the same cells as this commit. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes, tt (lock_typical, at most 100 ns) | met: 4.4 ns from a 76 degree start, code held at 408 for the whole 120 ns, no slip | schematic | sign-off run, bench loop at tt |
| Parked code against the injection, tt (parked_error_lsb) | -0.43 LSB (LSB 1.64 MHz at band 3) | schematic | same |
| Lock at ff | 5.2 ns from a 68 degree start, code held at 356, parked_error_lsb -0.04 | schematic | sign-off run, bench loop at ff |
| Lock at ss_wires / ff_wires | 9.7 ns (code 454 to 455, parked_error_lsb 1.66) / 4.3 ns (code held at 268, parked_error_lsb -0.32) | schematic | sign-off run, bench loop |
| Lock at ss | not met: the coarse delay stepped from 3 to 2 at 48 ns, and the last 32 output edges spread over 9.7 degrees at 120 ns | schematic | sign-off run, bench loop at ss |
| Cost of one time step of the loop deck, tt | 24.3 ms of one core with eight benches running (63,568 steps in 120 ns) | schematic | same as lock_typical |
| Loop bench at tt (ring search, presets, logic build, probe and 120 ns loop) | 31.4 core-minutes | schematic | same |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | ss 89.0, ff 57.8, ss_wires 101.9 MHz; tt and ff_wires stopped on an unsteady reference run | schematic | sign-off run, bench blocks |
| Ring coverage, slowest band at code 0 / fastest band at code 511 | tt 2.05 / 7.17, ss 1.92 / 5.51, ff 2.06 / 9.16, ss_wires 1.79 / 4.86, ff_wires 1.96 / 8.26 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands | tt 67.0%, ss 57.5%, ff 70.6%, ss_wires 55.2%, ff_wires 70.5% | schematic | same |
| Injection pulse width, rising / falling edge | tt 10.6 / 10.6 ps, ss 13.6 / 13.6 ps, ff 8.6 / 8.5 ps, ss_wires 15.8 / 15.7 ps, ff_wires 9.7 / 9.6 ps | schematic | `python3 benches/slimmer.py --corner C` |
| Sampler decision zero after its pick, 4.8 GHz | 17.7 ps at tt, 23.8 ps at ss (target 15 ps at ss) | schematic | `python3 benches/sampler.py --corner C` |
| Model closed loop around the logic (tb/tb_loop.sv, default parameters) | 19 passed, 6 failed (the misses are listed) | model | `make model-loop-misses` |
| Cold start of the logic around behavioural blocks | 790 ckl cycles to lock at 1.6, 2.0 and 2.4 GHz, cal_fail above and below every band | RTL | `make logic-test` |

`doc/lock_tt.png` shows the output phase of the tt loop run, `doc/ring_tt.png` the ring's tuning at tt (`python3 benches/ring.py --corner tt --plot doc/ring_tt.png`) and `doc/prc.png` the measured phase response at tt (`python3 benches/prc.py --corner tt --plot doc/prc.png`, run before the last DAC change).

## CI budget

The loop, blocks and ring benches run at every corner, one thread each, eight at a time on an 8-core machine. In the sign-off run the loop bench took 31.4 core-minutes at tt, with its 120 ns run at 24.3 ms a step, the blocks bench 31 to 36 core-minutes a corner, and the ring bench about 10 minutes a corner. The whole `.ci/run` on a clean clone with an empty HOME took 67 minutes of wall time on 8 cores (372 core-minutes), ending SIGNOFF OPEN. On a 2-core machine it would take over three hours and exceed CI's two-hour limit, which is listed in `signoff/pending` (ci_budget).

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
