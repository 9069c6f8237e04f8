`timescale 1ns / 1fs

module test_sequencer;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  period = 2.5;
  bit   clock_running = 1'b1;

  initial begin
    forever begin
      if (!clock_running) @(posedge clock_running);
      #(period / 2.0);
      if (clock_running) clk = ~clk;
    end
  end

  // engines
  logic        restart_enable = 1'b1;
  logic        clock_lost, t0_done, t0_busy, cal_done, cal_fail, cal_busy;
  logic        zero_settled = 1'b0;
  logic        track_locked = 1'b0;
  logic        end_code = 1'b0;
  logic        beat = 1'b0;
  logic        correct, correct_faster;
  logic [5:0]  correct_size;
  logic        run, t0_start, cal_start, track_start, track_enable, locked, lock_lost;
  logic [2:0]  phase;

  logic        seq_count_start, cal_count_start, count_start, count_done, count_busy;
  logic [7:0]  seq_window, cal_window, count_window;
  logic [12:0] count, last_count;
  logic        gate, prst_n, skip, short_inputs;
  logic [2:0]  cnt, cal_band;
  logic [8:0]  cal_code, code;
  logic [5:0]  t0_offset, t0;
  logic        bb = 1'b0;

  assign count_start = cal_count_start | seq_count_start;
  assign count_window = cal_count_start ? cal_window : seq_window;

  suwquad_sequencer sequencer (
    .clk, .rst_n, .restart_enable, .clock_lost, .t0_done, .cal_done, .cal_fail, .zero_settled,
    .track_locked, .end_code, .beat, .count_done, .count,
    .run, .t0_start, .cal_start, .track_start, .track_enable,
    .count_start(seq_count_start), .count_window(seq_window), .locked, .lock_lost, .correct,
    .correct_faster, .correct_size, .phase
  );

  suwquad_count counter (
    .clk, .rst_n, .start(count_start), .window(count_window), .cnt,
    .gate, .prst_n, .busy(count_busy), .done(count_done), .count
  );

  suwquad_freqcal freqcal (
    .clk, .rst_n, .start(cal_start), .count_done, .count,
    .count_start(cal_count_start), .count_window(cal_window), .skip, .band(cal_band),
    .code(cal_code), .busy(cal_busy), .done(cal_done), .cal_fail, .last_count
  );

  suwquad_t0 zero_cal (
    .clk, .rst_n, .start(t0_start), .bb, .short_inputs, .offset(t0_offset), .t0, .busy(t0_busy),
    .done(t0_done)
  );

  suwquad_watchdog watchdog (.ckl(clk), .ckr(cnt[2]), .rst_n, .clock_lost);

  // preset start, watched only for its first cycles
  logic preset_t0_start, preset_cal_start, preset_track_start, preset_track_enable;
  logic preset_count_start, preset_run, preset_locked, preset_lock_lost;
  logic [7:0] preset_window;
  logic [2:0] preset_phase;

  suwquad_sequencer #(.START_TRACKING(1'b1)) preset (
    .clk, .rst_n, .restart_enable, .clock_lost, .t0_done(1'b0), .cal_done(1'b0),
    .cal_fail(1'b0), .zero_settled(1'b0), .track_locked(1'b0), .end_code(1'b0), .beat(1'b0),
    .count_done(1'b0), .count,
    .run(preset_run), .t0_start(preset_t0_start), .cal_start(preset_cal_start),
    .track_start(preset_track_start), .track_enable(preset_track_enable),
    .count_start(preset_count_start), .count_window(preset_window), .locked(preset_locked),
    .lock_lost(preset_lock_lost), .correct(), .correct_faster(), .correct_size(),
    .phase(preset_phase)
  );

  // ring, injection locked once the tracking code is close enough
  bit  injection_locked = 1'b0;
  real disturbance = 0.0;
  int  track_code = 256;

  assign code = track_enable ? 9'(track_code) : cal_code;

  ring_model ring (.gate, .prst_n, .band(cal_band), .code, .cnt);

  always @* begin
    if (disturbance != 0.0 && track_enable)
      ring.forced = 8.0 / period * (1.0 + disturbance);
    else if (injection_locked && !skip)
      ring.forced = 8.0 / period;
    else
      ring.forced = 0.0;
  end

  // sampler with shorted inputs, split at 27.3
  always @(negedge clk)
    bb <= short_inputs ? (real'(t0_offset) < 27.3) : 1'($urandom);

  // tracking path stand-in: the zero settles after 120 cycles, the code then walks one LSB
  // every 32 cycles to the best code, and sixteen pairs in the zone take 130 cycles more
  function automatic real best_code(input int band_value);
    real low, high;
    low = ring.frequency(band_value, 0);
    high = ring.frequency(band_value, 512);
    return (8.0 / period - low) / (high - low) * 512.0;
  endfunction

  int track_cycles = 0;
  int parked_cycles = 0;
  real best;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_cycles <= 0;
      parked_cycles <= 0;
      zero_settled <= 1'b0;
      track_locked <= 1'b0;
      injection_locked <= 1'b0;
    end else if (track_start) begin
      track_code <= int'(cal_code);
      track_cycles <= 0;
      parked_cycles <= 0;
      zero_settled <= 1'b0;
      track_locked <= 1'b0;
    end else if (track_enable) begin
      best = best_code(int'(cal_band));
      track_cycles <= track_cycles + 1;
      injection_locked <= (real'(track_code) - best) < 6.0 && (best - real'(track_code)) < 6.0;
      if (track_cycles >= 120)
        zero_settled <= 1'b1;
      if (zero_settled && track_cycles % 32 == 0 && real'(track_code) < best - 0.5)
        track_code <= track_code + 1;
      else if (zero_settled && track_cycles % 32 == 0 && real'(track_code) > best + 0.5)
        track_code <= track_code - 1;
      else if (zero_settled && (real'(track_code) - best) <= 0.5 && (best - real'(track_code)) <= 0.5)
        parked_cycles <= parked_cycles + 1;
      if (parked_cycles >= 130)
        track_locked <= 1'b1;
    end else begin
      injection_locked <= 1'b0;
    end
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: phase %0d locked %0b band %0d code %0d", name, $time, phase,
               locked, cal_band, code);
    end
  endtask

  // event stamps in ckl cycles from reset release
  int cycle = 0;
  int at_t0_start, at_t0_done, at_band_done, at_cal_done, at_settled, at_track_locked, at_locked;
  int lost_pulses = 0;
  int corrections = 0;
  int cal_starts = 0;
  int t0_starts = 0;
  int skip_misses = 0;
  int skip_tracking = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (t0_start) begin at_t0_start <= cycle; t0_starts++; end
    if (t0_done) at_t0_done <= cycle;
    if (cal_start) cal_starts++;
    if (cal_busy && int'(freqcal.state) == 4 && at_band_done == 0) at_band_done <= cycle;
    if (cal_done) at_cal_done <= cycle;
    if (zero_settled && at_settled == 0) at_settled <= cycle;
    if (track_locked && at_track_locked == 0) at_track_locked <= cycle;
    if (locked && at_locked == 0) at_locked <= cycle;
    if (lock_lost) lost_pulses++;
    if (correct) corrections++;
    if (cal_busy && gate && counter.busy && !skip) skip_misses++;
    if (track_enable && skip) skip_tracking++;
  end

  task automatic clear_stamps();
    cycle = 0;
    at_t0_start = 0;
    at_t0_done = 0;
    at_band_done = 0;
    at_cal_done = 0;
    at_settled = 0;
    at_track_locked = 0;
    at_locked = 0;
  endtask

  task automatic wait_locked(input int limit, output bit ok);
    ok = 1'b0;
    repeat (limit) begin
      @(negedge clk);
      if (locked) begin
        ok = 1'b1;
        break;
      end
    end
  endtask

  task automatic cold_start(input string name, input real period_ns, input real middle);
    bit ok;
    period = period_ns;
    ring.middle = middle;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    clear_stamps();
    rst_n = 1'b1;
    wait_locked(3000, ok);
    check({name, ": locked"}, ok);
    repeat (2) @(negedge clk);
    $display("%s at %.0f MHz: ring start %0d, t0 %0d, band search %0d, DAC search %0d, tracking stand-in %0d, qualification %0d, total %0d cycles",
             name, 1000.0 / period_ns, at_t0_start, at_t0_done - at_t0_start,
             at_band_done - at_t0_done, at_cal_done - at_band_done,
             at_track_locked - at_cal_done, at_locked - at_track_locked, at_locked);
    check({name, ": order"}, at_t0_start == 64 && at_t0_done > at_t0_start &&
          at_band_done > at_t0_done && at_cal_done > at_band_done && at_settled > at_cal_done &&
          at_track_locked > at_settled && at_locked >= at_track_locked);
    check({name, ": t0 near 27.3"}, t0 == 6'd27 || t0 == 6'd28);
  endtask

  initial begin
    repeat (2) @(negedge clk);

    // reset values
    check("reset: engines idle", !t0_start && !cal_start && !track_start && !track_enable &&
          !locked && !skip && !short_inputs && !gate && !prst_n && !run);
    check("preset reset: tracking", preset_phase == 3'd4 && !preset_track_start);
    rst_n = 1'b1;
    @(negedge clk);
    check("preset: starts tracking at once", preset_track_start && preset_count_start &&
          preset_track_enable && preset_run);
    @(negedge clk);
    check("sequencer: ring start", phase == 3'd0 && run && !t0_start);

    // cold starts at 1.6 and 2.4 GHz
    cold_start("cold start", 2.5, 3.2 * (1.19 ** 3) * 1.05);
    cold_start("cold start", 1.6667, 4.8 * 1.04);
    check("preset never calibrates", preset_phase == 3'd4);

    // reset during the DAC search
    period = 2.0;
    ring.middle = 4.0 * (1.19 ** 5) * 0.96;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    while (!(cal_busy && int'(freqcal.state) == 4)) @(negedge clk);
    repeat (150) @(negedge clk);
    rst_n = 1'b0;
    #0.1;
    check("reset in calibration: outputs at reset values",
          !skip && !gate && !prst_n && !locked && !track_enable && !cal_busy && !short_inputs &&
          cal_band == 3'd4 && cal_code == 9'd256 && phase == 3'd0);
    repeat (2) @(negedge clk);
    clear_stamps();
    t0_starts = 0;
    cal_starts = 0;
    rst_n = 1'b1;
    begin
      bit ok;
      wait_locked(3000, ok);
      check("reset in calibration: locks again", ok && t0_starts == 1 && cal_starts == 1);
    end

    // loss of lock by count, with restart
    repeat (300) @(negedge clk);
    lost_pulses = 0;
    cal_starts = 0;
    corrections = 0;
    disturbance = 0.005;
    repeat (1000) begin
      @(negedge clk);
      if (lost_pulses != 0) break;
    end
    disturbance = 0.0;
    repeat (4) @(negedge clk);
    check("count off by 5: lock lost and tracking kept, no search",
          !locked && lost_pulses == 1 && cal_starts == 0 && phase == 3'd4 && track_enable);
    check("count off by 5: a count step down of 4 to 6", corrections == 1 && correct_faster
          && correct_size >= 6'd4 && correct_size <= 6'd6);
    begin
      bit ok;
      wait_locked(3000, ok);
      check("relocked in pull-in", ok && cal_starts == 0);
    end

    // a beating ring while locked
    lost_pulses = 0;
    corrections = 0;
    @(negedge clk);
    beat = 1'b1;
    @(negedge clk);
    beat = 1'b0;
    repeat (2) @(negedge clk);
    check("beat: lock lost and tracking kept, no search, no count step",
          !locked && lost_pulses == 1 && cal_starts == 0 && phase == 3'd4 && corrections == 0);
    begin
      bit ok;
      wait_locked(3000, ok);
      check("beat: requalified", ok && cal_starts == 0);
    end

    // a window off by 1.5 counts keeps lock
    disturbance = 0.0012;
    lost_pulses = 0;
    repeat (2000) @(negedge clk);
    check("count off by 1.5: still locked", locked && lost_pulses == 0);
    disturbance = 0.0;

    // loss of lock without restart
    restart_enable = 1'b0;
    cal_starts = 0;
    lost_pulses = 0;
    disturbance = -0.005;
    repeat (1000) begin
      @(negedge clk);
      if (lost_pulses != 0) break;
    end
    repeat (4) @(negedge clk);
    check("no restart: lock lost, tracking kept", !locked && lost_pulses == 1 &&
          cal_starts == 0 && phase == 3'd4 && track_enable);
    disturbance = 0.0;
    begin
      bit ok;
      wait_locked(600, ok);
      check("no restart: requalified", ok && cal_starts == 0);
    end

    // end code
    end_code = 1'b1;
    @(negedge clk);
    end_code = 1'b0;
    repeat (2) @(negedge clk);
    check("end code: lock lost", !locked && lost_pulses == 2 && cal_starts == 0);
    restart_enable = 1'b1;
    begin
      bit ok;
      wait_locked(600, ok);
      check("end code: requalified", ok);
    end

    // forwarded clock stops, then restarts at 2.0 GHz
    repeat (100) @(negedge clk);
    cal_starts = 0;
    clock_running = 1'b0;
    #(400.0);
    check("clock stopped: clock_lost", clock_lost);
    check("clock stopped: locked cleared at the pin", !(locked && !clock_lost));
    period = 2.0;
    clock_running = 1'b1;
    repeat (10) @(negedge clk);
    check("clock restarted: locked cleared, search restarted", !locked && cal_starts == 1);
    begin
      bit ok;
      wait_locked(3000, ok);
      check("clock restarted: locked at 2.0 GHz", ok && !clock_lost);
    end

    // forwarded clock outside every band
    period = 2.5;
    ring.middle = 3.2 / 1.3;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (1500) @(negedge clk);
    check("outside every band: cal_fail, no tracking", cal_fail && phase == 3'd3 &&
          !track_enable && !locked && cal_code == 9'd511 && cal_band == 3'd0);

    check("skip high in every calibration window", skip_misses == 0);
    check("skip low while tracking", skip_tracking == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer test failed");
    $finish;
  end

endmodule
