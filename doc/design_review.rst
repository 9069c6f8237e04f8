Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. Each finding below was worked as a concrete case by hand. The table
keeps the failing case, its severity, the fix that the plan now carries, and the test or run that
covers it. Where the covering part is not built yet, the row says so and names the part, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A binary band search that keeps the nearer of its last two windows can never keep band 0
       or the first band it tried. At ss with a 2.4 GHz forwarded clock it keeps band 1, the DAC
       saturates and the search restarts forever without raising cal_fail.
     - serious
     - Every window's count is kept, the bracketing band not yet counted is counted (band 0
       itself when the result is 0), the nearer is kept, and an end code with the count still
       off sets cal_fail.
     - Not built yet: the band search in the logic and the logic bench cases (target at the top
       of band 0 at ss, within 3% of band 4's middle, above and below every band).
   * - R2
     - Ideal bank capacitors scale with cscale while the ring's transistors do not, so band steps
       grow at ss and the span shrinks at ff, with no margin for doubled wires.
     - serious
     - Bank elements are switched FinFET gate capacitance (pmos gates on the ring nodes, channel
       line driven by an inverter), and the band step and DAC span leave margin on overlap.
     - The bank is built that way (spice/bank.sp). The ring bench rows coverage_low,
       coverage_high and band_overlap are not built yet as a bench.
   * - R3
     - The tracking zero ignored the 7.2 degree edge bias of a 48% duty clock, the sampler's
       offset, and DAC carry steps wider than the dead zone, so the code could settle off centre
       or hunt.
     - serious
     - A 6-bit sampler offset trim with a zero calibration, sixteen agreeing pairs to step once
       locked, a freeze on a quick reversal, carry steps held to 1.2 LSB over seeds, and a model
       fed with 48% duty, the worst offset and the largest carry step.
     - The trim is in the sampler and the filter rules are in rtl/suwquad_track.sv with a unit
       test (tests/test_track.sv). The zero calibration, the seed runs and the model rows
       static_phase and code_hold are not built yet.
   * - R4
     - One RC section leaves 36 mV of ripple at 4.8 GHz, which the chop cannot remove because
       ckl samples the same ripple value every time.
     - serious
     - Two RC sections of about 1 ns each.
     - The detector has two sections (spice/detector.sp), and the trim bench (benches/trim.py)
       judges the rows quadrature, duty_low and duty_high over five seeds at 3.2 and 4.8 GHz at
       tt, ss and ff.
   * - R5
     - A StrongARM clocked by a 6 to 15 ps pulse precharges before it regenerates, and a pick
       gate only in the sampler's path puts its zero 8.6 degrees late.
     - serious
     - The picked pulse sets a latch that holds the sampler clock until ckl, and the injection
       branch carries a matched dummy of the pick gate and of the latch's set path.
     - The latch and the dummies are built (spice/sampler.sp, spice/slimmer.sp). The loop rows
       lock_typical and lock are open, and the sampler's zero against the injection is not
       measured yet.
   * - R6
     - Standby exit was budgeted with a 3 to 6 ns time constant instead of 7 to 8 ns, a logic
       synchroniser and an uncontrolled restart phase, so relock took 68 to 72 cycles against 64.
     - serious
     - The standby pin arms the release latch through two forwarded-clock flip-flops, the ring,
       its supply switch and its DAC cells go together on the release pulse, and a hold
       amplifier keeps the virtual supply.
     - The release latch is in spice/ring.sp. The flip-flops, the hold amplifier and the row
       standby_exit are not built yet.
   * - R7
     - Counting disagreeing chopped decisions as zero leaves the comparator's 17 mV offset in the
       trim.
     - serious
     - Each 5-bit search runs with the chop off and on and the trim is the mean of the two codes,
       and the comparator's input pairs are four repeated devices a side.
     - The comparator is built with four devices a side (spice/comparator.sp). The logic runs
       each search with the chop low and high and keeps the mean (rtl/suwquad_spacing.sv), and
       the logic bench's trim cases check it around the model with offsets that differ by mode
       and chop state. The detector's offset bench (benches/detector_offsets.py) measures every
       mode and chop state over the trim bench's seeds, and the trim bench's searches take those
       offsets as their decision points.
   * - R8
     - The plan's 400 core-minutes would not finish on a 2-core CI machine.
     - serious
     - A budget of 200 core-minutes with one combined transistor run per corner, measured on the
       first closed loop.
     - The loop bench records loop_step_ms and loop_core_minutes. The first transistor runs at tt
       cost about 17 s of one core per simulated ns, which is above the plan's budget.
   * - R9
     - A stopped forwarded clock freezes the logic with locked still high.
     - minor
     - A watchdog on ckr clears locked and sets clock_lost after 64 ckr cycles without ckl.
     - Not built yet: the watchdog and its logic bench case.
   * - R10
     - Every code inside the lock range counts exactly 8W, so the DAC search can end 9 to 20 LSB
       from the best code and pull-in takes up to 480 cycles.
     - minor
     - The cold-start budget carries 480 cycles of pull-in, 1274 cycles in all.
     - Not built yet: the model row cold_start.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave six more cases. They are kept here with
what was run on each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Action
     - Status
   * - S1
     - A code frozen at its first reversal never follows drift back, so about 2 K of cooling
       after a warm-up uses the half lock range and the ring slips.
     - The freeze is taken only for a reversal within 128 ckl cycles of the previous step, and
       it is released after 16 pairs that agree outside the wider zone of d plus a margin.
     - Built in rtl/suwquad_track.sv and exercised by tests/test_track.sv. A drift case in the
       logic bench around the model is not built yet.
   * - S2
     - A switch that shorts the I pair holds two lock phases 180 degrees apart, and one of them
       reads a fast ring as slow.
     - Injection on I has a fixed polarity (nmos to ground on ri_p, pmos to the ring rail on
       ri_n), with matched dummies on Q. On transistors at tt the ring locks with the injection
       pulse about 20 degrees before the rising I crossing, where the Q pair sits at its extreme,
       so a sampler on Q read one sign on every decision. The sampler compares the I pair
       instead (ri_n against ri_p), and Q carries its dummy load.
     - Fixed for the lock from 90 degrees at tt. Starts from phases all round the cycle are not
       run yet.
   * - S3
     - Zero calibration cancels the sampler's clock delay, which then remains as a static phase
       of up to 26 degrees at ss.
     - The injection branch carries dummies of the pick gate and of the sampler clock latch's
       set path, and four more inverters (14 ps at tt) for the StrongARM's decision delay, which
       the sampler bench puts 27 ps after its clock at 4.8 GHz.
     - Open: the residual at each corner is not measured yet, and the model's static phase does
       not carry it yet.
   * - S4
     - A unary DAC cell of a few FinFET current sources moves by 0.77 LSB per 12 mV, so the carry
       step exceeds the dead zone.
     - Cell currents are set by ideal resistors, which carry no mismatch, and the FinFETs are
       only switches.
     - Built in spice/dac.sp. The step at code 31 to 32 at tt over five delvtrand seeds (12 mV)
       was 1.24 to 1.28 LSB, from the project's ring deck driven outside the benches. No bench
       measures it over seeds yet.
   * - S5
     - A held virtual supply voltage stored on a capacitor leaks away during a long standby.
     - To be generated continuously from the held codes with a static replica load.
     - Not built yet: the hold amplifier and the exit run from a fully leaked standby point.
   * - S6
     - Zero calibration before pull-in can end at a trim limit, which leaves the zero 7.2 degrees
       wrong at 48% duty.
     - Pull in with the zero at t0 first, then find tr and tf, set the zero and finish pull-in
       before lock qualification.
     - Not built yet: the zero calibration sequence in the logic.

Review of the first closed loop and of the changed plan
-------------------------------------------------------

The first closed loop was reviewed by reading its netlists and by short runs at tt, and the
rewritten injection and tracking were reviewed once more by hand. Each finding and the run that
now covers it follow. Figures are schematic unless marked model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - One-sided injection switches gave an asymmetric phase response with a second extremum
       and a zero-offset point 42 degrees after the falling I crossing.
     - serious
     - A stack of three minimum-length nmos devices across the I pair, the pulse-gated device in
       the middle and tie-on devices at vv next to the ring nodes, a matched dummy across Q, and
       qpol from a second StrongARM on the Q pair.
     - Bench blocks (benches/prc.py): four zeros a cycle at tt, ss, ff and ff_wires, rising and
       falling pulses within 3 MHz of lock range, lock_range_mhz 72.8 (tt), 88.1 (ss), 60.1 (ff)
       and 77.2 (ff_wires) in the bench's own runs, and 60.1 to 101.6 MHz printed at every corner
       in the sign-off run, where the bench then stopped at the sampler (signoff/pending,
       lock_range).
   * - R12
     - Tracking servoed the ring to the edge of its lock range, because the sampler's zero sat
       wherever its aperture put it.
     - serious
     - Pulse gating (skip), a zero loop on ungated decisions, the gated ternary filter, qpol
       signs and a pmos-input sampler. The six-inverter delay is gone.
     - Loop bench (lock_ns and parked_error_lsb at every corner), tests/test_track.sv and
       tests/test_zero.sv, the model's closed-loop testbench (tb/tb_loop.sv) and the logic bench
       (tb/tb_logic.sv). In the sign-off run of afef9ec the model's cold start locks within
       2.6 us at every corner with the parameters fitted there, and the transistor loop holds
       its code at tt, ss, ss_wires and ff_wires but steps once at ff (signoff/pending, lock,
       code_hold and logic_bench).
   * - R13
     - The slimmer bench's window closed before the pulse at ss, and the pulse was widened after
       it was formed.
     - serious
     - The pulse is formed in the last gate before the switch, skip is retimed per edge, and
       the bench measures from the edge to the end of the half cycle.
     - benches/slimmer.py at all five corners: widths 8.5 to 15.8 ps, rising and falling
       within 0.3 ps, no runts. The width at ss_wires (15.8 ps) is over the 15 ps target.
   * - R14
     - The release latch had floating stack nodes, and the ring bench failed at ff.
     - serious
     - A static inverter of run into a transmission gate clocked by the release pulse, and a
       transmission-gate keeper. The ring decks start from preset voltages with uic.
     - Ring bench at ff (runs through, f_low 2.08 GHz, f_high 8.45 GHz, overlap 64%) and in CI
       at all five corners.
   * - R15
     - The DAC cells are resistors from vdd, so the supply moves the frequency and the seed runs
       show no carry-step spread.
     - moderate
     - pmos current cells mirrored from the bias reference were designed and measured (largest
       carry step 0.26 LSB over five seeds at tt), but they quadrupled the cost of a ring run
       and lost coverage at ss_wires, so the resistor cells stay. Their switches now sit at vdd
       with fins in proportion to the cell's weight, and the release switch has 32 fins, so the
       carries no longer step down (the step at code 31 to 32 is 0.99 of its neighbours at tt).
       The largest step is 1.26 LSB at tt and 1.32 LSB at ss against the mean LSB of the lower
       half, from the resistor cells' curvature.
     - Not built in the product: signoff/pending, dac_current_cells.
   * - R16
     - Devices longer than twice the minimum length cannot be drawn in a FinFET kit.
     - minor
     - Stacks of minimum-length devices in the ring's switch, the slimmer's delays and the
       divider's keeper.
     - Reading the netlists: no device in spice/ is longer than 42 nm.
   * - R17
     - Sampler kickback put a 3 to 4 degree wobble on the ring at the ckl rate.
     - moderate
     - Transmission gates in series with every ring node and pmos dummies that keep the load
       constant while the sampler is idle.
     - Sampler bench (benches/sampler.py): 0.26 ps of crossing disturbance at tt and 4.8 GHz.
       Row deterministic_jitter is not run yet.
   * - R18
     - The offset trim alone cannot reach the ring's locked phase across the sampler's
       clock-to-decision delay.
     - serious
     - A 3-bit coarse delay on the full-swing clock ahead of the injection's edge detectors
       (3.2 to 40.7 ps after the pick at tt), stepped by the zero loop at the end of the fine
       range.
     - Slimmer bench coarse table at every corner, the blocks bench's decision zero with the
       slimmer's own pick (12.7 ps at tt, 16.2 ps at ss against a 15 ps target), loop bench. The
       zero loop's step grows during acquisition, because a coarse step is worth 20 to 36 trim
       steps (tests/test_zero.sv).
   * - R19
     - The static-phase budget used the whole lock range and left out the gating.
     - serious
     - Zone and pacing as the plan gives them, checked by the model.
     - Model testbench (tb/tb_loop.sv, `make model-loop-misses`): 25 of 25 checks pass with
       the repaired gating, static phase 0.2 to 3.2 degrees, the 48% duty case included. The
       gated decision sees eight free-running ring cycles, the zero loop withholds three
       ungated decisions after every gating, and the falling pick balances the blanked pulses.
   * - R20
     - Gating during pull-in halves the injection, and a search that ends far away slips.
     - serious
     - skip is held through every count window of the band and DAC searches.
     - tests/test_freqcal.sv checks skip in every window; tests/test_logic.sv runs the cold
       start to lock around behavioural blocks.
   * - R21
     - Either-crossing lock leaves the zero and the standby clamp tied to one crossing.
     - serious
     - The fine zero is applied with qpol's sign and mirrored about t0. The clamp chosen from
       the last qpol waits for standby.
     - tests/test_track.sv and tests/test_zero.sv on both crossings. The clamp is not built
       (signoff/pending, standby_hold).
   * - R22
     - skip can blank the pulse that clocks the release latch.
     - serious
     - The slimmer's release pulse (rel, relb) has no skip gate, and the ring's latch takes it.
     - Slimmer bench: 24 of 24 release pulses while skip was high at every corner. The
       standby sequence is not built (signoff/pending, standby_exit).
   * - R23
     - Five corners of heavy benches leave no room in CI for the rest of the specification. A
       clean clone's ``.ci/run`` took 58 minutes on 8 cores and 389 core-minutes with a third of
       the rows not built.
     - serious
     - CI signs off tt, ss and ff, and the doubled-wire corners run from ``make margins``
       (margins/suwquad_wires.toml) into the generated doc/margins.rst. The ring, blocks and
       loop benches share one ring module whose runs start from a settled node state and count
       a few cycles, the phase response takes one run per pulse edge, no ring setting runs twice
       in one bench, the loop run keeps only its probes and ends at 85 ns, each chain of the ring
       table starts its phase response as soon as its own table is done, and the sign-off runs
       beside the unit tests.
     - The wall time that ``.ci/run`` prints on a clean clone and the README's budget table:
       16 min 47 s on 8 cores for commit 5319bd1, and ring 3.1 / 3.4 / 3.0, blocks 21.1 / 21.1 /
       21.6 and loop 16.1 / 15.5 / 16.9 core-minutes at tt, ss and ff against budgets of 4, 15
       and 35 (the same phase-response decks took about a quarter fewer core-minutes in the run
       of 66ade91, 13 min 56 s). The blocks bench stays over its budget.
   * - R24
     - The duty trim cannot reach in and qn: each duty code moves its pair's two outputs in
       opposite directions, so trimming ip to 50% leaves in at the sum of both paths' errors,
       outside 50 +- 2% in 4 of 20 mismatch seeds at tt and 4.8 GHz.
     - serious
     - One duty code for each output path (four codes) and a detector selector that reaches all
       four outputs, so that each output is trimmed on its own.
     - The logic drives four duty codes and the detector modes of all four outputs, and the logic
       bench's trim cases check each output's duty around the model. The buffer has a duty code
       for each path (spice/buffer.sp), and the trim bench prints the duty of all four outputs
       before and after trim over five seeds with ring, bank and buffer mismatch.
   * - R25
     - The quadrature trim zeroes ip against qp, but the row is defined on differential
       crossings, whose path difference the skew code does not move; ten seed pairs at tt gave
       3.06 and 2.92 degrees after an ideal trim.
     - serious
     - A second quadrature mode (in against qn), the skew trimmed to the mean of the two modes,
       and det_sel left after calibration as it was during it.
     - The logic keeps the mean of the four skew searches in the two quadrature modes and leaves
       det_sel and chop as they were at the end, and the logic bench's trim cases check the
       quadrature of the differential crossings around the model with path differences drawn
       on each output. The trim bench reads quadrature on the differential crossings, with the
       detector loading the outputs in its last calibration state.
   * - R26
     - Gating while locked blanks 8 pulses, so the gating excursion reaches the dead zone d (0.95
       ps at tt), and 1.72 ps with a frozen code, against the deterministic jitter row of 2 ps.
     - serious
     - Blank 4 pulses once locked, with d and the freeze margin reduced to match, chosen in the
       model from the measured phase response and LSB.
     - Built in the logic: once locked, skip blanks the 4 pulses before each gated decision, with
       a zone of 3 trim steps and a freeze margin of 1 (register 3). The blocks bench's model cold
       starts hold their codes at tt, ss and ff with a static phase of 1.08 to 1.71 degrees, and
       the logic bench passes all its cases (runs of 4f0a7a5, model). The loop bench's jitter run
       reads the locked gating on transistors (R32), with the code the preset gives and not at the
       zone's edge.
   * - R27
     - The resistor DAC's LSB changes 1.7 times across a band and it spans 54% of the band's
       centre, so one dead zone cannot fit it and the code changes once in the model's hold at tt.
     - serious
     - Current-steering cells, one pmos device a cell sized with its weight, mirrored from the
       bias reference, with a span near 25% and the bank's steps re-planned.
     - Not built yet: the current-steering DAC (signoff/pending, dac_current_cells). The blocks
       bench prints the LSB at both ends of the band nearest 4.8 GHz (4.90 and 2.88 MHz at tt)
       and the carry steps. The narrower locked zone of R26 holds the code with the resistor
       DAC's uneven LSB (model row code_hold met at tt, ss and ff).
   * - R28
     - The cell currents follow the supply: 10 mV moves the ring 82 MHz at tt and 4.8 GHz, more
       than its whole 78 MHz lock range.
     - serious for a product
     - The current cells of R27 from a reference that does not follow the supply, with the
       ring's free-running frequency at the supply plus and minus 10 mV printed at every corner.
     - The ring bench prints the free-running frequency at the supply plus and minus 10 mV at
       the setting nearest 4.8 GHz (82.8 MHz at tt). The current-steering DAC is not built yet,
       so the design target is missed (signoff/pending, supply_sensitivity).
   * - R29
     - The receiver senses ckin_p alone, so common mode on the forwarded clock moves every edge:
       with 50 mV of common mode at 330 MHz its edges spread over 74.5 ps at tt.
     - moderate
     - First and second stages that sense both inputs: complementary pairs on shared tails gated
       by the opposite output, the second stage on both outputs of the first. The loop bench's
       start and the model's pick were mended for its first pulse (doc/failures.rst).
     - The receiver bench inside the blocks bench (benches/rx_bench.py) prints the edge spread
       and duty distortion with and without 50 mV of common mode at every corner. The spread
       is about 2 ps against the 1 ps design target (signoff/pending, receiver_common_mode).
   * - R30
     - The model's cold start, swept over 1.6 to 2.4 GHz, misses at clocks between the blocks
       bench's three. At some the ring beats while the zero reports settled and a frozen code
       never moves again. At others the code sits near the zone's edge, where neither four
       agreeing pairs nor sixteen split ones come in a row, so lock comes after 5 to 11 us or
       never, or lock qualifies with the pull-in gating and the locked gating's zone then steps
       the code in the hold.
     - serious
     - Count windows that slip step the code towards the injection by their error, whatever the
       zero's state. Before lock the code is judged over windows of sixteen pairs, four agreeing
       pairs in a window step it and a window without a step finds it inside. Lock qualifies in
       a second window with the locked gating. A frozen code is released once by the same rule
       before lock.
     - The blocks bench's cold start and hold at 17 clocks from 1.6 to 2.4 GHz at 48% duty at
       each corner, with the phase response measured nearest each ring, the worst of each row
       printed with its clock. Its cold-start function on the fitted parameters of a clean-clone
       sign-off run of 082a84f met all three rows at tt, ss and ff (model). The same cases every
       5 MHz, 161 clocks a corner, missed at 13 (tt), 30 (ss) and 8 (ff) clocks before the fix
       and at none after it, except two ss clocks whose code parks 1.6 and 1.8 LSB low with 2.1
       and 3.5 degrees of static phase. The logic bench's cold starts at eleven clocks off the
       50 MHz grid at tt.
   * - R31
     - A 10 mV supply step makes the locked ring slip without end, and neither tracking nor the
       lock monitor reacts.
     - serious
     - A second change of qpol within 512 ckl cycles marks a beating ring. It clears locked and
       the freeze and returns tracking to pull-in, and the count windows step the code back. The
       search runs again only after a lost clock or a code at an end, when restart_enable allows.
     - The logic bench steps the forwarded clock by +1.5% and -1.5% after lock at 2.4 GHz and
       prints the times from the step (model, tt): the flag after 26 and 20 ns, the new lock
       after 3.11 and 3.53 us, with no new band search. tests/test_track.sv and
       tests/test_sequencer.sv check the beat, the count step and the loss of lock.
   * - R32
     - The deterministic jitter at 48% duty is set by the pulse gating, and the loop run of 85 ns
       never leaves pull-in gating, because locked takes two count windows (about 430 ns). Eight
       pulses blanked every 8.33 ns move the edges 1.2 to 1.5 ps early, and the I and Q edges of
       the run at tt spread 1.85 and 2.06 ps peak to peak against 2.
     - serious
     - The jitter run reads the locked state. A reset value of the logic (LOCKED_RESET) starts a
       preset start locked, blanking 4 pulses every 8 ckl cycles from the first cycle with the
       zero held, and the loop bench runs the transistor deck from it at 48% duty beside the
       lock run. The count and pace were chosen on the model at tt (``make gating``). Four
       blanked pulses move the outputs 0.17 ps for each MHz of ring error and eight move them
       0.34 ps, so with the zone of 3 trim steps (0.19 ps each) either stops near 0.56 ps of
       excursion at the zone's edge. Four pulses hold a zone of +-3.3 MHz, which is wider than
       the largest carry step, where eight hold +-1.7 MHz and would freeze. A pace of 15 cycles
       gave the same peak to peak as 8, since the ring relocks within about 4 ns.
     - The loop bench's jitter run, row deterministic_jitter, on transistors with a 1 ps step
       over 202 cycles from 13 ns: dj_pp_ps 0.77 ps at tt (I 0.59, Q 0.77), 0.77 ps at ss (I
       0.69, Q 0.77) and 0.64 ps at ff (I 0.43, Q 0.64), with the gating's excursion at 0.25 to
       0.47 ps (runs of f07d229 read with the window of a89b5ba). The jitter run does not yet
       start with the preset code at the zone's edge, which R26 asks for.
   * - R33
     - With 12 mV sigma of threshold mismatch on the ring's devices, 4 of 15 draws at tt, band
       2 code 172, stop within 3.5 ns, latched with both I nodes high and both Q nodes low.
       Around the two stages the common mode sees two inversions, a positive loop, and
       latches of half the inverters' strength load it too little.
     - serious
     - Cross-coupled latches of 4 fins a side, with the ring's supply switch widened from 12
       to 36 fins and the base current from 12 to 16 fins to win back the speed, and a
       mismatched start in the ring bench at every corner.
     - The ring bench starts the ring from its preset over seeds 1 to 10 at the settings
       nearest 4.8 and 3.2 GHz at tt, ss and ff: no dead seed in the sign-off run of ca0ef5c,
       and none of 200 at each corner in ``make ring-seeds`` of 43890dd. Coverage and overlap
       stay met at all five corners (doc/margins.rst). A review of the change ran 20 to 50
       further seeds at each of ten settings (the tuning range's ends, settings between 3.2
       and 4.8 GHz, ss at -40 C, ff at 125 C and 0.665 V, tt at 0.665 V) with no dead draw,
       and its two
       bench faults (starts that ngspice gave up on at 8 ps, slow draws judged at 3.5 ns) are
       mended (doc/failures.rst).
   * - R35
     - The Q buffer's skew code spans +-16 steps of 0.37 to 0.55 ps, which is +-6.8 degrees at
       3.2 GHz at ff, while the ring alone gives up to 4.7 degrees there and the buffers add 1.8
       degrees sigma.
     - serious
     - A sixth skew bit, with I held at mid-code 32, at the same step.
     - The buffer deck (benches/buffer.sp) gives a reach of -11.6 / +10.8 ps at ff, -13.2 /
       +12.4 ps at tt and -16.3 / +14.8 ps at ss, at least 12.4 degrees at 3.2 GHz, and the trim
       bench runs 3.2 GHz at every corner.
   * - R36
     - The locked zone is set in trim steps, so at 3.2 GHz, where the lock range is about half
       as wide, a code frozen at a carry could park far enough off to exceed 5 degrees of static
       phase (arithmetic at ff with a 1.6 GHz clock).
     - moderate
     - Not changed in the logic. The model now runs the clocks below 1960 MHz with the phase
       response measured at 3.2 GHz (47.8 MHz of lock range at ff against 102 MHz at 4.8 GHz),
       and the worst static phase over the range stays far from the limit, so the zone keeps
       one size for every band. Lock now qualifies with the locked gating, and a frozen code is
       released once before lock towards the code that the locked zone holds.
     - The blocks bench's cold start over the range at every corner: worst static phase 1.63
       (tt), 2.20 (ss) and 1.77 degrees (ff) at 17 clocks, and 2.23, 3.47 and 3.26 degrees over
       161 clocks every 5 MHz (model).
   * - R38
     - Each of the four skew searches must reach its own pair's lag, not the differential
       error. At ff and 3.2 GHz, seed 35, ip xor qp reads -13.1 degrees and in xor qn -0.2 at
       mid-scale, both searches of the first pair end at code 63, and the kept code is 47 where
       the model puts the zero near 49, so the trim leaves -0.73 degrees. The row would fail
       where one pair needs about 17.7 degrees. Over the 100 ring-bench seeds the pair lag has
       4.3 to 4.6 degrees sigma and no seed needs that much (review of the trim bench, one
       seed run on transistors and the rest from the saved ring runs).
     - moderate
     - Not fixed. A mode that drives the filter from both XORs at once would search the mean of
       the two pairs in one chopped pair of searches, and a status bit could flag a search that
       ends at 0 or 63.
     - signoff/pending, skew_pair_reach.
   * - R39
     - The settle count of 8 leaves 0.61 codes of a 16-code duty step at the comparator at ss
       and 4.8 GHz, since the detector's slow pole is 3.0 ns there, not the 1 ns of the plan.
     - minor
     - A reset value of 12, which leaves 0.08 codes.
     - The review's transistor run of the detector and comparator at ss; the trim bench's
       searches use the reset value.
   * - R40
     - At ss a fixed draw on ip's path leaves ip at 42.6% at code 16 and 47.9% at code 31.
     - serious
     - A centring resistor and a ladder of 0.5% steps that reaches 4.4 sigma.
     - Trim bench, case ip_path, every corner.
   * - R41
     - At ss the transistors' zero, stepped off delay 3 in lock, never settles or gates; the
       model's gates, 22.6% off.
     - moderate
     - Not fixed; three attempts listed.
     - Loop bench, case ss_trim_end.
