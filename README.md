# suwquad

suwquad is the receive-side quadrature clock of a die-to-die link lane. It turns a forwarded clock of 1.6 to 2.4 GHz into four clocks at twice that rate, 90 degrees apart, for the 4:1 samplers of one lane (12.8 to 19.2 Gb/s). A pulse slimmer draws a pulse from both edges of the forwarded clock, and the pulse train injection-locks a two-stage pseudo-differential inverter ring. A band capacitor bank and a 9-bit tuning DAC set the ring's free-running frequency, and a bang-bang tracking loop keeps it on the injection so that the lock range is spent on noise and drift. The design is pre-layout, on the ASAP7 predictive low-threshold FinFET models at 0.7 V.

```
ckin_p/n -> rx --ck--+--> slimmer --inj, rel (2f)--> ring (I, Q) --> buffers --> ip in qp qn
                     |   ^   ^    |                 ^  ^   |  |          |
                     |   |   |    +--pick--> sampler (I: bb, Q: qpol)  |  +--> detector --> comparator
                     |   |   delay[2:0]       |     |  |   +--> div2 x3 --> cnt[2:0] (ckr)
                     |   skip                 v     |  band, dac (bank, dac, bias), band_t2 (boost)
                     +--> div2 --> div2 --> ckl (f/4) --> logic --> run, band, dac, offset, skip, delay
```

## Results

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. No model figure exists yet. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes and a 90 degree error, tt (lock_typical, at most 100 ns) | not met: within 5 degrees at 61 ns, but the code still steps at 56 and 96 ns | schematic | `make loop`, and `signoff run`, bench loop at tt |
| Initial phase error of that run | -112 degrees | schematic | same |
| Preset found by the ring search at tt | band 2, code 265 (4.80 GHz) | schematic | same |
| Cost of one time step of the loop deck (about 560 FinFETs and the logic) | 18 ms of one core (53,000 steps in 100 ns) | schematic | same |
| Core-minutes of the loop bench at tt (ring search, logic build, 100 ns loop) | 19.4 | schematic | same |
| Ring coverage, slowest band at code 0 / fastest band at code 511 | tt 1.98 / 6.70 GHz, ss 1.96 / 5.43 GHz, ss_wires 1.85 / 4.85 GHz (ff not run: operating point fails) | schematic | `python3 benches/ring.py`, bench ring |
| Least overlap of adjacent bands | tt 48.1%, ss 33.1%, ss_wires 43.2% | schematic | same |
| Tracking filter unit test | 27 passed, 0 failed | RTL | `make logic-test` |
| Reset test in Icarus | 19 passed, 0 failed | RTL | `make logic-test` |

The closed loop holds all eleven blocks as transistors and the tracking filter through d_cosim. At tt it locks by injection, but the row lock_typical is not met yet, because the tracking filter keeps stepping the code: the sampler's zero sits a few ps off the lock point, and the zero calibration that would trim it is not built. `doc/lock_tt.png` shows the output phase of that run and `doc/ring_tt.png` the ring's tuning ranges at tt.

## CI budget

The loop bench runs at every corner in parallel, one thread each. Its figures at tt set the budget: one time step of the loop deck costs about 18 ms, the 100 ns lock run about 50,000 steps, and the bench as a whole about 19.4 core-minutes. The ring bench adds 16 short ring runs a corner. A whole CI run of `.ci/run` on a clean clone with an empty HOME took 23.5 minutes of wall time on 8 cores (134 core-minutes), with the loop bench taking 20 to 21 minutes at each of the five corners and the ring bench 7 to 9 minutes where it ran through. On a 2-core machine the five loop benches run two or three at a time, so the run takes about three times the loop bench's time.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The project also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, and the ASAP7 models under `$PDK_ROOT`.

## Use

Run the closed loop at the typical corner, printing its figures and writing `doc/lock_tt.png`:

    make loop

Run the tests (the measurement scripts, the logic's unit and reset tests, and `signoff run` on the whole configuration), as CI does:

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `suwquad_analog.sp` joining them |
| rtl/ | the logic, one module a file, and the d_cosim wrapper |
| benches/ | ngspice decks, the loop and ring benches and the measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement scripts and of the logic |
| doc/ | datasheet, design review, design failures, plots |
