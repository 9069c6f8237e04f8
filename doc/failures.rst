Design failures
===============

Each entry is a failure met while building the blocks and the loop, with its cause and its fix.

Floating body in a ring prototype
  A first ring prototype tied its pmos bodies to a node that was not a port of the inverter
  subcircuit, so the operating point was singular. Bodies of pmos devices on the virtual supply
  are now tied to that rail.

Bank capacitors barely switched
  nmos gate capacitors with their channel tied to a low line only invert above about 0.25 V, and
  the ring swings from 0 to about 0.45 V, so eight bands spanned only 1.25 to 1. The bank now uses
  pmos gate capacitors whose channel line is driven high to switch them on, which stay inverted
  over most of the swing.

DAC span shrank at ss
  With resistor-defined cells from vdd, the DAC span fell from 1.26 at tt to 1.18 at ss, below
  the band step, because the headroom above the virtual supply shrinks with the supply. The cells
  were made 33% stronger and the bank's step reduced to about 1.16, which keeps adjacent bands
  overlapping by more than 30% at tt, ss and ff in the ring sweep.

Injection far too strong
  Minimum-length injection switches of one fin gave a single-pulse phase response of 27 degrees
  peak to peak at 5 GHz, a lock range near 390 MHz against the 55 to 65 MHz aimed for. A channel
  length of 168 nm brought it to 7.8 degrees (about 110 MHz), and the switches are now 280 nm
  long.

Preset codes lost before the first injection pulse
  The release latch samples run at every injection pulse, and the logic's outputs are only
  defined once d_cosim has evaluated. The loop bench therefore pulses rst_n at 2 ps, and the logic
  takes its preset codes and run as reset values, which are parameters of the logic.

vlnggen drops quotes
  Verilator parameter overrides given as sized literals (9'd270) reached Verilator without their
  quotes and failed to parse. The d_cosim wrapper takes integer parameters and sizes them itself.

vlnggen output name and silent failure
  vlnggen names its library after the first .v argument and exits 0 when Verilator fails, so with
  .sv sources it wrote a hidden file .so. The build renames the output and fails when it is
  missing.

Wide d_cosim vectors
  The Verilator shim maps each bit with a shift of an int, so a vector over 32 bits maps the wrong
  bits. The wrapper splits its outputs into two vectors of 29 and 30 bits.

Missing logic library passes silently
  With the library missing, ngspice prints that d_cosim failed to load it, runs with every output
  at 0 and exits 0. The batch runner fails on that message.

Icarus reset check saw no edge
  With rst_n at 0 from time 0 there is no negedge, so the asynchronous reset never fired and the
  outputs read X. The reset test drives rst_n from X to 0, a real power-up edge.

Divider reset polarity
  The series reset pmos in the divider's precharge stage was gated by rst_n, so it was off in
  normal operation and the divider never toggled. It is gated by the internal active-high reset.

Slimmer pick loading
  A disabled pick gate loaded its delayed node less than an enabled one, so rising and falling
  pulses differed by 5 ps depending on pick_edge. Each side now carries the same load whatever
  pick_edge selects.

Slimmer delay-node kick
  With the delayed input at the top of the NAND stack, the falling middle node coupled through
  the gate and pulled the delayed node down early, and no pulse formed. The delayed input sits at
  the foot of the stack.

Slimmer pulse collapse
  Pulses under about 11 ps at tt died in the NOR2 of the sampler-path dummy. A stronger splitter
  and 12 ps pulses at tt fixed it, at the cost of 16 to 18 ps pulses at ss, over the 15 ps target.

Drain-tied dummies
  Gate-load dummies with drain tied to source gave a singular matrix at ff and -40 C, and the
  operating point failed. Load copies are small inverters driving a local net.

Receiver cross-couple
  A cross-coupled pair on the receiver's second stage had a loop gain above one and latched at
  DC. It was removed.

Latch loading on StrongARM outputs
  A NAND latch loaded the two StrongARM outputs differently depending on the held state, which
  gave a 7 mV systematic comparator offset. Each output first drives an inverter, and the
  comparator's NAND latch takes its StrongARM input on the foot device, whose source stays at vss.

Sampler trim gain
  Kickback moved the trim nodes, which were held only by 27 kohm and 4 fF, and the trim step fell
  to 2.3 mV. The ladders were made 14 kohm and 10 fF with wider drivers on the top bits.

Picks while ckl is high
  The set path of the sampler's clock latch cannot be gated by ckl without adding to it, so a pick
  while ckl was high clocked the StrongARM. A foot device under the tail, gated by inverted ckl,
  stops that.

Sampler aperture
  The StrongARM's input pair works in weak inversion at the ring's crossing level, so its
  decision zero lies 27 ps after the pick pulse at 4.8 GHz (46 degrees). The dummies in the
  injection branch cover the latch and the pick gate but not this aperture.

Lock point away from the Q crossing
  With one-sided injection on I, the first ring locked with the pulse about 20 degrees before the
  rising I crossing, and its phase response had no single lock point near any crossing (its
  zero-offset point lay 42 degrees after the falling I crossing). A sampler on Q therefore read one
  sign on every decision. The injection now shorts the I pair through a switch across it, and the
  phase-response bench puts the stable zero 4 to 10 degrees after each I crossing at tt, ss and ff.

Preset far from the loop's own frequency
  A ring search with older, lighter buffer and sampler loads put the preset 4% above the loop's
  free-running frequency, far outside the lock range, and the loop slipped continuously. The
  search deck carries the same buffers, sampler and divider load as the top.

Buffer input loading
  A 100 kohm self-biased input stage looked like about 20 kohm at the ring node. The buffer input
  is a 2 fF coupling capacitor into a 1 Mohm self-biased inverter.

Nonlinear binary skew trim
  The wiring capacitance on floating bottom plates made the small bits of a binary skew trim
  nearly useless (1.4 ps and 0.08 ps on the two sides of the centre code).

Detector device count
  The first detector used 134 FinFETs, mostly per-mode copies and balancing spares. It was
  rewritten as a pass-gate selector, a pass-gate xor and xnor, a chop swap and two drivers (41
  FinFETs). At tt on its bench it shows a 1.5% duty offset and a 3.7 degree quadrature offset,
  because the complementary operand is one inverter earlier than the true one.

Operating point of the whole loop
  The operating point of the full analog top with the logic failed through gmin and source
  stepping. The loop run starts with uic from preset voltages on the ring, its supply and the
  receiver's self-bias nodes, as the loop is specified to start from preset codes and voltages.

Loop aborts with a 4 ps step
  The whole-loop runs at tt stopped between 3.9 and 6 ns with "timestep too small" at a step of
  5e-24 s, 30 to 70 ps after forwarded-clock edges, with trap or gear and with or without the
  logic. Removing the two dividers of the logic clock removed the stop, and so did a maximum step
  of 2 ps, which the loop run now uses.

Loop at tt
  The closed loop on transistors at tt, from the preset found by the ring search and a phase
  error near 90 degrees, locks by injection within 20 to 60 ns, but the tracking filter keeps
  stepping the code, because the sampler's zero does not sit at the lock point and the zero
  calibration that would trim it is not built yet. Three recorded attempts, each a 100 ns run of
  benches/loop.py at tt:

  1. Four inverters (14 ps) of injection delay for the sampler's decision time. The I crossing
     fell 9 ps before the decision instant, bb stayed 1, and the code stepped up at 50 and 90 ns.
     The last 32 output edges spread over 6.9 degrees.
  2. Six inverters (21 ps). The I crossing fell 3 ps early, bb stayed 1, the code stepped up at
     50 and 90 ns, and the last 32 edges spread over 6.4 degrees.
  3. Six inverters and 0.5 fF (24 ps). The output phase came within 5 degrees of its final
     value at 61 ns from a start 112 degrees away, but bb stayed 0 and the code stepped down at
     56 and 96 ns, so the run fails as still moving.

  The dead zone is 10 trim steps (3.5 degrees), and one DAC step moves the lock phase by several
  degrees, so a fixed delay cannot hold the zero inside it at every corner. The fix is the zero
  calibration of the plan (the split trim on rising and falling pulses with the code held).

Sampler kickback on the ring
  With the sampler on the I pair, its decisions at the ckl rate kick the ring nodes, and the
  output phase carries a wobble of 3 to 4 degrees peak to peak with a period of eight ring
  cycles. The deterministic jitter row will see it.

Ring bench operating point at ff
  At ff the ring bench's operating point fails for some bands at the release latch's internal
  stack node, which floats while the injection is held low. The rows coverage_low, coverage_high
  and band_overlap stay open at ff and ff_wires.

Injection lost at ss
  The first slimmer bench looked for the injection peak within 60 ps of the clock edge, and at ss
  the pulse arrived 72 ps after it, so the bench read 2 mV and the pulse was recorded as lost.
  Measured with a window that runs to the end of the half cycle, the pulse was there (641 and
  662 mV). The slimmer has since been rebuilt without the delay chain, and its bench measures from
  each edge to the end of its half cycle at every corner.

DAC search on a count of exactly 8W
  A plain successive approximation missed the best code by more than 2 LSB on 122 of 243 targets
  in the frequency calibration's unit test (worst 18 LSB), because a window that counts exactly 8W
  cannot tell on which side of the target the ring is, and at W = 16 that spans 16 LSB. On a tie
  the search now steps to the middle of the interval still open, and the same sweep misses none.

Watchdog sampling ckl directly
  A locked ring runs ckr at exactly the ckl rate, so ckl sampled on ckr looked constant and the
  watchdog raised false alarms in its unit test. It watches a ckl/16 heartbeat instead, cleared on
  its second edge after a restart so that the ckl side still sees the flag.

Prescaler counts down
  The divide-by-2 stages toggle on the rising edge of the stage before, so the prescaler's state
  counts down. Adding it to 8 times the ckr edges gave wrong counts, and the window count is now
  8 x edges - cnt.

Code hunting after a step
  In the tracking logic's closed-loop unit test (+2 LSB start, rising crossing) one LSB moved the
  locked phase by about 15 trim steps, and the zero, following at one step per ungated decision,
  still lagged after the 16-cycle blank, so the next pairs read the old error and the code hunted
  between two values. Every code step now makes the zero acquire again from a step of 4, and gated
  decisions wait for its reversals at step 1.

Zero held at the end of the coarse range
  With a -3 LSB start on the falling crossing and an aperture that needed two coarse steps down,
  the static phase and the aperture together lay beyond the coarse range, the zero was held at
  delay 0 and never counted as settled, and tracking never started. A zero held at an end now lets
  tracking run, because the pairs then pull the code the way that brings the phase back into range.

Reversal window shorter than a locked step
  A locked step needs at least 272 ckl cycles (16 pairs of 16 cycles and the blank), so a reversal
  window of 128 cycles could never freeze the code once locked. It is 1024 cycles.

Enable in series in the pulse gate
  With the skip enable as a third series device in the gate that forms inj, the pulse peaked at
  440 mV at tt on the slimmer bench. The enable moved into the gate that makes the stop signal, so
  the final gate has two devices in series.

Triangular pulses at ss
  A single gate making the stop signal ended the pulse on a slow ramp, and inj peaked at 554 mV at
  ss. A gate and one inverter give the stop a sharp edge.

Rising and falling pulses of unequal width
  With the pull-down devices of the pulse gate in one order, the falling-edge pulse also charged
  the node between them, and the widths differed by 3 ps. Two halves in opposite order fixed it.

Coarse delay skewed between edges
  Unequal chain inverters under the switched capacitors of the coarse delay delayed rising and
  falling edges differently, by up to 19 ps at code 7. Identical inverters, with each bit's
  capacitance split over two nodes of opposite polarity, fixed it, and a third inverter restored
  the edge rate that the splitter needs (1.4 ps of skew at ff and code 7 before it).

Release pulse runts
  The release gate driven from one-fin inverters gave runts of 0.43 to 0.54 V. Stacked two-stage
  delays in its own path fixed it.

Slimmer operating point at ff
  The DC operating point of the slimmer bench fails at ff because of its latches and the divider,
  so the bench starts from zero (uic) and measures after 1.2 ns.


Presets lost in the loop deck
  Verilator starts every flop at zero, so the reset synchroniser's output was already low and
  never fell when rst_n was asserted, and the logic's outputs stayed at zero until a ckl edge.
  The loop deck has no ckl until the forwarded clock starts, so the release latch took run low
  and stopped the ring. The synchroniser now holds ones while in reset, so its output falls on
  the first assertion of rst_n in every simulator.

Tie-on gates at vdd loaded the ring
  Injection stacks of five and seven devices with their tie-on gates at vdd put their internal
  nodes on the ring, and band 2 code 265 fell from 4.80 to 4.41 and 4.29 GHz. Three devices with
  their tie-on gates at vv brought it back to 4.71 GHz.

Ring decks that start from an operating point
  The operating point of the free-running ring deck diverged at ff and at some settings at tt, and
  with the slimmer in the deck it did not converge at all. The ring decks start with uic from the
  ring's preset state, its supplies and the release latch's node, and count periods only after
  3.5 ns, because the ring's supply takes about 3 ns to settle from the preset (the first runs
  read 4.65 GHz where the settled ring ran at 4.47 GHz).

Vanishing step at the stop time
  Ring runs with a 2 ps step stopped with "timestep too small" exactly at their stop time (at
  6.5 ns, 6.51 ns and 7.0 ns), though every point before it was computed, and the batch runner
  fails such a run. Steps of 1.5 and 2.5 ps ended cleanly, so the ring decks use 2.5 ps.

Receiver started at zero
  The loop deck starts with uic, and the receiver's coupling capacitors saw the pad nodes jump from
  0 to their bias, which drove the first stage into saturation for several of its 6 ns time
  constants, so no clock reached the slimmer in the probe run. The bench now takes the receiver's
  operating point with the clock parked and starts the pads and every receiver node from it.

Sampler latch would not set
  The sampler's clock latch, a NOR2 of 4/2 fins driving a 6/4 inverter, could not close its loop
  within a 10 ps pick. A 3/2 inverter and a stronger reset-side NOR2 fixed it at tt, and ss needs a
  pick of 12 ps (the slimmer gives 23.5 ps there).

Ring slowed while the sampler decided
  The pmos input pairs invert only while deciding, so the ring ran about 3% slow for half of every
  ckl cycle. pmos dummies that invert while the sampler is idle keep the load constant, and the
  residual disturbance is 0.1 to 0.3 ps.

ngspice comparison operators
  In the sampler bench, > in a let statement was read as a redirection, so every bisection
  returned garbage. The bench uses gt and lt, and a test checks the control block for < and >.

Coverage lost to the sampler's load
  The new sampler's isolation gates and dummies and the injection stacks slowed the ring by about
  9% at a given band and code, and coverage_high fell to 4.42 GHz at ss_wires. The reference
  current was raised by a quarter and the DAC's cells to 1.8 times their current, which brought
  band 0 at code 511 to 4.80 GHz at ss_wires. Doubled wires still cost 12% at the top band (5.45
  against 4.80 GHz at ss), far more than the 2% the band plan allows, because the injection stacks
  and the sampler's gates put many small nodes on the ring.

Current-steering DAC cells
  pmos current cells of a few fins each, in weak inversion at about 58 nA an LSB, move by 44% for
  12 mV, so separate unary and binary cells gave carry steps near 3 LSB sigma. Binary groups that
  live inside the next unary cell cut the largest step to 0.26 LSB over five seeds at tt, but the
  430 devices made each ring run four times slower, and the coverage at ss_wires was lost. The
  cells are kept out of the product until both are solved.

Coarse delay hunting in the first repaired loop
  The first loop run at tt with the repaired injection (140 ns, band 1 code 184) locked within
  about 12 ns, but its zero reached the fine limit of 24 steps after a code step, the coarse delay
  stepped from 3 to 2, and one coarse step moved the crossing by about 30 trim steps, so the zero
  ran to the other limit and the delay stepped back (lock_ns 125 ns). The fine limit is now 31
  steps, which spans a whole coarse step.


Pulses in the preset's start transient
  The phase-response bench stopped at tt and ff_wires because its reference run did not hold a
  steady period. The first cycle after a preset start is 6 to 12% short, because the devices'
  internal nodes cannot be preset and start from zero under uic, and the first pulses at 3.2 GHz
  fell in that cycle. The first pulse now comes two ring cycles in, and the steadiness check covers
  the periods from one cycle before it. The 5 ns free run was already settled (312.62 ps at 5 ns
  against 312.66 ps at 9 ns at tt), so it was kept.

Zero loop too slow at ss
  A step of 4 trim steps halving to 1, one step a decision, walked about 40 trim steps in 36 ns at
  ss and then ignored 16 decisions after its coarse step, so gating began only at 115 ns. The step
  now grows to 8 until the first reversal, the zero holds at its limit for one decision before a
  coarse step, acquisition restarts at 8 after it, and the blank is 4 decisions (register 0xb reads
  0x1c after reset).

Growing step while following a code step
  The ungated decisions after each gating still carry part of its drift, and a step that could grow
  turned that into swings of 8 trim steps, so the zero never settled after a code step. The step
  never grows once the zero has settled.

Growing step with late decisions
  At ss_wires the decisions arrive two samples after the trim that caused them, so a zero on the
  crossing moved three times in a row at the unit step, the step grew, and reversals at the unit
  step were never counted (no gating in 120 ns). The step grows only before the first reversal, and
  a unit test feeds decisions two samples late.

Ring frequency read before it settles
  The ring decks count periods from 3.5 ns, but the ring's frequency keeps falling for about 8 ns
  after a preset start (1.1 ns time constant, 0.27% at ss) although vv has settled. The loop bench's
  preset at ss (band 1, code 331) was therefore 6.8 LSB slow, which took the zero through a coarse
  step and left tracking too little time. From code 338, which the settled ring puts within 0.4 LSB,
  the ss loop locked in 9.0 ns with no coarse step. parked_error_lsb uses the same window.

DAC carries that go backwards
  The blocks bench measured every unary carry of the band nearest 4.8 GHz as a step down, -3.7 LSB
  at code 31 to 32 at tt and -5.0 LSB at ss. Each switch sat at the lower end of its cell's
  resistor, so its gate saw only about 0.46 V, and the on resistance of a one-fin switch was about
  15% of a 57 kOhm unary cell but under 1% of a binary cell. The switches now sit at vdd and their
  fins follow the cell's weight (16 for a unary cell down to one for the two smallest binary cells),
  so the on resistance is the same small share of every cell. The step at code 31 to 32 is now 0.99
  of its neighbouring steps at tt.

DAC step shrinking with the code
  The release switch of four fins between the DAC's sum and vv dropped about 0.1 V at full scale,
  which made the DAC's step 2.6 times smaller at the top of its range than at the bottom. It now has
  32 fins and every cell resistor is 1.5 times larger, which keeps the full-scale current. The step
  near code 32 is still 1.26 times the mean LSB of the lower half at tt and 1.32 at ss, because the
  resistor cells lose headroom as vv rises (0.45 to 0.53 V over the codes at tt) and the ring's
  frequency rises less than its current. Current cells would remove it (see Current-steering DAC
  cells).

Sampler zero search open at ss
  With the sampler bench's 10 ps pick, the decision never changed at ss and the search ran to both
  ends. The slimmer's own pick is 18 ps wide at tt and 23.5 ps at ss. The replay and offset decks of
  the blocks bench use the measured pick width, which moved the zero at tt from 17.8 to 12.7 ps.

Model deciding half a pulse early
  The blocks bench measures the sampler's zero from the pick's centre, but the sampler model decides
  a set time after the pick's rising edge, so the model sampled about 5 ps early. The fit now adds
  half the model's pulse to the measured zero.

Model loop with the measured injection
  With the phase response measured at tt (144 MHz lock range at 4.8 GHz, about 2.5 times the plan's
  aim), the model's cold start never locked at 1.6, 2.0 or 2.4 GHz with 48% duty. skip rose with
  ckl, but the sampler decides on the first pick after ckl falls, so the gated decision saw only three
  blanked pulses, and the next ungated decision came three pulses after the injection resumed and
  still carried more of the drift than the gated one. The zero loop followed it, and at code 275
  (5.8 LSB fast) gated minus zero read -1.35 degrees, the wrong sign. skip now comes from a flip-flop
  on the falling ckl edge and closes at the gated decision, which sees seven blanked pulses, and the
  zero loop withholds the first ungated decisions after every gating (relock, 3).

Hunting in pull-in
  Where one DAC step moves the gated phase further than the whole dead zone (3.5 degrees in the lower
  half of band 2 at tt), the code stepped back and forth during pull-in and never qualified, because
  only a locked code froze on a reversal. A reversal now freezes the code in pull-in too.

Testbench reset without a falling edge
  A model testbench that started with rst_n low gave the logic no falling edge in Verilator, so its
  asynchronous reset never fired, zero_limit read 0 and the coarse delay stepped at every decision.
  The testbenches start rst_n high and then drop it.

Unknown in a wide concatenation
  Icarus reported an unknown in the reset test's 227-bit concatenation of outputs although no bit
  was x or z. Each output vector is now checked on its own.

Phase-step level across the delayed edge
  The crossing pair that spans the phase step reads a stretched half period, which pulled the level
  before the step and cut the measured time constant by 10% on a synthetic trace. The level now
  ends at the last undelayed crossing.

Model gating out of step with the transistors
  Started one ckl cycle off, the model's gated windows fell one cycle away from the transistor run's,
  and its relock time constant read 2.81 against 3.22 ns. The model run is made twice, and the second
  start is shifted by whole forwarded cycles so that its gaps land where the transistors' do.

Mismatch copies from included cells
  In the sign-off run the blocks bench stopped at the sampler at every corner with "no subcircuit
  sampler", because sign-off gives a bench its cells as .include lines, and the seed copies were
  made from that text. The included files are now read in before the copies are made, and a test
  covers a netlist of includes.

Step comparison paired with the wrong clock edge
  The comparison took the pulse's latency from the probe run's first pulse, which follows the clock's
  second edge, so the model's pick latency read 237 ps at ff instead of about 27 ps and its gated
  windows fell one pulse away from the transistors'. Each pulse is now paired with the latest clock
  crossing before it, and the latencies around the phase step are checked. The phase-step error at
  ff fell from 21.9% to 12.0% on the kept sign-off run.

Assumed coarse delay step in the comparison
  The comparison's model placed the injection 2.5 ps a coarse code later, against 2.9 to 4.0 ps
  measured at ff and 4.2 to 6.2 ps at tt, which moved the model's decision point, and at ff_wires the
  model stepped its code while the transistors held theirs. The slimmer's pulse table is now measured
  beside the loop run at the same corner.


Sampler offset deck without an operating point at ff
  Every decision of the offset deck solved a fresh operating point, and the sampler's output latches
  are free during reset, so the solver could park bb at a metastable 0.33 V. At ff a few inputs
  defeated gmin and source stepping, and the transient fallback failed at the latch node la_m, which
  stopped the blocks bench at ff and ff_wires. Each solve now starts from the reset state given by
  .ic lines, with bb at a stated previous decision, and a 10 ps transient fallback stands behind it.

Not-equal in an ngspice control block
  The end checks of the offset deck and of the sampler bench's t0 search were written with !=, which
  an ngspice control block does not read as not-equal, so they never fired. They use ne.

Sampler split that depends on the last decision
  The split moves by 0.1 to 0.4 mV with the state that bb holds from the previous decision (0.12 mV
  at tt and 0.29 mV at ss at code 32), and the old deck left that state to the operating point. Each
  split is now the mean of a search after a 0 and one after a 1, and the difference is printed as
  sampler_hysteresis_mv.

Odd blanked set before a rising-pick decision
  ckl and skip change just after a rising forwarded edge, so a gated window blanks pulses from a
  falling edge to a rising one. With the sampler on the rising pick, the seven pulses before the
  gated decision held four falling and three rising ones, and at 48% duty the gated phase missed one
  net falling kick (-1.0 degree, the code parked 0.8 LSB fast at 2.0 GHz). The sampler now takes the
  falling pick by default, which puts four of each before the decision.

Dead zone narrower than one DAC step
  The lower half of each band has an LSB about 1.7 times that of the upper half (4.3 MHz at band 2
  code 172 at tt), which moves the gated phase by about 2.6 degrees. With a probe of 3 or 4 trim
  steps the whole zone was 1.9 or 2.6 degrees, so the transistor loop at tt stepped its preset code
  once at 99.8 ns, inside the last 20 ns before the phase step. The probe resets to 5 (a zone of 3.2
  degrees), and the tt and ss loops held their codes.

  With a probe of 5 the model's 2.0 GHz cold starts and its reset during calibration still change
  their code once in the 10 us hold (logic bench, tt parameters). A probe of 6 (a zone of 3.8
  degrees at tt) was tried. All three then held their code, and so did the transistor loops at tt,
  ss, ss_wires and ff_wires up to the phase step (loop bench runs), but with the parameters fitted
  at ss the 1.6 and 2.0 GHz cold starts changed their code once in the hold, and at ss_wires the
  2.0 GHz cold start took 5.28 us, over the 5 us of the row cold_start, with its code parked
  1.8 LSB off where the upper half of the band's smaller LSB widens the zone to about 2.6 LSB
  (blocks bench runs at ss and ss_wires, model). The probe stays at 5.

Step figures with the slower gating
  Gating once locked now recurs every 8.3 ns, and the step measurements averaged over windows sized
  for 3.3 ns, so a gating bump stayed in the final window and the settle check failed. Every level is
  now averaged over whole gating periods measured from the run's own skip, and the run stops at
  145 ns instead of 135 ns so that the final window after the frequency step fits (175 ns with the
  bench option of a phase step at 130 ns, below).

Preset code stepped at ff with the falling pick
  In the sign-off run of afef9ec the loop at ff locked in 4.3 ns and then stepped its preset code
  from 199 (+0.17 LSB) to 198 (-0.83 LSB) at 88.1 ns, so the row lock missed at ff. A bench run
  with the rising pick and a probe of 4 had held 199. The gated decisions at ff read about one LSB
  more drift than the code's own error, which the model does not show.

  A bench run with a probe of 6 stepped at the same 88.1 ns, because every gated decision from 28 ns
  on read the same way at both probes, 6 trim steps (about 1.7 degrees) either side of the zero. In
  that run the ring's I crossing moved 1.6 degrees over the 8 blanked pulses of a gating (ring
  phase against the forwarded clock, from the run's waveforms), where its parked error of +0.17 LSB
  (4.74 MHz an LSB) gives 0.5 degrees, and the pick's own timing was the same within 0.01 ps in
  gated and ungated cycles. After the step the code held 198 to the end of the run.

  The tt bench run with a probe of 6 shows the same over-read. Every gated decision from 41 ns on
  read late at both probes, and the fourth agreeing pair stepped the code from 172 to 171 at about
  101 ns, just after the phase step. Four agreeing pairs at the pull-in pace take about 67 ns once the zero has settled,
  so a single code step can land after 80 ns, inside the last 20 ns before a phase step at 100 ns,
  even when the code then holds. With the phase step at 130 ns (frequency step at 145 ns, stop at
  175 ns, options of the loop bench; the sign-off run keeps 100 ns, see "Sign-off run over two
  hours with the longer loop run") a bench run at ff with a probe of 6 held 198 from 88.1 ns to the
  phase step, a lock in 4.3 ns with a parked error of -0.83 LSB. Its gated decisions read beyond
  both a probe of 5 and one of 6, so its code steps come at the same times with either. With a
  probe of 5 and the 130 ns step the loop bench at ff holds 198 from 88.1 ns to the phase step, and
  the tt run steps 172 to 171 at 101.5 ns and holds it for 28.5 ns. The tt output stays within 6 degrees of its final phase from
  about 20 ns, and the code step moves it the last 4 degrees, so its 5 degree lock time reads
  98.9 ns, just inside the 100 ns of lock_typical. The row lock stays listed for the sign-off
  run's miss at ff, and the over-read is followed under "Model stiffer after a frequency step".

Model stiffer after a frequency step
  With the repaired gating and the phase step at 100 ns the model's static phase change after the
  0.2% frequency step was 10.3 degrees against 15.1 on transistors at tt (31.6%), where the old
  gating agreed within 6.8%.

  The two runs did not hold the same code through the frequency step. The transistor loop at tt
  stepped its code from 172 to 171 at about 101 ns, just after the phase step, and the model kept
  172. Before the steps the transistor ring's phase moves 0.27 degrees a cycle while gated, against
  0.125 in the model, whose ring runs at the ring deck's frequency (parked error +0.39 LSB), so the
  transistor loop's tracking pairs already leaned towards a lower code. The transistor ring's
  change of 1.06 degrees a cycle (14.1 MHz) after the frequency step is the 9.6 MHz step of twice
  the forwarded clock plus the one-LSB code step (4.3 MHz), so the figure's miss came from the code
  step, and the code step from about 0.45 LSB (1.9 MHz) of gated drift that the model's ring lacks.

  With the phase step at 130 ns both runs step to 171 before it and hold it through both steps,
  and the figures agree within 2.2% at tt and within 7.8% at every other corner (loop bench runs
  at each corner, schematic and model). The extra drift itself stays. It is not in the ring deck's
  frequency, whose sampler is never clocked, nor in the single-pulse phase response. Clocking the
  sampler from the slimmer's own pick, with no injection pulse, raises the free-running ring at tt
  (band 2 code 172) by 0.58 MHz with the pick centre 16 ps before the I crossing and by 1.9 to
  2.2 MHz with it 7 to 3 ps before (ring decks with the sampler clocked and unclocked, 128 cycles
  each, schematic). In the tt loop run the pick centre sits 14.3 ps before the crossing in gated
  and ungated cycles alike (loop bench run at tt with the 130 ns step, its waveforms), so the
  sampler's kickback gives about 0.7 MHz (0.16 LSB), a third of the extra drift, and the model does
  not carry it yet. The sign-off run keeps the 100 ns step and its 31.6% miss at tt
  (model_frequency_step). Open.

Zero loop hunting at the top of band 0
  In the logic bench's target at the top of band 0 (a 7.2 GHz ring, model with the tt parameters)
  the zero loop moves between coarse delays 2 and 3 and never settles. The model's sampler offset
  sets t0 to 15, so the offset trim clamps 15 steps from t0 on one side, and at 7.2 GHz a coarse
  step of about 5 ps is about 40 trim steps (the ring's slope there is 23 mV/ps against 2.9 mV a
  trim step), so neither delay brings the crossing inside the trim. Holding the zero inside the
  trim's room about t0 was tried in the model and still hunted, and was not kept. Open.

Loop bench in a folder with a capital letter
  A loop bench started with ``--dir`` in a folder whose path had a capital letter ran its ring
  search and logic build and then failed at the first loop run: ngspice lowercases the deck, the
  d_cosim library's path with it, and then cannot load the library. The bench now refuses such a
  folder before any simulation (tests/test_loop.py).

Sign-off run over two hours with the longer loop run
  With the phase step moved to 130 ns and the loop run stretched to 175 ns, each loop bench took 71
  to 75 core-minutes, and a sign-off run on 8 cores was on course for about 130 minutes. signoff
  starts the benches in the order of the specification's rows with one slot a core, so the five ring
  runs and the five blocks runs took the first slots, and two of the loop runs, the longest single
  runs, started only when a blocks run ended. Starting every bench and corner at once (``-j 16``)
  with the blocks bench at nice 10 was tried next: the loop runs still crept at about 2 ns of
  simulated time a minute among 24 busy processes, and the starved blocks runs were left with most
  of their work, so that run too was on course for over two hours, and both were stopped. The
  sign-off run went back to the phase step at 100 ns, one slot a core and the blocks bench's stages
  one after another, as in the 103-minute sign-off run of afef9ec. That run too was on course for
  about two hours on this machine: the blocks runs at tt, ss and ff were still running after 41
  minutes, holding the slots that the loop runs at ss_wires and ff_wires wait for. With the blocks
  stages side by side at normal priority the blocks runs at tt, ss and ff were still running after
  32 minutes, and the ring runs took 32 minutes. The sign-off run now starts every bench and corner
  at once (``-j 16``) with the 145 ns loop run, and the blocks bench runs its stages side by side at
  nice 5, so the loop runs start at once and the blocks runs take the cores they leave. No whole
  sign-off run has been made this way yet. The 130 ns step stays a bench option
  (``--phase-step-ns 130 --frequency-step-ns 145 --stop-ns 175``), and the rows that it meets stay
  listed until the work of a sign-off run is cut, for example by sharing the ring runs that the
  ring, blocks and loop benches each repeat.

Receiver deck on the slimmer's old ports
  benches/rx.sp instantiated the slimmer with 7 of its 13 ports, the list from before the release
  pulse, skip and the coarse delay were added, so ngspice stopped at "Too few parameters for
  subcircuit type slimmer" and the deck had not run on the present cells. It now drives pick_edge,
  skip and delay from static sources at their reset values, loads rel and relb, and carries both
  logic-clock dividers.

Receiver duty read while its coupling settled
  With uic the receiver's coupling capacitors start empty, and the self-bias through 40 kohm
  settles with a time constant near 2 ns at tt and longer at ss. The first cut read the duty from
  6 ns, where the distortion at tt was still 0.37% and falling (0.04% by 10 ns), and it took the
  duty from the time points, so the figure also moved with the time step. The deck now holds the
  inputs at vcm until 1 ns while switches across the self-bias resistors charge the coupling
  capacitors to the first stage's trip point, and reads the duty from interpolated crossings
  after 5 ns.

Detector deck on renamed nodes
  The detector deck set .ic on xdut.s_p and xdut.s_n, which the cell no longer has. ngspice
  ignored them with a warning, so the filters started from an operating point at a rail, and with
  their slower pole near 4 ns the output was still settling at 11.5 ns, where the deck read it.
  The offsets taken from those levels were biased by the settling. The deck now sets .ic on f_p
  and f_n, takes each level from the mean of the drivers ahead of the filter over eight whole
  periods, which the filter passes at dc, and reads the ripple at the output over the last period
  less its drift. The levels of its sources follow vdd instead of a fixed 0.7 V.

Measures at the stop time
  A find at the stop time of a run is out of interval in ngspice, and the detector deck failed on
  it. Its runs end 20 ps after the last point that they read.

Buffer deck figures under one name
  Every case of the buffer deck printed delay_ps, duty_p_pct and the rest under the same names, so
  the batch runner kept only the last case, at 3.2 GHz. The cases now print under their own index,
  and the deck prints the delay, skew step and duty step at 4.8 GHz from them.

Buffer deck operating point with its real loads
  With the prescaler's first divider as the load on y_p in place of an inverter, the operating
  point of the buffer deck failed at some codes (transient op, timestep too small), with
  singular-matrix warnings on the inner nodes of the skew trim's gate capacitors, whose drain is
  tied to their source. rshunt of 1 Tohm and of 10 Gohm each mended some codes and broke others,
  and at ff and -40 C the operating point failed with a copy of the divider's clocked devices as
  well. Every run of the deck now starts from zero (uic) with the input's self-bias at
  mid-supply, and each case is read from 7 ns, when the duty is within 0.01% of the settled
  value, and standby from 8 ns. With uic the whole divider is the load again, and the detector's
  input branch is copied from its cell. The inverter that loaded y_n was dropped, since the
  detector takes no input from in.

Divider deck too slow, and its top frequency read in reset
  div2.sp took 304 s at tt, most of it in a frequency sweep at 0.5 ps steps over 40 cycles and a
  104 ns hold at 2 ps. The sweep counted edges from the 18th cycle, which at 40 GHz comes before
  reset is released at 0.46 ns, so the top of the sweep failed for a reason of the bench's own.
  The sweep now releases reset after 4 cycles, counts 12 cycles from 8 cycles later at 60 steps a
  cycle, and stops at the first frequency that fails. The hold is 60 ns with a 3 ps step, since
  5 ps stopped at the first clock edge with timestep too small.

Divider deck operating point at ff
  At ff and -40 C the divider deck's operating point diverged (every node nan) and the deck
  stopped at its first line. Every run of the deck now starts from zero (uic) with reset asserted,
  as the slimmer bench does. The divider's top frequency at ss moved from 32 to 28 GHz with the
  start, so it is marginal there at 32 GHz.

Ring runs restarted with uic
  A ring run started from the whole node state of an earlier run with uic dipped the supply by
  2 mV and read 5.051 GHz in its first cycle where the earlier run had settled at 5.130 GHz (tt,
  band 2 code 256), because uic starts the devices' internal nodes at zero. Without uic the
  operating point is solved with every node held at its .ic value, and the restarted ring reads
  5.12994 GHz from its first cycle. Every ring run after the first of a bench now starts that way.

Slow states of the free-running ring
  Besides the ring's supply (300 fF on vr, about 0.9 ns), the buffers' self bias (2 fF into
  0.9 Mohm, 1.8 ns) and the skew code filters (0.6 ns) start from zero in a preset run, and they
  load the ring while they settle (the buffer inputs' mean moved from 0.27 to 0.35 V over 8 ns at
  tt). This is why the ring decks had to count periods from 8 ns. A run from the state of another
  setting carries these states over, and only the supply has to move, which two short runs of
  four to five cycles bring within 2e-5 of the settled frequency.

Vanishing step at a stop between grid points
  A ring run at ff, band 6 code 0, with its stop half a step off the 2.5 ps grid (3.17375 ns)
  ended on a 3e-24 s step exactly at the stop, and so did the same run 0.37 ps longer, which fell
  on the same place between grid points. Stops of 3.0, 3.3 and 3.5 ns ended cleanly. A run that
  fails within a step of its stop is now made again with its stop at 0.3 and then 0.8 of a step
  past a grid point; a failure anywhere else still fails the run.

Loop deck with a 3 ps step
  A maximum step of 3 ps would have cut the loop run's points by about a third, but the ff loop
  deck stopped at 73.5 ps on a vanishing step at the receiver's amplifier node. A 2.5 ps step ran
  (6435 points for 15 ns against 7940 at 2 ps, 14% less time) but moved the output phase by up to
  0.9 degrees against the 2 ps run, so the loop run keeps its 2 ps step.

Preset code stepped at ff, repaired
  The note "Preset code stepped at ff with the falling pick" above traces the step to gated
  decisions that over-read the drift by about one LSB, which four agreeing pairs of pull-in then
  follow. A preset start now takes the locked filter's sixteen agreeing pairs from its first pair,
  since its codes were calibrated before, while a cold start keeps four pairs for its pull-in. In
  loop bench runs with the phase step at 55 ns (frequency step 70 ns, stop 100 ns) the codes held
  to the end of the run at tt (172), ss (289) and ff (199), with lock in 8.1, 18.0 and 4.9 ns
  (schematic). The over-read itself is not repaired. A preset that is truly off now pulls in
  slowly, at least 267 ns an LSB at 4.8 GHz (model testbench tb/tb_loop.sv: the -3 LSB preset
  locks in 3.58 us against 0.60 us before).

Phase response read from an unsettled ring
  The phase-response runs of the earlier bench started each of their 25 runs from a 5 ns free
  run, and at tt the 4.8 GHz reference still ran at 4.7904 GHz against 4.8017 GHz settled, so
  every shift carried the reference's drift and the 4.8 GHz lock range read 78 and 80 MHz where the
  settled ring gives 81 and 83 MHz (rising and falling edge). Each curve is now one run that
  starts from a settled ring and applies its 24 pulses in turn.

Recovery tails between pulses
  With 24 pulses in one run, the ring between pulses runs 2e-4 fast at 4.8 GHz and tt (4.8026
  against 4.8017 GHz settled), because each pulse leaves a slow tail of about 0.7 a cycle. With
  three settling cycles after each pulse, points differed by up to 0.40 degree from pulses measured
  ten cycles out, most of it a common offset of about 0.15 degree, and the slope at the rising zero
  read -0.133 instead of -0.090 when the first pulse, which has no tail before it, fell near that
  zero. The first pulse is placed near an extreme of the response, the runs settle four cycles
  after each pulse, and the period between pulses is printed but not judged.

A dry run of make test started the sign-off
  The first form of ``make test`` started the sign-off in the background and the unit tests with
  a recursive make on the same recipe line, and make runs any line that holds $(MAKE) even under
  ``make -n``, so a dry run started a whole sign-off run. The sign-off now starts from a target
  of its own and writes its status to a file that ``make test`` waits for.

Model relock at ff with the phase step at 45 ns
  In the sign-off run of e5cb682, with the phase step at 45 ns, the model's relock time constant
  agreed with the transistors' within 8.9% at tt and 8.5% at ss but was 20.94% off at ff (1.33 ns
  on transistors, 1.61 ns in the model). The step testbench wrote the transistor run's locked
  code, trim and coarse delay into the model's registers about 22 ns after reset and restarted
  its ring in lock, while the transistor logic leaves reset at the preset codes and tracks at
  once, its ckl misses the first clock cycle, and its ring pulls in from about 316 degrees. At ff
  the transistors gated from 25.6 ns and the model not by the step. Drawing the model's clock 64
  half periods ahead (ff 10.9%, tt 17.1%, ss 49.2%) and a loop run with the phase step at 55 ns
  (ff 48.7%) moved only the start and were not kept. The model's logic now takes the preset as
  reset values, misses the same cycles, starts its ring at the transistor run's first-pulse
  position, and the zero trim for the comparison is read in the last ungated logic cycle before
  the step. Against the kept transistor runs of that sign-off run this gives tt 2.9%, ss 10.4%
  and ff 10.5%. At ss the model still gates from 34 ns at coarse delay 3, where the transistor
  loop steps to delay 2 and gates from 60.6 ns.

Sign-off run over 40 minutes with the ring table in one chain
  The first clean-clone run of the three-corner sign-off (e5cb682) took 45 minutes of wall time:
  the loop runs ended after about 36 minutes, but each blocks bench ran its 30 ring-table
  settings one after another at nice 5 and then its four phase-response curves two at a time, and
  the last of them ended at 45 minutes. The ring table now runs as two independent chains of four
  bands, and the two frequencies of the phase response run side by side.

Margins run's ring benches timed out
  The first margins run was started at nice 19 beside a clean-clone sign-off run, so that it would
  not take cores from the run being timed. Its ring benches at ss_wires and ff_wires got almost
  no processor while the sign-off run lasted and were stopped by their 30-minute time-out after
  two settings each, so the margin table has no ring rows at those corners from that run. The
  ring bench was then run on its own at both corners (figures in signoff/pending). A margins run
  is best made alone.

Phase-response run aborted at a 3.75 ps step
  To cut the 3.2 GHz phase-response runs, the longest of the blocks bench (6.9 core-minutes an
  edge at tt), their step was scaled with the period, 3.75 ps for the same 83 steps a cycle as
  2.5 ps gives at 4.8 GHz. The run at tt stopped 2.7 ns in with "timestep too small" at the
  clock buffer's inner node (ck_a), as the loop run does at 3 ps, so both frequencies keep 2.5 ps.

Phase-response runs of the loop bench starved at nice 5
  In a trial sign-off run the loop bench's side runs (the model's build and the phase response at
  the preset) were started at nice 5, to leave the loop run's core alone. Beside the blocks and
  ring benches they got so little processor that each loop bench waited about 5 minutes after its
  transistor run had ended, and the loops finished at 31 to 33 minutes instead of 26 to 27. The
  side runs are back at the bench's own priority. The ring bench runs at nice 5 like the blocks bench.

Receiver blind to common mode
  The receiver drives ck from the chain of ckin_p alone, and the chain of ckin_n drives a dummy,
  so common mode on the forwarded clock moves its edges as a single-ended signal would. With 50 mV
  of common mode at 330 MHz on a 200 mVppd clock at 2.4 GHz (benches/rx_bench.py), its edges
  spread over 74.5 ps at tt, 81.7 ps at ss and 85.8 ps at ff and its duty moves by up to 21%. A
  receiver whose first two stages are complementary pairs on shared tails gated by the opposite
  output, the second on both outputs of the first, gave 1.9 ps at tt and 2.3 ps at ss and ff,
  under 1% of duty distortion, at 20 to 29 uA (the design target of 1 ps was not reached). In a
  clean-clone run of ca90e55 it made a pulse from the forwarded clock's first edge, which the
  single-ended receiver does not, so the loop's first pulse came 1.5 cycles earlier, the initial
  error that the loop bench reads at the second output edge fell to 12 to 23 degrees, and the
  model's relock after the phase step missed at ss by 68.1% (the model's zero settled at trim 7
  with coarse delay 3, the transistors' at 37 with delay 2). It was taken out again until the loop
  bench's start and the model's pick were mended (the two entries below), and is back in place.

Model relock at ss_wires
  In the margins run of 5d4fcbe the model's relock time constant after the phase step was 65.8%
  off at ss_wires (2.68 ns on transistors, 4.45 ns in the model), while ff_wires agreed within
  9.0%. The transistor loop had not gated by the step at 45 ns and the model had, because its
  zero settles earlier than the transistor loop's, as at ss, where the model gates from 34 ns at
  coarse delay 3 and the transistor loop steps to delay 2 and gates from 60.6 ns. With the model's
  pick taken from the transistor run (Model relock at ss with the receiver that senses both
  inputs) the margins run of 5319bd1 gave 7.2% at ss_wires and 8.2% at ff_wires.

Cold start at the top of the fastest band at ss_wires
  In the same margins run the model's 2.4 GHz cold start at ss_wires found band 0 at code 376,
  near the top of the fastest band, since the doubled wires bring that band's top down to
  5.04 GHz, and its zero never settled in the 20 us run, so the blocks bench printed no cold
  start, code hold or static phase there. It is the logic bench's failing case of a target at
  the top of band 0 (Fine zero short of the crossing at the top of the fastest band). With the
  fine zero running to the trim's own ends, the margins run of 5319bd1 gave a cold start of
  1.98 us with no code change and 1.02 degrees of static phase at ss_wires.

Weak-inversion current cells mismatch by several LSB
  A current-steering DAC with one weight-sized pmos device a cell (42 nm long, about 40 nA a fin
  in weak inversion), mirrored from a threshold-referenced bias, evened the LSB across a band
  (upper half 0.83 to 0.91 of the lower) and cut the ring's supply sensitivity from 73 to 96 MHz
  to 5 to 8 MHz for 10 mV at tt, ss and ff (ring bench). With every FinFET drawn at 12 mV sigma
  for one fin, scaled with the root of its gate area, the largest carry step over the five seeds
  was 4.9 to 7.1 LSB against 1.0 (DC currents of the DAC mapped through the ring's measured
  tuning), since a carry step still carries about 2 LSB of sigma. Meeting 1.0 LSB
  needs far more gate area or cells in strong inversion, so the design was not landed and the
  resistor cells stay.

Dead zone fixed in drift while the LSB changed across a band
  With 8 blanked pulses a gating and a dead zone of 5 trim steps, the zone was 1.2 LSB in the lower
  half of a band and 2.2 LSB in the upper half, since the resistor DAC's LSB falls about 1.7 times
  across a band. The model's 2.0 GHz cold start at tt changed its code once in the 10 us hold, and
  the logic bench missed the cold starts at 2.0 GHz and the reset during calibration. Once
  locked, skip now covers only the 4 pulses before each gated decision, and the zone is 3 steps
  with a freeze margin of 1 (register 3). In the blocks bench at tt, ss and ff the model's cold
  starts at 1.6, 2.0 and 2.4 GHz hold their codes, and the logic bench's three cases pass. A
  version that also kept the lock count over a lone agreeing pair qualified lock one step early in
  the model loop's preset start at 248 (right code 251), which then stepped once in its hold, so
  the count is cleared by any agreeing pair as before.

Fine zero short of the crossing at the top of the fastest band
  The logic bench's target at the top of band 0 (a 7.2 GHz ring) never settled its zero: the
  coarse delay stepped between 2 and 3 without end. The sampler's t0 was 15, so a zero limited to
  plus and minus 31 reached only 15 trim steps below t0 before the trim clamped at 0, while a
  coarse step there is about 50 trim steps. No zero on either delay reached the crossing. The fine
  zero now has 7 bits and runs to the trim's own end on the present crossing, or to twice
  zero_limit, so it spans all 64 trim steps whatever t0 is.

Loop start with the receiver that senses both inputs
  The receiver makes a pulse from the forwarded clock's first edge. While its coupling capacitors
  leave the parked clock's 150 mV, one edge's pulses come up to 50 ps early and the other's late,
  so a start planned from the first pulse began only 12 to 23 degrees off once the error was read
  before that pulse. The probe now runs 2 ns past the clock start, the start is planned from a
  pulse pair's settled mean latency 60 degrees ahead of a rising I crossing, and the error is read
  at the last output edge before the first pulse (59.5 degrees at tt, 66.2 at ss and 63.0 at ff in
  the loop bench runs of 0420335 and 4764b47).

Model relock at ss with the receiver that senses both inputs
  The model took its pick from the slimmer's pulse table, which on an ideal clock puts the
  injection 5.4 ps closer after the pick than the slimmer does on the receiver's edges at ss. It
  also set its split from the mean pulse position, so its zero settled at trim 6 on coarse code 3
  while the transistors ran off the trim's end to code 2, and the relock missed by 67%. The model
  now takes the run's pick and pulse latencies at the locked code with the table's steps, and sets
  its split where the run's picks find the ring. Its ring is placed by time on the transistors'
  free-running ring rather than at their early first pulse, which had locked it 180 degrees off.
  The relock then agrees within 9.2% at ss.

Ring latched dead under mismatch
  With delvtrand of 12 mV sigma on the ring's and bank's FinFETs, 3 of 7 draws at tt, band 2
  code 172, lost their swing within 2.25 to 3 ns of the preset and settled with both I nodes near
  0.37 V and both Q nodes near 0.04 V (f7c3072's cells). Around the two stages the common mode sees two inversions,
  a positive loop, and cross-coupled latches of 3 fins against the inverters' 6 loaded it too
  little. With 4 fins a side every draw ran: 16 seeds at tt, ss and ff at the setting nearest
  4.8 GHz, 12 seeds at tt with 24 mV sigma, and 7 seeds at each corner from every node at 0 V
  (runs of f216109 and 2e119ef). The ring bench now starts the ring over 10 seeds at the
  settings nearest 4.8 and 3.2 GHz at every corner.

Top band short of 4.8 GHz at ss_wires with the stronger latches
  The 4-fin latches slowed the ring by about 7% (4.57 against 4.91 GHz at tt, band 2 code 172),
  and the fastest band at code 511 fell to 5.24 GHz at ss and 4.65 GHz at ss_wires. Its supply
  switch of 12 fins dropped 64 mV from vv to vr there, against the 5 mV at 100 uA that its
  sizing gave. A switch of 36 fins (25 mV) and a
  base current of 16 fins instead of 12 brought ss_wires back to 5.20 GHz with every band higher
  (ring benches of 2e119ef).

Zero on the end of its trim at ss
  With the new ring the loop bench's run at ss locks on coarse delay 3 with the sampler's split
  just below the end of the fine trim. The transistors' zero reached the end at 14 ns and stepped
  to delay 2, where it was still moving at the phase step, so that run never gated. The model's
  zero, a few trim steps off, settled 4 to 5 steps inside the end on delay 3 and gated from 35 ns,
  and its static phase after the frequency step came out 11.42 degrees against the transistors'
  9.33, 22.4% off (loop bench of 2e119ef). Three changes were tried. The model with the sampler's
  trim step and slope measured at the preset settled on delay 3 as well and stepped to delay 2
  only after the frequency step, which left no settled level to compare (kept comparison of the
  same run). The preset delay at 2 gave 0.8% on the frequency step and 22.7% on the phase step. A
  zero loop that steps the coarse delay when its zero settles within a margin of the trim's ends
  changed nothing with 4 steps, and with 6 the model's zero hunted between delays 2 and 3, since
  on delay 2 it ran to the trim's far end. None was kept. A preset t0 of 12, the worst sampler
  seed's split, put both within 20%, but the seedless sampler splits at 32, so it is no preset
  of this deck. The row stays listed (signoff/pending, model_frequency_step).

Start runs of slow draws
  A review of the mismatched start at band 7 code 0 found 6 of 50 draws at tt that ngspice gave
  up on at 0.43 ns with the bench's 8 ps step, and a slow draw at ss and -40 C that read -11.2%
  at 3.5 ns and -12.9% at 10 ns. A start that fails now runs once more at half the step, and a
  draw still losing swing or under 80% of the seedless swing is judged on a 10 ns run.

Trims biased by half a step
  The first phase-spacing calibration rounded the mean of its searches half up. Each search ends
  on the last code below its edge, so with no detector offset the two chopped searches of a duty
  code end on the same code, their mean plus the half step lies exactly between two codes, and
  every such tie went up. In the logic bench at 4.8 GHz with buffer seed 1, three of the four
  duty codes came out one above the model's ideal code. A tie now goes to the even code, which
  leaves no bias over where the edge falls between two codes.

Reset test with det held low
  A det held low reads below with the chop low and above with it high, so each pair of searches
  met in the middle and the reset test's calibration ended on the reset codes, which could not be
  told from no calibration at all. det follows chop in that test, so every search ends at its top
  code and the calibrated codes differ from the reset ones.

Logic outputs past the bridge's reach
  With the four duty codes, the 6-bit skew and the register port's read data the logic drives 83
  outputs. ngspice stopped before the circuit was read with a failed allocation of -2147483648
  bytes, and an extra 8 ports on the old 75-port output bridge gave the same failure, so the
  limit is the bridge and not the logic or the d_cosim shim. The glue now gives each output
  vector its own dac_bridge.

Edges cut at the end of a trim window
  The first trim bench read each output's edges against the ring's crossings inside one window,
  so a lagging output's last edge fell after the window's end and the measurement failed. A
  window's later edges are now read up to a period past its end, and each code step of the
  characterising run comes a period after the window before it, so that those edges still belong
  to the window's codes.

Trim runs of slow draws at ff
  At ff and 3.2 GHz, seed 5 stopped on a vanishing step in the release latch 4.6 ns into its
  characterising run with the 6 ps step. As in the ring bench's start, a trim run that ngspice
  gives up on now runs once more at half the step.

Seeds off their target frequency
  The trim bench first failed any seed more than 3% from its target, and seed 5 at tt runs the
  setting nearest 4.8 GHz at 4.643 GHz, since mismatch moves the ring by up to about 4% there. A
  seed now fails only beyond 5%, and each seed's frequency is printed beside its figures.

Trim bench past its time-out in the sign-off run
  In the clean-clone sign-off run of edc9139 the trim bench ran its ten seed and target runs one
  at a time beside the other benches and had finished 7 of them at tt after 29 minutes, when the
  sign-off stopped it at the configuration's 30-minute time-out, so its rows failed with no
  figure. The same bench run alone took 17.7 to 23.6 minutes of wall time at a corner. The
  configuration now gives it 60 minutes and three runs at once; that change has not been through
  a sign-off run.

Settle count short of the detector's slow pole
  The calibration first waited 8 ckl cycles a decision, on the plan's 6 ns for the detector's
  filter. The filter's slow pole is 2.2 ns at tt and 3.0 ns at ss, and a transistor run of the
  detector and comparator at ss and 4.8 GHz left 0.61 codes of a 16-code duty step at the
  comparator after 8 cycles, 0.22 after 10 and 0.08 after 12. The reset value is now 12.

Logic bench trim cases on the old settle count
  The clean-clone run of edc9139 failed 8 of the logic bench's trim cases, which still expected a
  calibration of 64 times 8 ckl cycles after the reset value had become 12. The cases now expect
  64 times the reset value, and the logic bench passes.

Pending reason of two words
  The clean-clone run of e509dc5 stopped at once with SIGNOFF ERROR, because the duty rows of
  the pending list gave "as suwquad:spec:quadrature" as their reason, and the sign-off asks for
  three words or more. The rows now read "same figures as suwquad:spec:quadrature", and the
  list is read by a sign-off run of the lock group before a commit.

Trim draw that stops at half the step
  In the clean-clone run of 082a84f, seed 4 at ff and 3.2 GHz stopped on a vanishing step in
  the release latch in its final run, from the characterised state and again from the preset,
  at 6 ps and at 3 ps. The same deck runs through at 2 ps (and with gear integration at 3 ps).
  A ring run that ngspice gives up on at half the step now runs once more at a third of it.

Ring bench starved by the trim bench
  The same run stopped the ring bench at its 30-minute time-out at every corner before any
  figure. It ran at nice 5 beside nine trim runs and the loop runs at normal priority, on a
  machine loaded to about 25 runs on 8 cores. The ring bench now runs at normal priority and the
  trim bench, which has 60 minutes, at nice 5.

Model gating a clock cycle off the transistors' at ff
  model_phase_step missed at ff (26.1%) in the runs of edc9139 and 082a84f. The transistor run
  gated 0.24 ns after the phase step, so the ring ran free for 8 pulses at the start of its
  relock and its time constant grew to 3.27 ns. The model's start had been delayed by 16
  forwarded cycles to put its gating on the transistors', but its gating moved by 20, so it
  gated 1.67 ns later and relocked in 2.42 ns. The bench now corrects the start from each
  model run's own gating offset, up to three runs, and keeps the closest. On the kept ff run of
  082a84f the second correction (12 cycles) lands within 0.02 ps and the error is 2.06%.

Codes in limbo at the zone's edge
  Swept every 5 MHz over the range, the model's cold start at 48% duty missed at 13 of 161
  clocks at tt, 30 at ss and 8 at ff. Pull-in stepped the code after four agreeing pairs in a
  row and lock needed sixteen split pairs in a row, so a code near the zone's edge could have
  neither for microseconds (lock after 5.1 to 11.2 us). Lock also qualified with the pull-in
  gating, whose zone is wider than the locked gating's in effect, and sixteen agreeing pairs
  then stepped such a code within the 10 us hold. Before lock the code is now judged over
  windows of sixteen pairs, and lock qualifies in a second window with the locked gating.

A beating ring that never relocked
  At 2365 MHz at ss and 2230 MHz at ff the ring was never locked within 20 us. It beat against
  the injection while the zero reported settled, its random pairs had frozen the code, and
  nothing else moved it. A count window that slips now steps the code by its error, and a
  second change of qpol within 512 ckl cycles drops lock and the freeze.

Frozen code released in the hold
  With the windows, a code frozen on the far side of a carry (2330 MHz at tt) qualified, since
  a frozen code needed sixteen agreeing pairs in a row to move, and that run came 2 us into the
  hold. Before lock a frozen code is now released once by four agreeing pairs in a window.

Preset start that never qualified
  The model loop's preset start on the falling crossing (tb_loop, case 4) stayed 1.1 LSB off
  and never locked once lock needed a second window with the locked gating, because the preset
  path still counted split pairs in a row. A preset start now judges its code in windows once
  on the locked gating, and locks at 1.4 us.

Register writes lost in the reset synchroniser
  The first model study of the locked gating wrote the lock zone and pacing registers at the
  first ckl edges after rst_n rose, while the logic's reset synchroniser still held the
  registers in reset for two more cycles. The zone write was lost, so the choice of 8 blanked
  pulses ran with the reset value of 4 and gave the same figures. tb_step now waits three ckl
  cycles before its writes.

Jitter window opened before the relock at ss
  The first jitter window opened 10 ns into the run, which is late enough at tt (the edges lie
  within 0.1 ps of their grid from there) but not at ss, where the relock time constant is
  3.9 ns. The edges at ss were still 0.5 ps early at 10 ns, and the window read 1.04 and 1.17 ps
  on I and Q against 0.69 and 0.77 ps from 13 ns. The window now opens at 13 ns on the same run
  of 55.5 ns.

Buffer mismatch that never reached the buffers
  The mismatch copies did not join continuation lines, and each buffer names its path
  subcircuit on a continuation line, so every trim bench seed kept the nominal path and no
  buffer device carried an offset. The copies now join continuation lines first, and a test
  checks an instance named on one.

Duty trim out of reach at ss
  A fixed draw on ip's path left ip at 42.64% at code 16 at ss and 4.8 GHz, and the
  calibration ended at code 31 with 47.90% against 48%. Code 16 sat 1.1 to 1.9% below 50% at
  every corner, and a path's duty spread 1.69% sigma against +5.2% of reach. A first fix took
  the self bias from the third inverter, which cut the spread to 1.29%, but three inversions
  inside the bias loop oscillated at 1.4 to 2.3 GHz with a still input and divided a weak one
  by 2 or 3. The bias stays on the first inverter, a resistor to vdd centres code 16, and the
  ladder has 0.5% steps, so the reach is 4.4 sigma at ss. The same draw trims to 49.99% at
  code 28.

Model gating left unaligned at tt
  With the first fix's buffers the loop bench's preset at tt moved to band 3 code 293, and the
  model run that moved its start by 12 cycles gated only once before the phase step. A gating phase
  needed two gaps, so that run was dropped and the first run's gating, 3.3 ns early, was kept,
  which gave model_phase_step 40.5%. A delayed run's single gap is now read on the transistor
  run's gating period, and the kept tt run reads 1.1%.

Trim prediction off by the outputs' settling
  With the buffers' own draws, the trimmed quadrature of the case ip_path at ss read 2.08
  degrees where the searches predicted 0.23. From the preset the outputs' delay behind the ring
  moved 2.3 degrees between the first window at 5 ns and the second, and that drift entered
  every output's edge slope, so a path trimmed 12 codes from mid took 12 times its share. The
  first window is now read after 9 ns, and the same case reads 0.47 degrees.

Frequency step comparison at ss missed again
  The sign-off run of 06ff64e missed model_frequency_step at ss with 22.58%, after 0.58% in the
  run of fafcb10. Its presets sit one code above those of ca0ef5c at every corner, since the
  buffer's new input bias loads the ring slightly more, and at ss the transistors' zero again
  reached the end of its fine trim and stepped to coarse delay 2, as in "Zero on the end of its
  trim at ss". The row is listed again with that entry's three attempts.

An ungated transistor loop at ss
  The case ss_trim_end (tests/cases/loop_cases.toml) is the loop bench's step comparison at ss
  as the sign-off runs make it: band 1 code 235, t0 32, coarse delay 3. Read against its
  waveforms (loop bench of 3422c6a at ss), the miss comes from gating, not from the coarse delay
  alone. The transistors' zero runs to the end of the fine trim at 14.4 ns, steps to delay 2
  and climbs from trim 12 to 47. It has only two reversals at the smallest step when the phase
  step comes at 45 ns. It then climbs to 54 and walks down one step a sample to 37 at the end
  of the run, because the frequency step moves its split about 27 steps down (9.4 degrees at
  the ring's 8.75 mV a degree and about 3 mV a step). So it never counts the four reversals
  that settle it, and the transistors never gate. The
  model's zero settles and gates. Blanking 4 pulses while the ring is 0.2% off moves it by
  about 3 degrees each time, and the mean over the final gating periods is about 2 degrees
  higher. Between gatings the model sits within 0.4 degree of the transistors' settled 12.05
  degrees. Three attempts were made on this design, each a kept comparison of that run, and
  none was kept:
  1. The model started on the coarse delay on which the transistors locked (2). Its zero
     settled at 47 as theirs did but gated from 45.3 ns: 22.01%, and the phase step went from
     5.13% to 44.0%.
  2. The model's sampler took the blocks bench's figures at ss: a trim step of 2.87 mV, and a
     decision 16.2 ps after the pick, or 23.5 ps from the pick's rising edge. Its zero then
     followed the transistors' code for code to 41 ns: the end of the trim at 14.4 ns, delay 2,
     and the climb to 47. Then its dither gave four reversals by 56.1 ns against the
     transistors' two, and it gated from 61.9 ns: 22.08%, with the phase step at 0.93%. With
     its split moved by -0.5, +0.5 and +1 trim step it read 21.57%, 22.08% and 22.08%.
  3. As in 2, with the fine zero moved 15 trim steps back at a coarse step instead of 12 (the
     register's 4-bit maximum). The model's zero settled by 42 ns and first gated at 48.6 ns,
     after the phase step: 21.90%, with the phase step at 13.44%. This was a model run only,
     since in 2 the model follows the transistors' path.
  Which loop gates turns on whether a dithering zero counts a sub-step reversal before the phase
  step. A first run of the case that skipped the ring search started the preset's settled ring
  run from another state (4.8004 against 4.8003 GHz). The transistor run came out the same, but
  the model's response tables moved, its zero gated before the step, and it read 22.97% with
  the phase step at 11.2%. The case's run therefore searches as every corner does. No model can be held to that, and the coarse step in lock leaves the transistors'
  zero unsettled at 45 ns. A split inside the fine trim on delay 3 at ss would let that zero
  settle early. But on delay 3 the split lies below 0 at ss and at 19 and 42 at tt and ff (the
  transistors' settled zeros in the loop benches of 3422c6a), and the 0.2% step moves it about
  27 steps down at ss, so no one shift of the injection delay holds every corner inside the
  trim.
