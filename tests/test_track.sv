`timescale 1ns / 1ps

module test_track;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b1;
  logic [8:0]        preset = 9'd256;
  logic              from_preset = 1'b0;
  logic              run = 1'b0;
  logic              enable = 1'b1;
  logic              settled = 1'b0;
  logic              following = 1'b0;
  logic              bb = 1'b0;
  logic              qpol = 1'b0;
  logic [5:0]        t0 = 6'd32;
  logic signed [6:0] zero_next = 7'sd5;
  logic [3:0]        probe = 4'd2;
  logic [3:0]        margin = 4'd4;
  logic [3:0]        pull_period = 4'd5;
  logic [3:0]        lock_period = 4'd8;
  logic [2:0]        gate_cycles = 3'd1;
  logic [2:0]        relock = 3'd3;
  // The lock zone follows the pull-in zone and the whole window blanks unless a case sets
  // lock_half, so that the cases before the half-window ones see one zone throughout.
  logic              lock_half = 1'b0;
  logic              lock_own = 1'b0;
  logic [2:0]        lock_probe_own = 3'd1;
  logic [2:0]        lock_margin_own = 3'd1;
  logic [2:0]        lock_probe, lock_margin;

  assign lock_probe = lock_own ? lock_probe_own : probe[2:0];
  assign lock_margin = lock_own ? lock_margin_own : margin[2:0];

  logic       correct = 1'b0;
  logic       correct_faster = 1'b0;
  logic [5:0] correct_size = 6'd0;

  logic       zero_sample, zero_late, code_step, skip, locked, gating_locked, frozen, end_code, beat;
  logic [5:0] offset;
  logic [8:0] code;

  suwquad_track dut (
    .clk, .rst_n, .load, .preset, .from_preset, .run, .enable, .settled, .following, .bb, .qpol,
    .t0, .zero_next, .reach_low(), .reach_high(), .probe, .margin, .lock_probe, .lock_margin, .lock_half, .pull_period,
    .lock_period, .gate_cycles, .relock, .correct, .correct_faster, .correct_size, .zero_sample,
    .zero_late, .code_step, .skip, .offset, .code, .locked(gating_locked), .qualified(locked), .frozen,
    .end_code, .beat
  );

  always #1 clk = ~clk;

  // skip as the decision of the present cycle saw it, high if the pulses before it were blanked,
  // and as the one before saw it
  logic blanked = 1'b0;
  logic blanked_before = 1'b0;

  // skip is read half a cycle before the decision, where a half window is open too, and at the
  // rising edge, where only a whole window is: a half window drifts the ring half as far.
  logic blanked_whole = 1'b0;

  always @(posedge clk) begin
    blanked_whole <= skip;
    #0.5;
    blanked <= skip;
    blanked_before <= blanked;
  end

  // The ring crosses lag fine steps late, and a blanked cycle adds gain steps for each code below
  // center. Each decision is taken at the falling edge with the trim of its cycle.
  bit  forced_mode = 1'b0;
  bit  forced_late = 1'b0;
  real lag = 5.5;
  real gain = 2.5;
  real center = 256.5;

  logic rising;
  real  applied, crossing;
  logic ring_late;

  assign rising = (qpol == 1'b0);
  assign applied = rising ? real'(t0) - real'(offset) : real'(offset) - real'(t0);

  always @(negedge clk) begin
    crossing = lag + (blanked ? (blanked_whole ? 1.0 : 0.5) * gain * (center - real'(code)) : 0.0);
    ring_late = forced_mode ? forced_late : crossing > applied;
    bb <= rising ? !ring_late : ring_late;
  end

  // code changes, gatings and cycles since the last start, and skip edges, which must all come at
  // falling edges
  int changes = 0;
  int elapsed = 0;
  int gatings = 0;
  int step_pulses = 0;
  int skip_rises = 0;
  int skip_rising_edges = 0;
  logic [8:0] previous = 9'd256;
  bit step_late = 1'b0;

  always @(negedge clk) begin
    if (code != previous)
      changes++;
    if (code_step)
      step_pulses++;
    if (code_step != (code != previous) && !load && run)
      step_late = 1'b1;
    previous = code;
    if (blanked)
      gatings++;
    elapsed++;
  end

  always @(skip) begin
    if (clk)
      skip_rising_edges++;
    if (skip)
      skip_rises++;
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: code %0d offset %0d skip %0b locked %0b frozen %0b end %0b", name,
               $time, code, offset, skip, locked, frozen, end_code);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic start(input int code_value, input bit zero_settled);
    run = 1'b0;
    settled = zero_settled;
    preset = 9'(code_value);
    load = 1'b1;
    cycles(1);
    load = 1'b0;
    run = 1'b1;
    previous = code;
    changes = 0;
    gatings = 0;
    step_pulses = 0;
    elapsed = 0;
  endtask

  // cycles until the code changes, or limit
  task automatic until_change(input int limit, output int waited);
    logic [8:0] from = code;
    waited = 0;
    while (code == from && waited < limit) begin
      @(negedge clk);
      waited++;
    end
  endtask

  // Trims seen over n decisions, split by what came before each. A gated decision follows a
  // whole window with its trim at z +- d, and a blanked one with the trim at z saw only part of
  // a window. Withheld decisions are ungated ones kept from the zero loop.
  int ungated_low, ungated_high, gated_low, gated_high, stray_samples, withheld, partial,
      partial_samples;

  task automatic watch(input int n, input int ungated_trim = -1);
    ungated_low = 99;
    ungated_high = -1;
    gated_low = 99;
    gated_high = -1;
    stray_samples = 0;
    withheld = 0;
    partial = 0;
    partial_samples = 0;
    repeat (n) begin
      @(negedge clk);
      if (blanked && int'(offset) == ungated_trim) begin
        partial++;
        if (zero_sample) partial_samples++;
      end else if (blanked) begin
        gated_low = (int'(offset) < gated_low) ? int'(offset) : gated_low;
        gated_high = (int'(offset) > gated_high) ? int'(offset) : gated_high;
        if (zero_sample) stray_samples++;
      end else begin
        ungated_low = (int'(offset) < ungated_low) ? int'(offset) : ungated_low;
        ungated_high = (int'(offset) > ungated_high) ? int'(offset) : ungated_high;
        if (!zero_sample) withheld++;
      end
    end
  endtask

  int waited, first, second, rises;
  bit alternating;

  int beats = 0;
  bit code_step_seen;

  always @(negedge clk)
    if (beat)
      beats++;

  task automatic pulse_correct(input bit faster, input logic [5:0] size);
    correct_faster = faster;
    correct_size = size;
    correct = 1'b1;
    code_step_seen = 1'b0;
    repeat (3) begin
      @(negedge clk);
      correct = 1'b0;
      code_step_seen |= code_step;
    end
  endtask

  // whole windows seen
  int whole_seen = 0;

  always @(posedge clk)
    if (skip)
      whole_seen++;

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // before the zero settles: no gating, no tracking, every decision to the zero loop
    lag = 5.5;
    gain = 2.5;
    center = 260.5;
    start(256, 1'b0);
    watch(60);
    check("no gating before the zero settles", gatings == 0 && gated_high == -1 && !skip);
    check("ungated trim is t0 - z on a rising crossing", ungated_low == 27 && ungated_high == 27);
    check("every ungated decision goes to the zero loop", withheld == 0);
    check("no tracking before the zero settles", changes == 0 && code == 9'd256);

    // pull-in gating: one decision in five, probes t0 - (z + d) then t0 - (z - d)
    settled = 1'b1;
    gain = 0.0;
    cycles(6);
    gatings = 0;
    skip_rising_edges = 0;
    watch(40);
    check("every fifth decision gated in pull-in", gatings == 8);
    check("gated trims at z + d and z - d", gated_low == 25 && gated_high == 29);
    check("ungated trim stays at t0 - z", ungated_low == 27 && ungated_high == 27);
    check("gated decisions never reach the zero loop", stray_samples == 0);
    check("the three decisions after each gating are kept from the zero loop",
          withheld == 3 * gatings);
    check("skip moves only at falling edges", skip_rising_edges == 0);
    alternating = 1'b1;
    for (int i = 0; i < 8; i++) begin
      @(negedge clk iff blanked);
      first = int'(offset);
      @(negedge clk iff blanked);
      second = int'(offset);
      if (first == second) alternating = 1'b0;
    end
    check("probes alternate between gatings", alternating);

    // The window opens at the falling edge a cycle before the gated decision and closes at the
    // falling edge that takes it.
    @(negedge clk iff (blanked && offset != 6'd27));
    #0.1;
    check("skip high through the cycle before the gated decision, low after it",
          !blanked_before && !skip);

    // with no relock allowance every ungated decision feeds the zero loop
    relock = 3'd0;
    start(256, 1'b1);
    cycles(6);
    gatings = 0;
    watch(40);
    check("no relock allowance: no ungated decision withheld",
          withheld == 0 && stray_samples == 0 && gatings == 8);

    // two cycles of blanking: 16 pulses, and the decision inside the window goes nowhere
    relock = 3'd3;
    gate_cycles = 3'd2;
    start(256, 1'b1);
    cycles(6);
    gatings = 0;
    rises = skip_rises;
    watch(40, 27);
    check("two-cycle windows: one window a gating", skip_rises - rises == 8 && gatings == 16);
    check("two-cycle windows: gated trims at z + d and z - d", gated_low == 25 && gated_high == 29);
    check("two-cycle windows: the decision inside a window is dropped",
          partial == 8 && partial_samples == 0 && stray_samples == 0);
    check("two-cycle windows: the three decisions after a gating kept from the zero loop",
          withheld == 24);
    gate_cycles = 3'd1;

    // slow ring: both late, the code steps up after 4 pairs and then every blank plus 4 pairs
    gain = 2.5;
    center = 260.5;
    start(256, 1'b1);
    until_change(100, waited);
    check("first pull-in step after 4 pairs", code == 9'd257 && waited >= 40 && waited <= 42);
    until_change(100, waited);
    check("next step after the blank and 4 pairs", code == 9'd258 && waited >= 50 && waited <= 60);
    cycles(400);
    check("slow ring pulled up to the zone", code == 9'd260 && !frozen);
    check("code_step pulses with every step", step_pulses == 4 && changes == 4 && !step_late);

    // while the zero follows a step, gated decisions are ignored
    start(256, 1'b1);
    following = 1'b1;
    cycles(100);
    check("no step while the zero follows", code == 9'd256 && gatings >= 19);
    following = 1'b0;
    until_change(100, waited);
    check("step after 4 pairs once the zero has followed", code == 9'd257 && waited >= 36
          && waited <= 42);

    // fast ring: both early, the code steps down
    center = 251.5;
    start(256, 1'b1);
    cycles(400);
    check("fast ring pulled down to the zone", code == 9'd252);

    // A start from preset codes needs the locked count of 16 agreeing pairs from the first pair,
    // at the pull-in pace, and a cold start still steps after 4.
    center = 260.5;
    from_preset = 1'b1;
    start(256, 1'b1);
    wait (gatings == 8);
    cycles(2);
    check("preset start: four agreeing pairs leave the code", code == 9'd256 && changes == 0);
    wait (gatings == 30);
    cycles(2);
    check("preset start: fifteen agreeing pairs leave the code", code == 9'd256 && changes == 0);
    until_change(100, waited);
    check("preset start: the sixteenth pair steps the code", code == 9'd257 && gatings == 32);
    check("preset start: pull-in pace and no lock", elapsed >= 160 && elapsed <= 162 && !locked);

    // preset start: 16 pairs inside the zone switch to the locked gating, and 16 more with it
    // qualify lock
    center = 256.5;
    start(256, 1'b1);
    cycles(150);
    check("preset start: no locked gating before 16 pairs", !gating_locked && !locked);
    cycles(20);
    check("preset start: locked gating after 16 pairs", gating_locked && !locked);
    wait (gating_locked);
    cycles(240);
    check("preset start: not locked before 16 pairs with the locked gating", !locked);
    cycles(40);
    check("preset start: locked after 16 pairs with the locked gating", locked && code == 9'd256);
    gain = 6.0;
    center = 256.4;
    start(256, 1'b1);
    cycles(600);
    check("preset start: reversal freezes", frozen && code == 9'd257 && changes == 1);
    cycles(300);
    check("preset start: frozen, then locked", frozen && locked && code == 9'd257 && changes == 1);
    gain = 2.5;

    center = 260.5;
    from_preset = 1'b0;
    start(256, 1'b1);
    until_change(100, waited);
    check("cold start: four agreeing pairs step the code", code == 9'd257 && gatings == 8
          && elapsed >= 40 && elapsed <= 42);

    // split pairs: the code holds, a window of 16 pairs switches to the locked gating, and a
    // second window with it sets locked
    center = 256.5;
    gain = 2.5;
    start(256, 1'b1);
    cycles(150);
    check("no locked gating before 16 pairs", !gating_locked && !locked);
    cycles(20);
    check("locked gating after 16 pairs", gating_locked && !locked);
    wait (gating_locked);
    cycles(240);
    check("not locked before 16 pairs with the locked gating", !locked);
    cycles(40);
    check("locked after 16 pairs with the locked gating", locked);
    gatings = 0;
    cycles(800);
    check("code holds inside the zone", code == 9'd256 && changes == 0 && locked);
    check("every eighth decision gated once locked", gatings == 100);

    // once locked a step needs 16 agreeing pairs of 16 cycles
    center = 258.5;
    until_change(1000, waited);
    check("locked: step after 16 pairs", code == 9'd257 && waited >= 240 && waited <= 272);

    // a step wider than the zone reverses once locked and freezes
    center = 256.5;
    gain = 2.5;
    start(256, 1'b1);
    cycles(450);
    check("locked before the wide step", locked && code == 9'd256);
    gain = 6.0;
    center = 256.4;
    until_change(1000, waited);
    check("wide step up", code == 9'd257);
    cycles(600);
    check("quick reversal freezes", frozen && code == 9'd257);
    watch(32);
    check("frozen probes at z +- (d + margin)", gated_low == 21 && gated_high == 33);
    changes = 0;
    cycles(4000);
    check("frozen code holds", code == 9'd257 && changes == 0 && frozen && locked);

    // drift past d plus the margin releases the freeze with one step
    center = 255.5;
    until_change(1000, waited);
    check("released by 16 wide pairs", !frozen && code == 9'd256 && waited >= 240 && waited <= 272);

    // The same wide step during pull-in freezes at its first reversal, because a zone narrower
    // than the step would otherwise hunt and never qualify, and the wider frozen zone then locks.
    center = 256.4;
    start(256, 1'b1);
    cycles(400);
    check("pull-in reversal freezes", frozen && code == 9'd257 && changes == 1);
    cycles(300);
    check("frozen in pull-in, then locked", frozen && locked && code == 9'd257 && changes == 1);
    gain = 2.5;

    // end codes saturate and flag
    forced_mode = 1'b1;
    forced_late = 1'b1;
    start(509, 1'b1);
    cycles(150);
    check("reaches 511", code == 9'd511 && end_code);
    cycles(500);
    check("saturates at 511", code == 9'd511);
    forced_late = 1'b0;
    start(2, 1'b1);
    check("end flag cleared by load", !end_code);
    cycles(150);
    check("reaches 0", code == 9'd0 && end_code);
    cycles(500);
    check("saturates at 0", code == 9'd0);
    forced_mode = 1'b0;

    // falling crossing: the zero and probes are mirrored about t0, and a slow ring still steps up
    qpol = 1'b1;
    center = 258.5;
    start(256, 1'b1);
    watch(16);
    check("falling crossing trims at t0 + z and t0 + z +- d",
          ungated_low == 37 && ungated_high == 37 && gated_low == 35 && gated_high == 39);
    cycles(250);
    check("slow ring on a falling crossing pulled up", code == 9'd258);
    center = 253.5;
    start(256, 1'b1);
    cycles(250);
    check("fast ring on a falling crossing pulled down", code == 9'd254);

    // a change of crossing drops the decision in flight and mirrors the next trim
    settled = 1'b0;
    cycles(8);
    check("falling trim before the change", offset == 6'd37 && zero_sample);
    qpol = 1'b0;
    #0.5;
    check("decision in flight dropped", !zero_sample);
    @(negedge clk);
    check("trim mirrored after the change", offset == 6'd27 && zero_sample);

    // the trim clamps at its ends
    zero_next = -7'sd4;
    t0 = 6'd62;
    start(256, 1'b1);
    watch(16);
    check("trim clamped at 63", ungated_high == 63 && gated_low == 63 && gated_high == 63);
    qpol = 1'b1;
    t0 = 6'd3;
    start(256, 1'b1);
    watch(16);
    check("trim clamped at 0", ungated_low == 0 && gated_low == 0 && gated_high == 1);
    qpol = 1'b0;
    t0 = 6'd32;
    zero_next = 7'sd5;

    // a coarse step clears settled, which stops gating and tracking at once
    center = 260.5;
    start(256, 1'b1);
    cycles(10);
    settled = 1'b0;
    cycles(2);
    gatings = 0;
    changes = 0;
    cycles(100);
    check("no gating or steps while the zero reacquires", gatings == 0 && changes == 0 && !skip);

    // tracking disabled: the zero loop is fed, nothing is gated
    enable = 1'b0;
    start(256, 1'b1);
    cycles(8);
    watch(100);
    check("disabled: no gating, no steps", gatings == 0 && changes == 0 && withheld == 0);
    enable = 1'b1;

    // Once locked with lock_half, the window is the gated cycle's second half and the probes are
    // z +- lock_probe; pull-in keeps whole windows and z +- d.
    lock_half = 1'b1;
    lock_own = 1'b1;
    lock_probe_own = 3'd1;
    lock_margin_own = 3'd1;
    center = 256.5;
    gain = 2.5;
    start(256, 1'b1);
    cycles(6);
    watch(40);
    check("half window: pull-in probes at z +- d", gated_low == 25 && gated_high == 29 && !locked);
    cycles(450);
    check("half window: locked on the code that the narrower zone holds", locked && code == 9'd257);
    cycles(2);
    changes = 0;
    whole_seen = 0;
    gatings = 0;
    skip_rising_edges = 0;
    watch(160);
    check("half window: locked probes at z +- lock_probe", gated_low == 26 && gated_high == 28);
    check("half window: every eighth decision gated, none a whole cycle",
          gatings == 20 && whole_seen == 0);
    check("half window: skip opens at the gated cycle's rising edge", skip_rising_edges == 20);
    check("half window: the code holds", code == 9'd257 && changes == 0);

    lock_half = 1'b0;
    lock_own = 1'b0;

    // a second change of crossing within the beat span drops lock and the freeze
    qpol = 1'b0;
    center = 256.5;
    gain = 2.5;
    start(256, 1'b1);
    cycles(450);
    check("beat: locked before the crossing changes", locked && !frozen);
    beats = 0;
    qpol = 1'b1;
    cycles(300);
    check("beat: one change of crossing keeps lock", locked && beats == 0);
    qpol = 1'b0;
    cycles(2);
    check("beat: a second change within the span drops lock", !locked && beats == 1);
    cycles(450);
    check("beat: locked again inside the zone", locked && code == 9'd256 && changes == 0);
    cycles(400);
    qpol = 1'b1;
    cycles(600);
    qpol = 1'b0;
    cycles(2);
    check("beat: changes further apart than the span keep lock", locked && beats == 1);

    // count steps, by the window's error and towards the injection, with or without a settled zero
    start(300, 1'b0);
    cycles(4);
    pulse_correct(1'b1, 6'd7);
    check("count step down from a fast window, zero not settled", code == 9'd293 && code_step_seen);
    pulse_correct(1'b0, 6'd12);
    check("count step up from a slow window", code == 9'd305 && !end_code);
    start(5, 1'b1);
    cycles(4);
    pulse_correct(1'b1, 6'd9);
    check("count step clamped at 0 with end_code", code == 9'd0 && end_code);
    center = 257.5;
    start(256, 1'b1);
    until_change(100, waited);
    check("count step after a pair step: the pair step up", code == 9'd257);
    pulse_correct(1'b1, 6'd1);
    check("count step of one LSB down", code == 9'd256);
    until_change(200, waited);
    check("the next pair step up is no reversal", code == 9'd257 && !frozen);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tracking filter test failed");
    $finish;
  end

endmodule

// closed loop around a behavioural ring and sampler, one copy of the logic per start
module loop_case #(
  parameter int ERROR_LSB = 0,
  parameter bit RISING = 1'b1,
  parameter real APERTURE = 0.0,
  parameter int RIGHT_CODE = 300,
  parameter real RIGHT_FRACTION = 0.0,
  parameter bit FLIPPED = 1'b0,
  parameter int HOLD_CYCLES = 200,
  parameter int LIMIT_CYCLES = 20000
) (
  input  logic ckl,
  input  logic rst_n,
  output logic done,
  output logic pass
);

  // The ring has a half lock range of 25 MHz and an LSB of 2.36 MHz. A gating of K = 8 ring
  // cycles drifts 0.18 degree a ring cycle and LSB, half as far once locked with the half window,
  // and the ring relocks with a time constant of four ckl cycles.
  localparam real HALF_RANGE_LSB = 10.6;
  localparam real DRIFT_DEG_PER_LSB = 8.0 * 0.177;
  localparam real RELOCK = 0.7788;
  localparam real DEG_PER_STEP = 0.35;
  localparam real PI = 3.14159265358979;

  // A coarse step is 11 fine steps in the sampler, against the 12 that the logic assumes.
  localparam real COARSE_TRUE = 11.0;
  localparam int  T0_TRUE = 32;

  logic        bb = 1'b0, qpol = RISING ? 1'b0 : 1'b1;
  logic        skip, locked, run;
  logic [2:0]  delay;
  logic [5:0]  offset;
  logic [8:0]  code;
  logic [14:0] dac_u;
  logic [4:0]  dac_b;
  logic [7:0]  reg_rdata;
  logic [3:0]  reg_addr = 4'hc;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;

  // a flipped start turns every analog polarity round, in the ring model and in the logic
  localparam int SENSE = FLIPPED ? -1 : 1;

  suwquad_logic #(
    .CONTROL_RESET(4'b1011), .CODE_RESET(9'(RIGHT_CODE + SENSE * ERROR_LSB)),
    .T0_RESET(6'(T0_TRUE)), .DELAY_RESET(3'd3), .BB_ABOVE(!FLIPPED), .CODE_FASTER(!FLIPPED),
    .TRIM_RISING_EARLIER(!FLIPPED), .DELAY_LATER(!FLIPPED)
  ) dut (
    .ckl, .cnt(3'd0), .bb, .qpol, .det(1'b0), .rst_n, .standby(1'b0),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .run, .band_t(), .dac_u, .dac_b, .pick_edge(), .skip, .delay, .offset, .short_inputs(),
    .gate(), .prst_n(), .det_sel(), .chop(), .skew(), .duty_ip(), .duty_in(), .duty_qp(),
    .duty_qn(), .locked, .cal_fail(), .clock_lost()
  );

  assign code = {4'($countones(dac_u)), dac_b};

  // ring phase in degrees, crossing against the injection, positive later
  real       phase = 0.0;
  real       error_lsb, static_phase, crossing, zero_applied, ungated_crossing = 0.0;
  logic [15:0] lfsr = 16'hace1;

  // skip at the rising edge: the first half of the cycle blanked as well, a whole window
  logic whole = 1'b0;

  always @(posedge ckl)
    whole <= skip;

  always @(negedge ckl) begin
    if (run) begin
      error_lsb = real'(SENSE * (int'(code) - RIGHT_CODE)) - RIGHT_FRACTION;
      static_phase = $asin(-error_lsb / HALF_RANGE_LSB) * 180.0 / PI;
      if (skip)
        phase = phase - (whole ? 1.0 : 0.5) * DRIFT_DEG_PER_LSB * error_lsb;
      else
        phase = static_phase + (phase - static_phase) * RELOCK;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      crossing = phase / DEG_PER_STEP - APERTURE
                 + COARSE_TRUE * real'(FLIPPED ? 6 - int'(delay) : int'(delay))
                 + (real'(lfsr) / 65535.0 - 0.5) * 0.6;
      zero_applied = (RISING != FLIPPED) ? real'(T0_TRUE - int'(offset))
                                         : real'(int'(offset) - T0_TRUE);
      if (!skip)
        ungated_crossing = crossing;
      bb <= (RISING ? crossing < zero_applied : crossing > zero_applied) != FLIPPED;
    end
  end

  // A start from preset codes steps its code only after 16 agreeing pairs, as a locked one does.
  int steps = 0, fewest_pairs = 0;

  always @(posedge ckl)
    if (dut.track.tracking && dut.track.code_next != dut.track.code) begin
      if (steps == 0 || int'(dut.track.run_count) + 1 < fewest_pairs)
        fewest_pairs = int'(dut.track.run_count) + 1;
      steps++;
    end

  // progress and checks
  string crossing_name = RISING ? "rising" : "falling";
  string sign_note = FLIPPED ? ", signs flipped" : "";
  string step_note;
  int cycle = 0, settled_at = -1, locked_at = -1, coarse_steps = 0, changes = 0;
  logic [2:0] delay_start;
  logic [8:0] code_locked;
  logic [2:0] last_delay;

  initial begin
    done = 1'b0;
    pass = 1'b0;
    @(posedge rst_n);

    // This ring's LSB drifts the gated phase 1.4 degrees, the plan's figure, and the reset d is
    // sized for the steeper lower half of the transistor DAC. d is set to 3 steps (1.05 degrees)
    // for it, after the two cycles that the reset synchroniser takes.
    repeat (3) @(negedge ckl);
    reg_addr = 4'h5;
    reg_wdata = 8'h43;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
    reg_addr = 4'hc;
    delay_start = delay;
    last_delay = delay;
    while (cycle < LIMIT_CYCLES && (locked_at < 0 || cycle < locked_at + HOLD_CYCLES)) begin
      @(negedge ckl);
      cycle++;
      if (delay != last_delay)
        coarse_steps++;
      last_delay = delay;
      if (settled_at < 0 && dut.settled)
        settled_at = cycle;
      if (locked_at < 0 && locked) begin
        locked_at = cycle;
        code_locked = code;
      end else if (locked_at >= 0 && code != code_locked) begin
        changes++;
      end
    end
    pass = settled_at >= 0 && locked_at >= 0 && changes == 0 && locked
           && real'(int'(code) - RIGHT_CODE) - RIGHT_FRACTION <= 1.0
           && real'(RIGHT_CODE - int'(code)) + RIGHT_FRACTION <= 1.0
           && dut.settled && !dut.pinned
           && real'(dut.zero) - ungated_crossing <= 2.0 && ungated_crossing - real'(dut.zero) <= 2.0
           && (steps == 0 || fewest_pairs >= 16);
    step_note = (steps == 0) ? "no code step"
                : $sformatf("%0d code steps after at least %0d agreeing pairs", steps, fewest_pairs);
    $display("%s error %0d LSB, right code %0.1f, %s crossing, aperture %0.0f%s: settled at %0d, locked at %0d, code %0d, delay %0d to %0d in %0d coarse steps, zero %0d on a crossing at %0.1f, %s, %0d changes in %0d cycles after lock",
             pass ? "pass" : "MISS", ERROR_LSB, real'(RIGHT_CODE) + RIGHT_FRACTION,
             crossing_name, APERTURE, sign_note,
             settled_at, locked_at, code, delay_start, delay, coarse_steps,
             dut.zero, ungated_crossing, step_note, changes, HOLD_CYCLES);
    done = 1'b1;
  end

endmodule

module test_loop;

  logic ckl = 1'b0;
  logic rst_n = 1'b0;

  always #1 ckl = ~ckl;

  // the crossing sits near 33 - aperture fine steps at delay 3, and the trim reaches +-24
  localparam int CASES = 10;
  localparam int ERRORS[CASES] = '{0, 2, -3, 0, 2, -3, 0, -3, 2, -3};
  localparam bit RISINGS[CASES] = '{1, 0, 1, 0, 1, 0, 0, 1, 0, 1};
  localparam real APERTURES[CASES] = '{3.0, -7.0, 63.0, 73.0, 63.0, -7.0, 73.0, 3.0, -7.0, 63.0};
  localparam real FRACTIONS[CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.4, 0.4, 0.0, 0.0};
  localparam bit FLIPS[CASES] = '{0, 0, 0, 0, 0, 0, 0, 0, 1, 1};

  logic [CASES-1:0] done, pass;

  for (genvar i = 0; i < CASES; i++) begin : starts
    loop_case #(
      .ERROR_LSB(ERRORS[i]), .RISING(RISINGS[i]), .APERTURE(APERTURES[i]),
      .RIGHT_FRACTION(FRACTIONS[i]), .FLIPPED(FLIPS[i])
    ) start (
      .ckl, .rst_n, .done(done[i]), .pass(pass[i])
    );
  end

  initial begin
    repeat (4) @(negedge ckl);
    rst_n = 1'b1;
    wait (&done);
    $display("%0d passed, %0d failed", $countones(pass), CASES - $countones(pass));
    if (!(&pass))
      $fatal(1, "closed loop test failed");
    $finish;
  end

endmodule
