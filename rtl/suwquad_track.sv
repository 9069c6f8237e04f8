module suwquad_track #(
  parameter int BLANK_CYCLES = 16,
  parameter int PULL_PAIRS = 4,
  parameter int HOLD_PAIRS = 16,
  parameter int LOCK_PAIRS = 16,
  parameter int RELEASE_PAIRS = 16,
  parameter int REVERSAL_CYCLES = 1024,
  parameter int BEAT_CYCLES = 512,
  parameter logic QPOL_RISING = 1'b0,
  parameter logic BB_ABOVE = 1'b1,
  parameter logic CODE_FASTER = 1'b1,
  parameter logic TRIM_RISING_EARLIER = 1'b1,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter logic LOCKED_RESET = 1'b0
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [8:0]        preset,
  input  logic              from_preset,
  input  logic              run,
  input  logic              enable,
  input  logic              settled,
  input  logic              following,
  input  logic              bb,
  input  logic              qpol,
  input  logic [5:0]        t0,
  input  logic signed [6:0] zero_next,
  input  logic [3:0]        probe,
  input  logic [3:0]        margin,
  input  logic [2:0]        lock_probe,
  input  logic [2:0]        lock_margin,
  input  logic              lock_half,
  input  logic [3:0]        pull_period,
  input  logic [3:0]        lock_period,
  input  logic [2:0]        gate_cycles,
  input  logic [2:0]        relock,
  input  logic              correct,
  input  logic              correct_faster,
  input  logic [5:0]        correct_size,
  output logic              zero_sample,
  output logic              zero_late,
  output logic signed [6:0] reach_low,
  output logic signed [6:0] reach_high,
  output logic              code_step,
  output logic              skip,
  output logic [5:0]        offset,
  output logic [8:0]        code,
  output logic              locked,
  output logic              qualified,
  output logic              frozen,
  output logic              end_code,
  output logic              beat
);

  localparam int PAIR_BITS = 5;
  localparam int BLANK_BITS = $clog2(BLANK_CYCLES + 1);
  localparam int SINCE_BITS = $clog2(REVERSAL_CYCLES + 1);
  localparam int FLIP_BITS = $clog2(BEAT_CYCLES + 1);

  // decision in flight
  logic flight, rising, probe_high;

  // pacing
  logic       tracking;
  logic [3:0] countdown, countdown_next, period, span, reload;
  logic       gated, gated_next, window, skipped, skip_window, half_window;
  logic [3:0] since_skip, since_skip_next;
  logic       probe_high_next, flight_next, rising_next;

  // filter state
  logic                  first_valid, first_valid_next;
  logic                  first_late, first_late_next;
  logic [BLANK_BITS-1:0] blank, blank_next;
  logic [PAIR_BITS-1:0]  run_count, run_count_next;
  logic                  run_up, run_up_next;
  logic [PAIR_BITS-1:0]  inside_count, inside_count_next;
  logic [SINCE_BITS-1:0] since_step, since_step_next;
  logic                  stepped, stepped_next;
  logic                  last_up, last_up_next;
  logic [8:0]            code_next;
  logic                  locked_next, frozen_next, end_code_next;
  logic [FLIP_BITS-1:0]  since_flip, since_flip_next;
  logic                  qualified_next, released, released_next;
  logic [PAIR_BITS-1:0]  votes_up, votes_up_next, votes_down, votes_down_next;
  logic [PAIR_BITS-1:0]  window_pairs, window_pairs_next;

  // classification of the decision just read
  logic rising_now, usable, late, gated_sample;

  // A decision whose qpol differs from the one its trim was set for was taken with the zero
  // mirrored the wrong way, so it is dropped.
  assign rising_now = (qpol == QPOL_RISING);
  assign usable = flight && (rising_now == rising);
  assign late = ((bb == BB_ABOVE) != rising_now);

  // The zero loop takes only ungated decisions made more than relock cycles after the last
  // gating. One taken sooner still carries part of the gated drift, and a zero that followed it
  // would cancel the pairs' measure of the frequency error.
  assign zero_sample = usable && !skipped && (since_skip > {1'b0, relock});
  assign zero_late = late;
  // the zeros at which the trim reaches its ends on the present crossing, as offset_next maps them
  assign reach_high = (rising_now == TRIM_RISING_EARLIER) ? 7'(t0) : 7'sd63 - 7'(t0);
  assign reach_low = (rising_now == TRIM_RISING_EARLIER) ? 7'(t0) - 7'sd63 : -7'(t0);
  assign tracking = run && enable && settled && !load;

  // A locked ring keeps its crossing, and one slip changes it once. A second change within
  // BEAT_CYCLES means the ring beats against the injection, so the decisions say nothing of the
  // frequency error and tracking drops back to pull-in.
  logic flip;

  assign flip = flight && (rising_now != rising) && run && !load;
  assign beat = flip && (since_flip < FLIP_BITS'(BEAT_CYCLES));
  assign since_flip_next = (load || !run) ? FLIP_BITS'(BEAT_CYCLES)
                         : flip ? '0
                         : (since_flip == FLIP_BITS'(BEAT_CYCLES)) ? since_flip : since_flip + 1'b1;

  // count step, the window's error towards the injection
  logic       correct_up;
  logic [9:0] corrected;

  assign correct_up = (correct_faster != CODE_FASTER);
  assign corrected = correct_up ? 10'(code) + 10'(correct_size) : 10'(code) - 10'(correct_size);
  assign gated_sample = tracking && usable && gated && skipped && (blank == '0) && !following;

  // pair classification
  logic       pair_done, agree, up, same_run, request, reversal, inside_done;
  logic [4:0] needed, votes;

  assign pair_done = gated_sample && !probe_high && first_valid;
  assign agree = (first_late == late);
  assign up = (late == CODE_FASTER);
  assign same_run = (run_count != '0) && (run_up == up);
  // A start from preset codes steps at the locked count from the first pair, because its code was
  // calibrated before and four pairs at the pull-in pace let a small over-read move it.
  assign needed = frozen ? 5'(RELEASE_PAIRS)
                : (qualified || from_preset) ? 5'(HOLD_PAIRS) : 5'(PULL_PAIRS);
  // Before lock a cold start, and a preset start once on the locked gating, judges its code
  // over windows of LOCK_PAIRS pairs. PULL_PAIRS pairs
  // that agree on a direction anywhere in a window step the code, and a window without a step is
  // inside the zone. Runs of split pairs left a code near the zone's edge with neither a step nor
  // lock for microseconds. A frozen code is released the same way once, so that of two codes
  // about a carry the one that the locked zone holds is kept. After that it needs RELEASE_PAIRS
  // in a row, because then neither code is inside the zone and the two would alternate.
  logic windowed, voting;

  assign windowed = !qualified && (!from_preset || locked);
  assign voting = windowed && (!frozen || !released);
  assign votes = up ? votes_up : votes_down;
  assign request = pair_done && agree
                   && (voting ? votes + 5'd1 >= 5'(PULL_PAIRS)
                              : (same_run ? run_count + 5'd1 : 5'd1) >= needed);
  assign inside_done = windowed
                       ? pair_done && !request && window_pairs + 1'b1 >= PAIR_BITS'(LOCK_PAIRS)
                       : pair_done && !agree && inside_count + 1'b1 >= PAIR_BITS'(LOCK_PAIRS);
  // A reversal freezes the code in pull-in too, because where one step is wider than the zone the
  // code would otherwise hunt and never qualify for lock.
  assign reversal = stepped && (last_up != up) && (since_step < SINCE_BITS'(REVERSAL_CYCLES));

  always_comb begin
    first_valid_next = first_valid;
    first_late_next = first_late;
    blank_next = (blank == '0) ? blank : blank - 1'b1;
    run_count_next = run_count;
    run_up_next = run_up;
    inside_count_next = inside_count;
    since_step_next = (since_step == SINCE_BITS'(REVERSAL_CYCLES)) ? since_step : since_step + 1'b1;
    stepped_next = stepped;
    last_up_next = last_up;
    code_next = code;
    locked_next = locked;
    qualified_next = qualified;
    released_next = released;
    frozen_next = frozen;
    end_code_next = end_code;
    votes_up_next = votes_up;
    votes_down_next = votes_down;
    window_pairs_next = window_pairs;

    if (load) begin
      code_next = preset;
      first_valid_next = 1'b0;
      blank_next = '0;
      run_count_next = '0;
      inside_count_next = '0;
      stepped_next = 1'b0;
      locked_next = from_preset && LOCKED_RESET;
      qualified_next = from_preset && LOCKED_RESET;
      released_next = 1'b0;
      frozen_next = 1'b0;
      end_code_next = 1'b0;
      votes_up_next = '0;
      votes_down_next = '0;
      window_pairs_next = '0;
    end else if (run && enable && (correct || beat)) begin
      // A count window that slipped steps the code by its error, whatever the zero's state,
      // because the gated pairs cannot pull in a beating ring. The step is no reversal, and the
      // zone is qualified again from the new code.
      first_valid_next = 1'b0;
      run_count_next = '0;
      inside_count_next = '0;
      locked_next = 1'b0;
      qualified_next = 1'b0;
      released_next = 1'b0;
      frozen_next = 1'b0;
      votes_up_next = '0;
      votes_down_next = '0;
      window_pairs_next = '0;
      if (correct && correct_size != '0) begin
        stepped_next = 1'b0;
        blank_next = BLANK_BITS'(BLANK_CYCLES);
        if (corrected[9]) begin
          code_next = correct_up ? 9'd511 : 9'd0;
          end_code_next = 1'b1;
        end else begin
          code_next = 9'(corrected);
          end_code_next = end_code || code_next == 9'd511 || code_next == 9'd0;
        end
      end
    end else if (!tracking) begin
      first_valid_next = 1'b0;
      blank_next = '0;
      run_count_next = '0;
      inside_count_next = '0;
      votes_up_next = '0;
      votes_down_next = '0;
      window_pairs_next = '0;
    end else begin
      if (gated && !gated_sample)
        first_valid_next = 1'b0;
      if (gated_sample) begin
        first_valid_next = probe_high;
        first_late_next = late;
      end

      // dead zone
      if (pair_done && !agree) begin
        run_count_next = '0;
        if (inside_count != PAIR_BITS'(LOCK_PAIRS))
          inside_count_next = inside_count + 1'b1;
      end

      // outside the zone
      if (pair_done && agree) begin
        inside_count_next = '0;
        run_up_next = up;
        run_count_next = same_run ? run_count + 1'b1 : 5'd1;
        if (up)
          votes_up_next = votes_up + 1'b1;
        else
          votes_down_next = votes_down + 1'b1;
      end
      if (pair_done)
        window_pairs_next = window_pairs + 1'b1;

      // A code inside the pull-in zone switches to the locked gating, and lock qualifies only
      // when the code is found inside the zone again with that gating, which is what holds it.
      if (inside_done) begin
        if (!locked) begin
          locked_next = 1'b1;
          first_valid_next = 1'b0;
        end else begin
          qualified_next = 1'b1;
        end
      end
      if (inside_done || request) begin
        inside_count_next = '0;
        votes_up_next = '0;
        votes_down_next = '0;
        window_pairs_next = '0;
      end

      if (request) begin
        run_count_next = '0;
        if (!frozen && reversal) begin
          frozen_next = 1'b1;
        end else if (up && code == 9'd511 || !up && code == 9'd0) begin
          end_code_next = 1'b1;
        end else begin
          code_next = up ? code + 1'b1 : code - 1'b1;
          if (up && code == 9'd510 || !up && code == 9'd1)
            end_code_next = 1'b1;
          released_next = released || frozen && windowed;
          frozen_next = 1'b0;
          stepped_next = 1'b1;
          last_up_next = up;
          since_step_next = '0;
          blank_next = BLANK_BITS'(BLANK_CYCLES);
          first_valid_next = 1'b0;
        end
      end
    end
  end

  // pulse gating
  // skip_window is a falling-edge flop. It opens gate_cycles cycles before the gated cycle and
  // closes at the gated cycle's own falling edge, just after the sampler has taken the gated
  // decision, so that the decision sees all 8 x gate_cycles blanked pulses. Raised at the rising
  // edge, a window of one cycle would leave 3 blanked pulses before the decision and 5 after it,
  // ahead of the next ungated one. Decisions taken inside a longer window see part of it and go
  // nowhere.
  // Once locked with lock_half set, skip is the window's last half cycle only, from the gated
  // cycle's rising edge: the 4 pulses just before the gated decision. The drift per code step
  // halves, so the lock zone (lock_probe) can be as narrow as half the pull-in zone and the
  // gating's excursion halves with it (design review R26).
  assign period = locked_next ? lock_period : pull_period;
  assign span = (gate_cycles == '0) ? 4'd1 : {1'b0, gate_cycles};
  assign reload = (period > span) ? period - 4'd1 : span;
  assign window = tracking && (countdown != '0) && (countdown <= span);

  always_comb begin
    countdown_next = reload;
    probe_high_next = 1'b0;
    if (tracking) begin
      probe_high_next = probe_high;
      if (countdown != '0)
        countdown_next = countdown - 4'd1;
    end
    gated_next = tracking && (countdown_next == '0);
    if (gated_next)
      probe_high_next = !probe_high;
  end

  // cycles since the last decision that followed skipped pulses
  assign since_skip_next = skipped ? 4'd1 : (since_skip == 4'd15) ? since_skip : since_skip + 4'd1;

  assign flight_next = run && !load;
  assign rising_next = rising_now;

  // applied trim, the zero in time sense mirrored about t0 on a rising crossing
  logic [4:0]        width;
  logic signed [7:0] applied;
  logic signed [8:0] trim;
  logic [5:0]        offset_next;

  always_comb begin
    if (locked_next)
      width = frozen_next ? 5'(lock_probe) + 5'(lock_margin) : 5'(lock_probe);
    else
      width = frozen_next ? {1'b0, probe} + {1'b0, margin} : {1'b0, probe};
    applied = 8'(zero_next);
    if (gated_next)
      applied = probe_high_next ? applied + 8'(signed'({1'b0, width}))
                                : applied - 8'(signed'({1'b0, width}));
    trim = (rising_next == TRIM_RISING_EARLIER) ? 9'(signed'({1'b0, t0})) - 9'(applied)
                                                : 9'(signed'({1'b0, t0})) + 9'(applied);
    if (trim < 0)
      offset_next = 6'd0;
    else if (trim > 9'sd63)
      offset_next = 6'd63;
    else
      offset_next = trim[5:0];
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      skip_window <= 1'b0;
      half_window <= 1'b0;
    end else begin
      skip_window <= window;
      half_window <= lock_half && locked;
    end
  end

  assign skip = skip_window && (!half_window || gated);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flight <= 1'b0;
      rising <= 1'b1;
      probe_high <= 1'b0;
      countdown <= '0;
      gated <= 1'b0;
      skipped <= 1'b0;
      since_skip <= 4'd15;
      offset <= T0_RESET;
      first_valid <= 1'b0;
      first_late <= 1'b0;
      blank <= '0;
      run_count <= '0;
      run_up <= 1'b0;
      inside_count <= '0;
      since_step <= SINCE_BITS'(REVERSAL_CYCLES);
      stepped <= 1'b0;
      last_up <= 1'b0;
      code <= CODE_RESET;
      code_step <= 1'b0;
      since_flip <= FLIP_BITS'(BEAT_CYCLES);
      locked <= LOCKED_RESET;
      qualified <= LOCKED_RESET;
      released <= 1'b0;
      votes_up <= '0;
      votes_down <= '0;
      window_pairs <= '0;
      frozen <= 1'b0;
      end_code <= 1'b0;
    end else begin
      flight <= flight_next;
      rising <= rising_next;
      probe_high <= probe_high_next;
      countdown <= countdown_next;
      gated <= gated_next;
      skipped <= skip_window;
      since_skip <= since_skip_next;
      offset <= offset_next;
      first_valid <= first_valid_next;
      first_late <= first_late_next;
      blank <= blank_next;
      run_count <= run_count_next;
      run_up <= run_up_next;
      inside_count <= inside_count_next;
      since_step <= since_step_next;
      stepped <= stepped_next;
      last_up <= last_up_next;
      code <= code_next;
      code_step <= !load && (code_next != code);
      since_flip <= since_flip_next;
      locked <= locked_next;
      qualified <= qualified_next;
      released <= released_next;
      votes_up <= votes_up_next;
      votes_down <= votes_down_next;
      window_pairs <= window_pairs_next;
      frozen <= frozen_next;
      end_code <= end_code_next;
    end
  end

endmodule
