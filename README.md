# suwquad

suwquad is the receive-side quadrature clock of a die-to-die link lane. It turns a forwarded clock of 1.6 to 2.4 GHz into four clocks at twice that rate, 90 degrees apart, for the 4:1 samplers of one lane (12.8 to 19.2 Gb/s). A pulse slimmer draws a pulse from both edges of the forwarded clock, and the pulse train injection-locks a two-stage pseudo-differential inverter ring. A band capacitor bank and a 9-bit tuning DAC set the ring's free-running frequency, and a bang-bang tracking loop keeps it on the injection so that the lock range is spent on noise and drift. The design is pre-layout, on the ASAP7 predictive low-threshold FinFET models at 0.7 V.

```
ckin_p/n -> rx --ck--+--> slimmer --inj (2f)--> ring (I, Q) --> buffers --> ip in qp qn
                     |       |                   ^   ^   |           |
                     |       +--pick--> sampler  |   |   |           +--> detector --> comparator
                     |                           |   |   +--> div2 x3 --> cnt[2:0] (ckr)
                     +--> div2 --> div2 --> ckl (f/4) --> logic --> band, dac, trims, run
                                                   bank, dac, bias
```

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistors) or the model. Rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Ring, band 0 to band 7 at mid-scale, tt | 6.14 to 3.68 GHz (bands 0 to 4) | schematic | ring search of `benches/loop.py`, tt |
| Ring, band 0 at code 511, ss / tt / ff | 6.18 / 7.57 / 9.40 GHz | schematic | ring sweep at each corner (development run) |
| Ring, band 7 at code 0, ss / tt / ff | 2.07 / 2.08 / 2.01 GHz | schematic | same |
| Single-pulse phase response, peak to peak, tt, 168 nm injection switch | 7.8 degrees (about 110 MHz of lock range at 5 GHz) | schematic | phase response run with an ideal pulse (development run) |
| Tracking filter unit test | 27 passed, 0 failed | RTL | `make logic-test` |
| Reset test in Icarus | 19 passed, 0 failed | RTL | `make logic-test` |
| lock_typical (loop.lock_ns at tt, at most 100 ns) | not met yet | schematic | `signoff run`, bench loop |

The closed loop on transistors is built (all eleven blocks and the logic through d_cosim), but its runs at tt still stop after 4 to 6 ns with a time step collapse, so no lock time has been measured yet. `doc/failures.rst` records what was tried.

## Tools

The project needs the `signoff` command, which judges every row of the specification. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib, and the ASAP7 models under `$PDK_ROOT`.

## Use

Run the closed loop at the typical corner, printing its figures and writing `doc/lock_tt.png`:

    make loop

Run the tests (the measurement scripts, the logic's unit and reset tests, and `signoff run` on the whole configuration):

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and `suwquad_analog.sp` joining them |
| rtl/ | the logic, one module a file, and the d_cosim wrapper |
| benches/ | ngspice decks, the loop bench and the measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurement scripts and of the logic |
| doc/ | design review, failures, plots |
