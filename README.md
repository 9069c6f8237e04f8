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

Each figure names the run that made it and whether it comes from the schematic (transistors) or the model. The sign-off run is `signoff run signoff/suwquad.toml` from `.ci/run` on a clean clone of commit afef9ec, whose cells, logic and benches are those of this commit. Bench runs are the same commands run alone at one corner. Every row of the specification that is not met or not built is listed in `signoff/pending`, which CI prints.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock from preset codes, tt (lock_typical, at most 100 ns) | met: 8.0 ns, band 2 code 172 held, no slip, parked_error_lsb 0.39 (lock_ns at the other corners in the next row) | schematic | sign-off run, bench loop at tt |
| Lock at the other corners (lock, at most 100 ns, code held in the last 20 ns before the phase step) | ss 18.1 ns (band 1 code 289 held, parked_error_lsb -0.52), ss_wires 11.8 ns (band 0 code 363 held, -0.39), ff_wires 4.3 ns (band 3 code 292 held, -0.24); ff locked in 4.3 ns but stepped its code from 199 to 198 at 88.1 ns (parked_error_lsb -0.83), a miss | schematic | sign-off run, bench loop |
| Loop bench at tt (ring search, presets, logic build, probe, the 145 ns run, the phase response, slimmer table and model run beside it) | 51.5 core-minutes, 28.9 ms a step (76,796 steps) with eight benches running | schematic | sign-off run, bench loop at tt |
| Loop bench with the phase step at 130 ns (`--phase-step-ns 130 --frequency-step-ns 145 --stop-ns 175`), not run in CI | lock met at every corner: tt 98.9 ns (code 172 stepped to 171 at 101.5 ns and held 28.5 ns, parked_error_lsb -0.61), ss 18.1 ns (289 held, -0.52), ff 4.3 ns (199 stepped to 198 at 88.1 ns and held 42 ns, -0.83), ss_wires 11.9 ns (363 held, -0.39), ff_wires 4.3 ns (292 held, -0.24); model_phase_step within 1.0, 1.9, 7.2, 0.8 and 13.0% and model_frequency_step within 2.2, 7.8, 0.2, 4.9 and 7.7% (tt, ss, ff, ss_wires, ff_wires); 71 to 75 core-minutes a corner | schematic and model | loop bench runs at each corner on the cells, logic and benches of e85c273 |
| Lock range, the lesser of 3.2 and 4.8 GHz (lock_range, at least 40 MHz) | met: tt 71.3, ss 83.4, ff 60.0, ss_wires 101.5, ff_wires 76.5 MHz | schematic | sign-off run, bench blocks |
| Model against transistors after a 45 degree phase step (model_phase_step, within 20%) | tt 14.5% (relock time constant 2.40 ns on transistors, 2.75 ns in the model), ss 4.4%, ff 2.1%, ss_wires 2.0%, ff_wires 7.1%; the ff run printed 2.1%, not judged because its code moved | schematic and model | sign-off run, bench loop |
| Model against transistors after a 0.2% frequency step (model_frequency_step, within 20%) | tt 31.6% misses (static phase change 15.1 degrees on transistors, 10.3 in the model), ss 8.0%, ff 5.7%, ss_wires 4.1%, ff_wires 8.2%; the ff run printed 5.7%, not judged | schematic and model | sign-off run, bench loop |
| Ring coverage, slowest band at code 0 / fastest band at code 511 | tt 2.04 / 7.34, ss 1.95 / 5.72, ff 2.06 / 9.26, ss_wires 1.81 / 5.04, ff_wires 1.96 / 8.34 GHz | schematic | sign-off run, bench ring |
| Least overlap of adjacent bands | tt 69.6%, ss 62.0%, ff 71.4%, ss_wires 60.5%, ff_wires 71.4% | schematic | same |
| DAC step at the unary carries, band nearest 4.8 GHz, against the mean LSB of its half | 0.73 to 1.26 LSB at tt, 0.71 to 1.31 LSB at ss, 0.77 to 1.22 LSB at ff; every carry steps up | schematic | sign-off run, bench blocks |
| Injection pulse width at 4.8 GHz, rising / falling edge | tt 11.3 / 11.4 ps, ss 14.7 / 14.5 ps, ff 9.2 / 8.9 ps, ss_wires 17.0 / 16.6 ps, ff_wires 10.3 / 10.1 ps | schematic | sign-off run, bench blocks |
| Sampler decision zero after its pick, 4.8 GHz; worst offset over five seeds | 12.7 ps and 49.4 mV at tt, 16.2 ps and 57.2 mV at ss (target 15 ps at ss) | schematic | sign-off run, bench blocks |
| Cold start at 1.6, 2.0 and 2.4 GHz with 48% duty, with the parameters fitted at the corner (cold_start, at most 5 us; code_hold, no change in 10 us; static_phase, at most 5 degrees) | tt 1.98 us, one code change at 2.0 GHz, 2.39 degrees; ss 2.57 us, no change, 3.20 degrees; ff 1.98 us, no change, 2.56 degrees; ss_wires 2.12 us, no change, 2.03 degrees; ff_wires 1.98 us, no change, 0.65 degrees; cold_start and static_phase met at every corner | model | sign-off run, bench blocks |
| Logic bench, 17 cases around the model with the tt parameters and the Icarus reset test | 4 of 18 items missed (failures 4): the 2.0 GHz cold starts change their code once in the hold, reset during calibration likewise, and the zero never settles for a 7.2 GHz target at the top of band 0; reset_unknowns 0 (logic_unknowns met) | model, RTL | sign-off run, bench logic |
| Model closed loop from preset codes (tb/tb_loop.sv, default parameters) | 25 passed, 0 failed | model | `make model-loop-misses` |

`doc/lock_tt.png` shows the output phase of the tt loop run with the phase step at 130 ns, up to the step (from that run's waveforms with `benches/plot_lock.py`), `doc/ring_tt.png` the ring's tuning at tt (drawn before the DAC repair) (`python3 benches/ring.py --corner tt --plot doc/ring_tt.png`) and `doc/prc.png` the measured phase response at tt, ss and ff (`python3 benches/prc.py --compare tt=DIR --compare ss=DIR --compare ff=DIR --plot doc/prc.png` on the run folders of the prc bench).

## CI budget

The loop, blocks and ring benches run at every corner and the logic bench once, each ngspice run on one thread. In the sign-off run the loop bench took 52 to 56 core-minutes a corner (its 145 ns run at about 29 ms a step, with the phase response, the slimmer's pulse table and the model run beside it) and the blocks bench 59 to 67. The whole `.ci/run` on a clean clone with an empty HOME took 103 minutes of wall time on 8 cores, ending SIGNOFF FAIL because the rows lock and model_frequency_step, which had been met, missed and were not yet listed; they are listed in `signoff/pending` since. That is inside CI's two-hour limit on 8 cores, but not on a 2-core machine, which is listed in `signoff/pending` (ci_budget). The loop run with the phase step at 130 ns, which meets the rows lock and the two model comparisons (table above), takes 71 to 75 core-minutes a corner; two sign-off runs with it, one with one slot a core and one with every bench started at once and the blocks bench at nice 10, were both on course for over two hours and were stopped, so the sign-off run keeps the 100 ns step until the ring runs that the ring, blocks and loop benches each repeat are shared. A third sign-off run, with the 100 ns step and the blocks bench's stages one after another as in afef9ec, was also on course for about two hours on this machine, because the blocks runs at tt, ss and ff held for over 41 minutes the slots that two loop runs wait for. The sign-off run now starts every bench and corner at once (`make test` passes `-j 16` to signoff), so the five loop runs start at once, and the blocks bench runs its phase response, ring table and slimmer side by side at nice 5 on the cores that the loop runs leave; no whole sign-off run has been made this way yet, and the figures above are those of afef9ec's sign-off run, whose cells, logic and benches compute the same figures.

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
