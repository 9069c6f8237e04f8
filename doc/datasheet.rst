suwquad datasheet
=================

suwquad makes the I and Q clocks of one receive lane from the forwarded clock. A receiver whose
first two stages sense both inputs turns the forwarded clock into a full-swing clock (ck), so its
common mode cancels, a pulse slimmer draws a short pulse from both of its edges, and the pulse train injection-locks a two-stage pseudo-differential inverter ring,
current starved from a virtual supply (vv). Eight bands of switched FinFET gate capacitance and a
9-bit resistor-defined DAC into the virtual supply set the ring's free-running frequency. Each
pair carries cross-coupled latches of two thirds the strength of its inverters. Around the two
stages the common mode sees two inversions, and the latches' common-mode load keeps that loop
from latching the ring with both I nodes high under device mismatch. Output inverter buffers
carry the skew and duty trims. Each output path is a chain of four inverters, AC coupled to its
ring node, whose first inverter is biased through a resistor from its own output. The duty code
drives a binary resistor ladder into that bias point, and a fixed resistor to vdd centres code 16
on 50%.

The injection switch is placed across the I pair (ri_p to ri_n). It is a stack of three
minimum-length nmos devices with the pulse-gated device in the middle and a tie-on device next to
each ring node. The tie-on gates are tied to vv, so the strength of the switch follows the ring's
own drive. A matched stack across the Q pair, with its middle device held off, loads Q alike. A
release latch, transparent while the release pulse is high, passes run to the ring's supply switch
and to the enable (en) of the DAC, bias and buffers.

The slimmer's pick gate selects the rising or the falling pulse (pick_edge) to clock the sampler.
The injection branch runs through a dummy of the pick gate and a 3-bit coarse delay (delay) of
switched loads on the full-swing clock, and only then through its own edge detectors, so the pulse
is formed in the last gate before the switch. The skip input blanks whole injection pulses. It is
retimed for each edge on the undelayed clock, so a pulse is either passed or blanked and never cut
short. The release pulse (rel, relb) comes from the same edges without a skip gate, and the ring's
release latch is clocked even while injection is blanked.

The sampler is a StrongARM with a pmos input pair that reads the I pair through series transmission
gates. A latch that the picked pulse sets and ckl clears clocks it, and an SR latch holds its
decision (bb). A 6-bit offset trim (offset) moves the decision zero, and short_inputs ties both
inputs to a common level near the ring's crossing so that the sampler's own offset can be measured.
A second StrongARM on the Q pair gives qpol, which tells the logic on which I crossing the ring is
locked. Dummy pmos devices on the four gate nodes invert while the sampler is idle, so the ring sees
the same load whether a decision runs or not.

The logic runs on ckl, the forwarded clock divided by 4. A cold start waits 64 ckl cycles for the
bias and ring to start, then finds the sampler's split trim t0 with the inputs shorted, then the
band by a binary search, and then the DAC code by successive approximation. Every search step counts
the ring through the prescaler (ring divided by 8, ckr) in a window of W ckl cycles against 8W, with
skip held so that the ring runs free.

Tracking then works on two kinds of decisions. Ungated decisions drive the zero loop, which steps
the offset trim until its decisions split, so the zero sits on the ring's locked phase. The offset
trim is the fine part of the zero. The zero starts with a step of 4 trim steps, which doubles up to
8 on the third move in one direction until the first reversal, and halves at every reversal after
that. When the fine zero would pass twice zero_limit, or the end of the offset trim on the present
crossing (t0 from 0 or from 63), it is held there for one decision, and then the coarse part steps
the slimmer's delay by one, moves the fine zero back by coarse_fine steps and acquires again with a
step of 8 after coarse_blank decisions. With t0 off the trim's centre the trim reaches further one
way than the other, and the fine zero follows it to either end, up to 63 steps in all. A coarse step
is worth 20 to 36 trim steps at 4.8 GHz depending on the corner, and near 50 at the top of the
fastest band, so coarse_fine is only the first guess. Once the zero has settled, the tracking filter raises skip for one ckl cycle at the gating pace, which blanks eight
injection pulses and lets the ring drift with its own frequency error. Once locked, with lock_half
set, skip covers only the second half of that cycle, the four pulses just before the gated
decision, so the drift for a code error of one LSB halves and the zone narrows to lock_probe, with
lock_margin added while frozen. Gated decisions are taken in
pairs, with the trim at the zero plus and minus the probe width d. Two that agree are early or late,
and two that disagree lie inside the dead zone. Every decision and the applied zero take the sign of
qpol, so both loops work on either crossing. Before lock a cold start judges its code over windows
of sixteen pairs. Four pairs that agree on a direction anywhere in a window step the code by one,
and a window without a step finds the code inside the zone. Once locked, and from the first pair
of a preset start, whose codes were calibrated before, the code steps only after sixteen pairs in
a row agree. After a step, gated decisions
are ignored for 16 ckl cycles and until the zero loop has acquired the new phase. A code that
reverses its direction within 1024 ckl cycles of a step is frozen instead, and the dead zone widens
by margin (lock_margin once locked) until sixteen agreeing pairs in a row move the code again.
Before lock a frozen code is released once by four agreeing pairs in a window, so that of the two
codes about a carry the one that the locked zone holds is kept.

Lock is qualified in two windows of pairs. A window inside the pull-in zone switches the gating to
its locked form, and a second window inside the zone with that gating qualifies the code, because
that gating and zone are what hold it afterwards. Lock then also needs a settled zero and two
count windows of 128 ckl cycles within 1 of 1024. Once locked, a window is counted after every gap
of 512 ckl cycles.

A locked ring keeps its crossing, and a single slip changes qpol once. A second change of qpol
within 512 ckl cycles means that the ring beats against the injection. Tracking then leaves the
locked gating, clears the freeze and judges its code afresh. A count window off by 2 or more
while tracking, or by more than 2 once locked, has slipped, and it steps the code towards the
injection by one LSB for each count of error. The pulled ring beats slower than it runs free, so
the step falls short of the error and further windows finish it. A beating ring or a slipped
window once locked, a DAC code at an end of its range and a lost clock are a loss of lock. Each
clears locked and sets the sticky lock-lost bit, and tracking continues in pull-in. The band and
DAC search runs again only after a lost clock or a code at an end, and only when restart_enable
is set. A watchdog on ckr asserts clock_lost and clears locked when ckl stops for 64 ckr
cycles. A DAC search that ends at code 0 or 511 with the count more than 2 off its target asserts
cal_fail. The ring keeps running at that code until a lost clock starts the search again with
restart_enable set.

The phase-spacing calibration trims the output buffers with the detector and its comparator. It
starts at the first lock of a cold start unless trim_auto_off is set, and whenever trim_request is
written, whether or not the rest of the logic has been started. It trims the duty of ip, in, qp
and qn in turn (det_sel 0 to 3) and then the skew (det_sel 4 and 5). Each duty code comes from a
5-bit successive approximation with the chop low and another with it high, and the code kept is
the mean of the two. The skew comes from four 6-bit searches, both chop states in each
quadrature mode, and the code kept is the mean of the four, so that the differential crossings
and not only the p outputs are set in quadrature. A search clears its bit when det, inverted
while chop is set, reads the measured duty above 50%. Each search ends on the last code below its
edge, so the mean adds back half a step and rounds to the nearest code, a tie to the even one.
The duty codes keep their new values during the skew searches, and det_sel and chop stay at 5 and
1 afterwards, because the selector's pass gates load the outputs differently in each mode.

Every decision is taken settle ckl cycles after the edge that set its code, mode and chop, so a
calibration takes 64 times settle cycles, 768 at the reset value of 12 (1.28 us at 600 MHz). The
comparator samples about half a cycle before the edge that reads det, which leaves 11.5 cycles,
19.2 ns at 600 MHz. The detector's filter has its slow pole at 2.2 ns at tt and 3.0 ns at ss, so
the largest step of a search (16 duty codes) takes 11 to 12 ns at tt and 14 to 16 ns at ss to come
within a quarter of a code, and the buffer's self-bias (near 0.8 ns) settles well inside that. A
transistor run of the detector and comparator at ss and 4.8 GHz left 0.61 codes at a settle count
of 8, 0.22 at 10 and 0.08 at 12, which sets the reset value.
While trim_manual is set the trims take the values written
through 0x8, except during a calibration, whose searches drive them. The calibrated values are
kept and return when trim_manual is cleared.

A calibration is started through the register port as follows, with the rest of the logic idle
or running:

#. After rst_n rises, wait two ckl cycles for the reset synchronizer.
#. To change the settle count, write 0x05 to 0x7 and the count to 0x8.
#. Write 0x10 to 0x7. trim_busy (bit 6 of 0x7) reads 1 after the ckl edge of the write.
#. Read 0x7 until trim_done (bit 7) is 1 and trim_busy is 0, which takes 64 times settle ckl
   cycles.
#. To read a code, write its select (0 to 4) to 0x7 and read 0x8.

A write to 0x7 sets select, trim_manual and trim_auto_off together, so each write must carry
the values of those fields that are to be kept.

With from_preset set, start skips the cold start and tracks at once from the band, DAC, t0 and delay
registers. The cold-start engines are then held in reset, so cal_fail and clock_lost stay low and
locked follows the tracking filter alone.

Every figure names the run that made it and whether it comes from the schematic or the model.
Figures not measured yet are left out, and the rows of the specification that they serve stand
in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ckin_p, ckin_n
     - in
     - forwarded clock, 1.6 to 2.4 GHz, CML, 200 to 300 mVppd, AC coupled and terminated in
       100 ohm on die
   * - ip, in, qp, qn
     - out
     - quadrature clocks at 3.2 to 4.8 GHz, full swing, each into 10 fF
   * - ckl
     - out
     - logic clock, forwarded clock divided by 4
   * - rst_n
     - in
     - asynchronous reset of the logic and of the ckl dividers, released synchronously in the
       logic
   * - standby
     - in
     - standby request, not built (the logic takes the input and ignores it)
   * - locked
     - out
     - lock status, cleared without a ckl edge when clock_lost rises
   * - cal_fail
     - out
     - DAC search ended at an end of its range, ckl domain
   * - clock_lost
     - out
     - ckl stopped for 64 ckr cycles, driven from the ckr domain and cleared on the second
       heartbeat edge (ckl divided by 16) after ckl returns
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - register port in the ckl domain
   * - vdd, vss
     - supply
     - 0.7 V within 5%

The logic (suwquad_logic) and the analog top (suwquad_analog) are joined by the signals below.
The analog top takes every bus bit as a port of its own (band_t0 to band_t6).

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - Description
   * - run
     - logic
     - ring enable, taken by the release latch
   * - band_t[6:0]
     - logic
     - band code as a thermometer, one element a bit
   * - dac_u[14:0], dac_b[4:0]
     - logic
     - DAC code, 15 unary cells of 32 LSB and 5 binary cells
   * - pick_edge
     - logic
     - pulse that clocks the sampler, 0 rising, 1 falling
   * - skip
     - logic
     - blanks injection pulses, high for one ckl cycle a gating and through the band and DAC
       search
   * - delay[2:0]
     - logic
     - coarse delay of the injection branch, a higher code is later
   * - offset[5:0]
     - logic
     - sampler offset trim
   * - short_inputs
     - logic
     - ties the sampler inputs to the common level for the t0 search
   * - gate, prst_n
     - logic
     - prescaler gate and reset for the count windows
   * - det_sel[2:0]
     - logic
     - detector mode: 0 to 3 the duty of ip, in, qp and qn, 4 ip xor qp, 5 in xor qn (6 and 7
       act as 4 and 5)
   * - chop
     - logic
     - inverts the selected operand at the detector's input, and the logic inverts det while it
       is set
   * - skew[5:0]
     - logic
     - Q buffer skew trim, a higher code delays qp and qn by about 0.45 ps a step; the I buffer
       is held at code 32
   * - duty_ip[4:0], duty_in[4:0], duty_qp[4:0], duty_qn[4:0]
     - logic
     - duty trim of each output, a higher code raises that output's duty by about 0.5% a step
   * - ckl
     - analog
     - logic clock
   * - cnt[2:0]
     - analog
     - prescaler state, ring divided by 2, 4 and 8 (cnt[2] is ckr)
   * - bb
     - analog
     - sampler decision on the I pair
   * - qpol
     - analog
     - polarity of the Q pair at the sample
   * - det
     - analog
     - detector comparator output, high with chop low when the measured duty is above 50%,
       taken at the rising edge of ckl

Registers
---------

Every register is read and written in the ckl domain. A write takes effect at the ckl edge on which
reg_we is high, and reg_rdata follows reg_addr without a clock edge. Bits that are not listed read
0, and a write to a read-only address has no effect, except that a write of any value to 0xc clears
lock_lost.

.. list-table::
   :header-rows: 1

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0x0
     - start
     - 0
     - CONTROL_RESET
     - rw
     - run the ring and start, with the cold start or from the presets
   * - 0x0
     - track_enable
     - 1
     - CONTROL_RESET
     - rw
     - pulse gating and code steps
   * - 0x0
     - pick_rising
     - 2
     - CONTROL_RESET
     - rw
     - pulse that clocks the sampler, 0 falling (pick_edge high), 1 rising. A gated decision on
       the rising pulse follows 3 blanked rising and 4 blanked falling pulses, which biases it at
       48% duty.
   * - 0x0
     - from_preset
     - 3
     - CONTROL_RESET
     - rw
     - 1 tracks at once from the preset registers, 0 runs the cold start
   * - 0x1
     - band
     - 2:0
     - 4
     - rw
     - preset band, band 0 fastest
   * - 0x1
     - delay_preset
     - 6:4
     - 3
     - rw
     - coarse delay at the start of the zero loop
   * - 0x2
     - dac_preset
     - 7:0
     - 0x00
     - rw
     - preset DAC code, bits 7:0
   * - 0x3
     - dac_preset
     - 0
     - 1
     - rw
     - preset DAC code, bit 8
   * - 0x3
     - lock_probe
     - 3:1
     - 3
     - rw
     - half width of the dead zone in trim steps once locked
   * - 0x3
     - lock_margin
     - 6:4
     - 1
     - rw
     - added to lock_probe while the code is frozen once locked
   * - 0x3
     - lock_half
     - 7
     - 1
     - rw
     - once locked, blank the 4 pulses before each gated decision instead of 8
   * - 0x4
     - t0
     - 5:0
     - 32
     - rw
     - split trim for a preset start
   * - 0x5
     - probe
     - 3:0
     - 5
     - rw
     - half width d of the dead zone in trim steps until locked
   * - 0x5
     - margin
     - 7:4
     - 4
     - rw
     - added to d while the code is frozen before lock
   * - 0x6
     - pull_period
     - 3:0
     - 5
     - rw
     - ckl cycles from one gating to the next during pull-in
   * - 0x6
     - lock_period
     - 7:4
     - 8
     - rw
     - ckl cycles from one gating to the next once locked
   * - 0x7
     - select
     - 2:0
     - 0
     - rw
     - trim behind 0x8: 0 duty_ip, 1 duty_in, 2 duty_qp, 3 duty_qn, 4 skew, 5 settle; 6 and 7
       read 0 and take no write
   * - 0x7
     - trim_manual
     - 3
     - 0
     - rw
     - the trims take the values written through 0x8, except while a calibration runs
   * - 0x7
     - trim_request
     - 4
     - 0
     - wo
     - a write with this bit set starts a calibration unless one is running; reads 0
   * - 0x7
     - trim_auto_off
     - 5
     - 0
     - rw
     - no calibration at the first lock of a cold start
   * - 0x7
     - trim_busy
     - 6
     - 0
     - ro
     - calibration running
   * - 0x7
     - trim_done
     - 7
     - 0
     - ro
     - the last calibration has finished, cleared when another starts
   * - 0x8
     - trim value
     - 5:0
     - 16, 32 or 12
     - rw
     - a write sets the manual value of the selected trim, or the settle count; a read gives the
       selected trim's value in use, or the settle count. Duty codes use bits 4:0. The reset
       values are 16 for a duty code, 32 for the skew and 12 for the settle count, and a settle
       count of 0 acts as 1.
   * - 0x9
     - gate_cycles
     - 2:0
     - 1
     - rw
     - ckl cycles blanked a gating, 8 pulses each (0 acts as 1)
   * - 0x9
     - relock
     - 6:4
     - 3
     - rw
     - ungated decisions after each gating that the zero loop does not take
   * - 0xa
     - zero_limit
     - 4:0
     - 31
     - rw
     - largest fine zero in pairs of trim steps before the coarse delay steps; the trim's own
       ends on the present crossing limit it too
   * - 0xa
     - acquire_reversals
     - 7:5
     - 4
     - rw
     - reversals at the unit step before the zero counts as settled
   * - 0xb
     - coarse_fine
     - 3:0
     - 12
     - rw
     - trim steps that the fine zero moves back at a coarse step
   * - 0xb
     - coarse_blank
     - 7:4
     - 1
     - rw
     - decisions ignored after a coarse step, in units of 4 ckl cycles
   * - 0xc
     - locked
     - 0
     - 0
     - ro
     - lock status
   * - 0xc
     - cal_fail
     - 1
     - 0
     - ro
     - DAC search ended at an end of its range
   * - 0xc
     - clock_lost
     - 2
     - 0
     - ro
     - watchdog flag, synchronized to ckl
   * - 0xc
     - frozen
     - 3
     - 0
     - ro
     - code frozen after a reversal
   * - 0xc
     - end_code
     - 4
     - 0
     - ro
     - tracking reached code 0 or 511
   * - 0xc
     - zero_settled
     - 5
     - 0
     - ro
     - zero loop settled
   * - 0xc
     - zero_end
     - 6
     - 0
     - ro
     - fine zero pinned at an end of the coarse range
   * - 0xc
     - lock_lost
     - 7
     - 0
     - ro
     - lock lost since the last write to 0xc (sticky)
   * - 0xd
     - code
     - 7:0
     - 0x00
     - ro
     - DAC code in use, bits 7:0
   * - 0xe
     - code
     - 0
     - 1
     - ro
     - DAC code in use, bit 8
   * - 0xe
     - delay
     - 6:4
     - 3
     - ro
     - coarse delay in use
   * - 0xf
     - view
     - 2:0
     - 0
     - wo
     - read-back selection of 0xf
   * - 0xf
     - restart_enable
     - 7
     - 0
     - wo
     - restart the search after a lost clock or a code at an end of its range, or after a lost
       clock once the search has failed
   * - 0xf, view 0
     - zero
     - 7:0
     - 0
     - ro
     - fine zero in trim steps, two's complement
   * - 0xf, view 1
     - t0
     - 5:0
     - 32
     - ro
     - t0 in use, found by the cold start or taken from 0x4
   * - 0xf, view 2
     - count
     - 7:0
     - 0
     - ro
     - last count window, bits 7:0
   * - 0xf, view 3
     - count
     - 4:0
     - 0
     - ro
     - last count window, bits 12:8
   * - 0xf, view 4
     - band
     - 2:0
     - 4
     - ro
     - band in use
   * - 0xf, view 4
     - phase
     - 5:3
     - 0
     - ro
     - cold-start phase
   * - 0xf, view 4
     - restart_enable
     - 7
     - 0
     - ro
     - restart_enable as written

Views 5 to 7 read 0, and the view field itself cannot be read back. The phase reads 0 while the
ring starts, 1 while t0 is found, 2 during the band and DAC search, 3 after a failed search, 4
while tracking and 5 once locked. It stays at 0 in a preset start, because the cold-start engines
are held in reset.

The reset values of start, track_enable, pick_edge, from_preset, band, delay_preset, dac_preset
and t0 are parameters of the logic (CONTROL_RESET, BAND_RESET, DELAY_RESET, CODE_RESET and
T0_RESET), so that a testbench can start tracking from preset codes at reset. The d_cosim wrapper
(suwquad_cosim) passes them on as integers, and the values in the table are their defaults. The
reset values of code, delay, band in use and t0 in use follow the same parameters.
LOCKED_RESET (default 0) starts a preset start in the locked state: locked reads 1 from reset,
and the tracking filter gates at once at the locked count and pace (lock_half, lock_period) with
the locked zone. The zero is then held at zero, so the offset trim sits at t0 between gatings and
no coarse step moves the ring. It serves the loop bench's jitter run, which is too short to
qualify a lock. A cold start ignores it. Five more parameters (QPOL_RISING, BB_ABOVE, CODE_FASTER, TRIM_RISING_EARLIER and DELAY_LATER) set the
polarities of qpol, bb, the DAC code, the offset trim and the coarse delay, so that a loop run can
flip one without an edit.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source and run
   * - Lock from preset codes, output within 5 degrees, code held over the 20 ns before the
       phase step
     - tt 4.8 ns (band 3 code 301, parked -0.39 LSB), ss 18.3 ns (band 1 code 234,
       +0.18 LSB), ff 5.8 ns (band 4 code 294, -0.23 LSB), from 54.3, 67.6 and 60.7
       degrees off; no code step and no slip to the end of the 85 ns run
     - schematic, loop bench in the sign-off run of ca0ef5c (rows lock_typical and lock met)
   * - Model against transistors, 45 degree phase step at 45 ns and 0.2% frequency step at 60 ns
     - relock time constant within 4.9% at tt, 5.4% at ss and 6.6% at ff; static phase
       change within 3.5% at tt and 10.2% at ff, and 22.4% off at ss, where the model's zero
       settles on another coarse delay than the transistors' (row model_frequency_step
       missed at ss, listed)
     - schematic and model, loop bench in the sign-off run of ca0ef5c
   * - Deterministic jitter at 4.8 GHz from a 48% duty forwarded clock, the larger of the I and
       Q peak to peak against fitted grids over 202 cycles, in the locked state (4 pulses blanked
       every 8 ckl cycles) at a step of 1 ps
     - tt 0.77 ps (I 0.59, Q 0.77), ss 0.77 ps (I 0.69, Q 0.77), ff 0.64 ps (I 0.43, Q 0.64)
     - schematic, loop bench's jitter run from the locked preset, runs of f07d229 on branch
       jitter read with the window of a89b5ba
   * - Lock range, the lesser of 3.2 and 4.8 GHz
     - tt 58.8 MHz, ss 69.6 MHz, ff 47.5 MHz, each at 3.2 GHz; at ff under the design
       target of 50 MHz
     - schematic, blocks bench in the sign-off run of ca0ef5c (row lock_range met)
   * - Ring, slowest band at code 0 / fastest band at code 511
     - tt 2.25 / 7.48 GHz, ss 2.10 / 5.83 GHz, ff 2.28 / 9.37 GHz
     - schematic, ring bench in the sign-off run of ca0ef5c
   * - Least overlap of adjacent bands
     - tt 68.9%, ss 62.5%, ff 70.3%
     - schematic, ring bench in the sign-off run of ca0ef5c
   * - Ring started from its preset with 12 mV sigma of threshold mismatch on every FinFET
       of the ring and bank, seeds 1 to 10 at the settings nearest 4.8 and 3.2 GHz: dead
       seeds, worst ring-only quadrature error at 4.8 / 3.2 GHz, frequency against the
       seedless ring
     - none of 20 dead at any corner; tt -3.64 / -3.26 degrees, -3.2 to +3.2%; ss -3.03 /
       -2.84 degrees, -2.7 to +2.7%; ff +4.50 / +3.83 degrees, -3.9 to +3.4%
     - schematic, ring bench in the sign-off run of ca0ef5c
   * - The same start over seeds 1 to 100
     - none of 200 dead at tt, ss or ff; worst quadrature error tt +5.89 / +6.37, ss
       -5.07 / -4.87, ff +8.63 / +8.88 degrees; frequency -8.1 to +4.0%
     - schematic, ``make ring-seeds`` of 43890dd
   * - Free-running ring at the setting nearest 4.8 GHz, supply 10 mV up / down
     - tt +76.3 / -77.9 MHz (band 2 code 124), ss +82.9 / -85.0 MHz (band 1 code 234), ff
       +63.9 / -64.0 MHz (band 3 code 146); design target under a quarter of the half lock
       range, not met
     - schematic, ring bench in the sign-off run of ca0ef5c
   * - Cold start at 17 forwarded clocks from 1.6 to 2.4 GHz every 50 MHz with 48% duty, worst
       of the 17 and its clock: time to lock, code changes in the 10 us hold, static phase from
       tuning
     - tt 2.81 us (1650 MHz), 0, 1.63 degrees (1900 MHz); ss 3.08 us (1650 MHz), 0, 2.20
       degrees (2150 MHz); ff 3.55 us (2200 MHz), 0, 1.77 degrees (1950 MHz)
     - model with the parameters fitted at the corner, the response at 3.2 GHz below 1960 MHz;
       the blocks bench's cold start run on the fitted parameters of the blocks bench in a
       clean-clone sign-off run of 082a84f, not yet in a sign-off run
   * - Frequency step of the forwarded clock by +1.5% and -1.5% after lock at 2.4 GHz, time to
       the flag (locked low) and to the new lock, both from the step
     - +1.5%: 26 ns and 3.11 us; -1.5%: 20 ns and 3.53 us; no new band search
     - model with the tt parameters, logic bench (cases lock_step_up and lock_step_down)
   * - Logic bench, 17 cases around the model and the reset test
     - no failure, no unknown output after reset
     - model and RTL, logic bench in the sign-off run of ca0ef5c (rows logic_bench and
       logic_unknowns met)
   * - Phase-spacing calibration around the model with the tt parameters, nine cases from 3.2
       to 4.8 GHz: buffer errors from seeds 1 to 8 (1% duty and 0.75 ps delay sigma a
       path, 3 ps sigma of Q pair skew), detector offsets drawn for each mode and chop state,
       offsets 14 duty and 30 skew steps from the ideal code, and a request with the logic idle
     - duty 49.74 to 50.27%, quadrature -0.61 to +0.64 degrees after the calibration; 29 of 45
       codes on the model's ideal code and 16 one code from it
     - model and RTL, benches/logic_bench.py on branch logic at 7f05c31
   * - Phase-spacing calibration on transistors over seeds 1 to 5 (12 mV sigma on every FinFET
       of the ring, bank, both buffers, detector and comparator) at 3.2 and 4.8 GHz and the fixed
       draw ip_path at 4.8 GHz, worst quadrature error and duty range of the four outputs after
       trim, and before trim
     - tt 0.51 degrees, 49.42 to 50.49% (before 3.48 degrees, 46.10 to 52.33%); ss 0.47
       degrees, 49.22 to 50.53% (before 4.72 degrees, 43.76 to 52.52%); ff 0.47 degrees, 49.54
       to 50.37% (before 3.77 degrees, 47.18 to 52.46%)
     - schematic, trim bench in the sign-off run of 37b35e9, with the searches through d_cosim
       against each draw's measured responses (rows quadrature, duty_low and duty_high met)
   * - Duty spread of one output path over 12 mV of mismatch on each of its FinFETs, from
       single-device steps of 12 mV on the ring-driven deck, and the trim's reach from code 16
     - 1.28% sigma at tt, 1.71% at ss and 1.07% at ff at 4.8 GHz, 1.24% at ss at 3.2 GHz;
       reach -6.8 to -8.0% and +6.6 to +7.5%, code 16 at 49.6 to 50.4%
     - schematic, ring-driven deck of the trim bench at be1cf2d, not run in CI
   * - Doubled wire loads (ss_wires, ff_wires)
     - every row with its margin in doc/margins.rst
     - schematic and model, the margins run and the sign-off run that doc/margins.rst names
   * - DAC carry step, band nearest 4.8 GHz, against the mean LSB of the carry's half
     - 0.65 to 1.17 LSB at tt, 0.78 to 1.47 LSB at ss, 0.80 to 1.17 LSB at ff (LSB 4.10 MHz
       in the lower half and 2.59 in the upper at tt, 3.37 and 1.96 at ss, 4.75 and 3.23 at
       ff)
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Slimmer pulse width at 4.8 GHz, rising / falling edge
     - tt 10.6 / 10.6 ps, ss 13.6 / 13.7 ps, ff 8.6 / 8.5 ps
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Coarse delay, injection centre after the pick centre, codes 0 and 7
     - tt 3.2 and 40.7 ps, ss 4.9 and 63.3 ps, ff 2.0 and 26.2 ps
     - schematic, benches/slimmer.py
   * - Sampler decision zero after the pick, 4.8 GHz, with the slimmer's own pick; worst offset
       over five seeds
     - 12.9 ps and 49.6 mV at tt, 16.2 ps and 57.2 mV at ss, 9.9 ps and 44.0 mV at ff
       (target 15 ps at ss)
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Sampler offset trim step
     - 2.86 mV (0.30 degree) at tt, 2.87 mV (0.33 degree) at ss, 2.68 mV (0.27 degree) at ff
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Receiver duty distortion and supply current at 2.4 GHz, 200 mVppd
     - tt -0.36% and 22.7 uA, ss -0.79% and 20.4 uA, ff +0.10% and 29.0 uA
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Receiver with 50 mV of common mode at 330 MHz added, edge-time spread and duty distortion
     - tt 1.89 ps and -0.46%, ss 2.25 ps and -0.96%, ff 2.25 ps and +0.40% (design target
       1 ps and 1%, the spread not met)
     - schematic, blocks bench in the sign-off run of ca0ef5c
   * - Divider top frequency, highest clock of a 4 GHz grid that still divides at full swing
     - tt 44 GHz, ss 28 GHz, ff 60 GHz
     - schematic, benches/div2.sp at tt, ss and ff, ``make decks``
   * - Buffer delay, duty step and skew step about mid-scale at 4.8 GHz; skew reach from code
       32 to codes 0 and 63; duty reach from code 16 to codes 0 and 31
     - tt 79.3 ps, 0.48%, 0.35 ps, -13.2 / +12.4 ps, -7.7 / +7.2%; ss 103.7 ps, 0.50%,
       0.31 ps, -16.3 / +14.8 ps, -8.1 / +7.6%; ff 61.7 ps, 0.50%, 0.34 ps, -11.6 / +10.8 ps,
       -7.9 / +7.3%
     - schematic, benches/buffer.sp at tt, ss and ff at be1cf2d, ``make decks``

The slimmer and sampler figures come from their block benches as run while the blocks were
designed. The receiver, divider and buffer figures come from their decks as ``make decks`` runs
them, which also runs the detector and comparator decks. CI runs the ring, blocks, loop, trim and
logic benches only.
