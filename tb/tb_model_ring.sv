`timescale 1ps / 1fs

module tb_model_ring;

  localparam int BAND = 1;
  localparam int CODE = 256;

  // forwarded clock
  real  period_ps = 416.667;
  real  duty = 0.5;
  real  step_ps = 0.0, step_now;
  logic ckin_p = 1'b0, ckin_n = 1'b1;

  always begin
    step_now = step_ps;
    step_ps = 0.0;
    #(period_ps * (1.0 - duty) + step_now);
    ckin_p = 1'b1;
    ckin_n = 1'b0;
    #(period_ps * duty);
    ckin_p = 1'b0;
    ckin_n = 1'b1;
  end

  // controls
  logic        run = 1'b1, rst_n = 1'b0, skip = 1'b0, gate = 1'b0, prst_n = 1'b0;
  logic [2:0]  delay = 3'd3;
  logic [8:0]  code = 9'(CODE);
  logic [2:0]  band = 3'(BAND);
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b;
  logic [5:0]  skew = 6'd32;
  logic [4:0]  duty_ip = 5'd16, duty_in = 5'd16, duty_qp = 5'd16, duty_qn = 5'd16;
  logic [2:0]  det_sel = 3'd0;
  logic        chop = 1'b0;

  always_comb begin
    for (int i = 0; i < 15; i++)
      dac_u[i] = (code[8:5] > 4'(i));
    for (int i = 0; i < 7; i++)
      band_t[i] = (band > 3'(i));
  end

  assign dac_b = code[4:0];

  logic       ip, in, qp, qn, ckl, bb, qpol, det;
  logic [2:0] cnt;

  suwquad_analog_model dut (
    .ckin_p, .ckin_n, .ip, .in, .qp, .qn, .ckl, .cnt, .bb, .qpol, .det, .run, .band_t, .dac_u,
    .dac_b, .pick_edge(1'b0), .skip, .delay, .offset(6'd32), .short_inputs(1'b0), .gate, .prst_n,
    .det_sel, .chop, .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn, .rst_n,
    .standby(1'b0)
  );

  int passed = 0, failed = 0;

  task automatic check(bit ok, string what);
    if (ok)
      passed++;
    else
      failed++;
    $display("%s %s", ok ? "pass" : "MISS", what);
  endtask

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real wrap(real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  // kicks as the ring takes them, the drift from one rising-edge pulse to the next
  int  pulses = 0;
  bit  rising_seen;
  real drift, spread_low, spread_high, position_sum, last_rising, first_position;

  always @(dut.ring.kicked) begin
    if (pulses == 0)
      first_position = dut.ring.last_position;
    if (!dut.ring.last_fall) begin
      if (rising_seen)
        drift += wrap(dut.ring.last_position - last_rising);
      last_rising = dut.ring.last_position;
      rising_seen = 1'b1;
    end
    spread_low = (drift < spread_low) ? drift : spread_low;
    spread_high = (drift > spread_high) ? drift : spread_high;
    position_sum += wrap(dut.ring.last_position - first_position);
    pulses++;
  end

  function automatic real mean_position();
    return wrap(first_position + position_sum / pulses);
  endfunction

  task automatic observe(int count);
    pulses = 0;
    rising_seen = 1'b0;
    drift = 0.0;
    spread_low = 0.0;
    spread_high = 0.0;
    position_sum = 0.0;
    wait (pulses >= count);
  endtask

  // lock range from the mean of the rising and falling responses
  real shift_min, shift_max;

  task automatic response_extremes();
    real shift;
    shift_min = 1.0e9;
    shift_max = -1.0e9;
    for (int i = 0; i < 3600; i++) begin
      shift = 0.5 * (dut.ring.response(0, 0.1 * i) + dut.ring.response(1, 0.1 * i));
      shift_min = (shift < shift_min) ? shift : shift_min;
      shift_max = (shift > shift_max) ? shift : shift_max;
    end
  endtask

  // stable point of the mean response for an injection at ratio f_ring / f_injection, nearest
  // the crossing at the given position
  function automatic real predicted_position(real ratio, real crossing);
    real x, now, previous;
    real best = 1.0e9;
    previous = 0.0;
    for (int i = -900; i <= 900; i++) begin
      x = crossing + 0.1 * i;
      now = 0.5 * (dut.ring.response(0, x) + dut.ring.response(1, x)) + 360.0 * (ratio - 1.0);
      if (i > -900 && previous > 0.0 && now <= 0.0
          && (best > 1.0e8 || magnitude(x - crossing) < magnitude(best - crossing)))
        best = x - 0.1 * now / (now - previous);
      previous = now;
    end
    return best;
  endfunction

  function automatic real injection_for(real share, real f_ring);
    real shift = (share >= 0.0) ? share * shift_max : -share * shift_min;
    return f_ring / (1.0 - shift / 360.0);
  endfunction

  task automatic set_injection(real f_injection_ghz);
    period_ps = 2.0e3 / f_injection_ghz;
  endtask

  // free-running frequency from ip edges, with every pulse blanked
  task automatic free_running(int code_value);
    realtime first;
    real     expected, measured;
    code = 9'(code_value);
    skip = 1'b1;
    repeat (4) @(posedge ip);
    first = $realtime;
    repeat (1000) @(posedge ip);
    measured = 1.0e6 / ($realtime - first);
    expected = dut.ring.frequency_at(BAND, code_value);
    check(magnitude(measured / expected - 1.0) < 1.0e-6,
          $sformatf("free running at band %0d code %0d: %.6f GHz, table %.6f GHz", BAND,
                    code_value, measured, expected));
    skip = 1'b0;
  endtask

  // lock at a share of the half range implied by the table, negative for the slow side
  task automatic lock_case(real share, bit expect_lock);
    real f_ring, f_injection, ratio, mean, predicted, crossing;
    bit  locked;
    f_ring = dut.ring.frequency_at(BAND, CODE);
    f_injection = injection_for(share, f_ring);
    ratio = f_ring / f_injection;
    set_injection(f_injection);
    observe(3000);
    observe(4000);
    locked = (spread_high - spread_low < 1.0) && (magnitude(drift) < 1.0);
    check(locked == expect_lock,
          $sformatf("%s at %.0f%% of the %s half range (injection %.4f GHz, ring %.4f GHz): drift %.1f, spread %.2f degrees over 4000 pulses",
                    expect_lock ? "lock" : "slip", 100.0 * magnitude(share), share >= 0.0 ? "fast" : "slow",
                    f_injection, f_ring, drift, spread_high - spread_low));
    if (expect_lock) begin
      mean = mean_position();
      crossing = (magnitude(wrap(mean)) < 90.0) ? 0.0 : 180.0;
      predicted = wrap(predicted_position(ratio, crossing));
      check(magnitude(wrap(mean - predicted)) < 0.5,
            $sformatf("static phase at %.0f%%: %.3f degrees, table %.3f", 100.0 * share, mean,
                      predicted));
    end
  endtask

  // every kick takes the table of its own clock edge, interpolated between the stored points
  function automatic real table_shift(int edge_index, real position);
    int  count;
    real x, x0, x1, y0, y1;
    count = dut.ring.points[edge_index];
    x = (position < dut.ring.position_table[edge_index][0]) ? position + 360.0 : position;
    for (int i = 0; i < count; i++) begin
      x0 = dut.ring.position_table[edge_index][i];
      y0 = dut.ring.shift_table[edge_index][i];
      x1 = (i + 1 < count) ? dut.ring.position_table[edge_index][i + 1]
                           : dut.ring.position_table[edge_index][0] + 360.0;
      y1 = dut.ring.shift_table[edge_index][(i + 1) % count];
      if (x >= x0 && x < x1)
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    end
    return 1.0e9;
  endfunction

  bit  attributing = 1'b0;
  int  rising_kicks, falling_kicks, wrong_kicks;
  real expected_shift;

  // the pulse ends long before the next clock edge, so ck still shows the edge that made it
  always @(dut.ring.kicked)
    if (attributing) begin
      if (dut.ck)
        rising_kicks++;
      else
        falling_kicks++;
      expected_shift = table_shift(dut.ck ? 0 : 1, dut.ring.last_position);
      if (dut.ring.last_fall != !dut.ck || magnitude(dut.ring.last_shift - expected_shift) > 1.0e-9)
        wrong_kicks++;
    end

  task automatic attribution_case();
    set_injection(injection_for(0.5, dut.ring.frequency_at(BAND, CODE)));
    observe(2000);
    rising_kicks = 0;
    falling_kicks = 0;
    wrong_kicks = 0;
    attributing = 1'b1;
    observe(2000);
    attributing = 1'b0;
    check(rising_kicks == 1000 && falling_kicks == 1000 && wrong_kicks == 0,
          $sformatf("kicks from %0d rising and %0d falling edges, %0d not from their own edge's table",
                    rising_kicks, falling_kicks, wrong_kicks));
  endtask

  // Relock after a step of the clock's phase, against the slope of the mean response at the
  // stable point. A 4 degree step keeps the response linear to 0.3%.
  bit  stepping = 1'b0;
  int  step_kicks;
  real step_errors [200];
  real settled_position, settled_edge [2];

  always @(dut.ring.kicked) begin
    if (!stepping)
      settled_edge[dut.ring.last_fall] = dut.ring.last_position;
    if (stepping && step_kicks < 200) begin
      step_errors[step_kicks] = wrap(dut.ring.last_position - settled_edge[dut.ring.last_fall]);
      step_kicks++;
    end
  end

  task automatic phase_step_case(real step_deg);
    real f_ring, slope, predicted, measured, ratio;
    f_ring = dut.ring.frequency_at(BAND, CODE);
    set_injection(f_ring);
    observe(2000);
    observe(1000);
    settled_position = mean_position();
    slope = 0.0;
    for (int e = 0; e < 2; e++)
      slope += 0.5 * (dut.ring.response(e, settled_position + 0.5)
                      - dut.ring.response(e, settled_position - 0.5));
    predicted = -1.0 / $ln(1.0 + slope);

    step_ps = step_deg / 360.0 / f_ring * 1.0e3;
    wait (step_ps == 0.0);
    @(posedge ckin_p);
    step_kicks = 0;
    stepping = 1'b1;
    wait (step_kicks == 200);
    stepping = 1'b0;

    // pulses until the error falls to 1/e of the first one after the step
    measured = -1.0;
    for (int i = 1; i < 200 && measured < 0.0; i++) begin
      ratio = step_errors[i] / step_errors[0];
      if (ratio < $exp(-1.0))
        measured = i - 1 + (step_errors[i - 1] / step_errors[0] - $exp(-1.0))
                   / (step_errors[i - 1] / step_errors[0] - ratio);
    end
    check(magnitude(step_errors[0] - step_deg) < 0.05 * magnitude(step_deg)
          && magnitude(measured / predicted - 1.0) < 0.03,
          $sformatf("%.0f degree phase step: first error %.2f degrees, relock in %.1f pulses (%.2f ns), slope %.4f predicts %.1f",
                    step_deg, step_errors[0], measured, measured * 1.0e-3 * period_ps / 2.0, slope,
                    predicted));
  endtask

  // skip at the ckl edge, as the logic drives it
  int  blanked_edges = 0, injection_pulses = 0, release_pulses = 0;
  bit  counting = 1'b0;

  always @(posedge dut.ck or negedge dut.ck)
    if (counting && skip)
      blanked_edges++;

  always @(posedge dut.inj)
    if (counting)
      injection_pulses++;

  always @(posedge dut.rel)
    if (counting)
      release_pulses++;

  task automatic skip_case(int cycles);
    real before_position, before_shift, before_ps, f_ring, predicted;
    int  kicks;
    set_injection(dut.ring.frequency_at(BAND, CODE) * 1.002);
    observe(2000);
    @(posedge ckl);
    #20;
    blanked_edges = 0;
    injection_pulses = 0;
    release_pulses = 0;
    counting = 1'b1;
    skip = 1'b1;

    // the pulse of the edge before skip rose is still in flight
    #100;
    before_position = dut.ring.last_position;
    before_shift = dut.ring.last_shift;
    before_ps = dut.ring.last_kick_ps;
    kicks = dut.ring.kicks;
    repeat (cycles) @(posedge ckl);
    #20;
    skip = 1'b0;
    @(dut.ring.kicked);
    counting = 1'b0;
    f_ring = dut.ring.frequency_at(BAND, CODE);
    check(blanked_edges == 8 * cycles && injection_pulses == release_pulses - blanked_edges
          && dut.ring.kicks - kicks == injection_pulses,
          $sformatf("skip for %0d ckl cycles: %0d edges blanked, %0d of %0d pulses reach the ring, %0d kicks",
                    cycles, blanked_edges, injection_pulses, release_pulses, dut.ring.kicks - kicks));
    predicted = wrap(before_position + before_shift
                     + 360.0 * f_ring * 1.0e-3 * (dut.ring.last_kick_ps - before_ps));
    check(magnitude(wrap(dut.ring.last_position - predicted)) < 0.01,
          $sformatf("free drift while blanked: pulse at %.3f degrees, expected %.3f",
                    dut.ring.last_position, predicted));
  endtask

  // prescaler window of W ckl cycles, opened and closed just after ckl rises
  int ckr_rises = 0, ip_rises = 0;

  always @(posedge cnt[2])
    ckr_rises++;

  always @(posedge ip)
    if (gate)
      ip_rises++;

  task automatic count_case(int window, bit logic_timed);
    int    counted, expected;
    bit    high_at_open;
    string opening, extra;
    set_injection(dut.ring.frequency_at(BAND, CODE));
    observe(1000);
    prst_n = 1'b0;
    @(posedge ckl);
    #20;
    prst_n = 1'b1;
    @(posedge ckl);
    ckr_rises = 0;
    ip_rises = 0;
    if (logic_timed) begin
      #20;
    end else begin
      @(negedge ip);
      #20;
    end
    gate = 1'b1;
    high_at_open = ip;
    #(4.0 * period_ps * window);
    gate = 1'b0;
    #100;
    counted = 8 * ckr_rises - int'(cnt);
    expected = 8 * window + int'(high_at_open);
    opening = logic_timed ? string'("20 ps after ckl rises") : string'("with ip low");
    extra = high_at_open ? string'(" + 1, because the gate opened with ip high") : string'("");
    check(counted == expected && ip_rises + int'(high_at_open) == expected,
          $sformatf("prescaler over %0d ckl cycles opened %s: %0d ring cycles (%0d ckr rises, cnt %0d), expected 8W%s",
                    window, opening, counted, ckr_rises, cnt, extra));
  endtask

  // Detector and comparator signs. A code at the top of its range raises the quantity that the
  // mode measures, and the chop inverts det. The other codes are set to their far end, so that a
  // mode that reads the wrong output gives the wrong sign.
  task automatic detector_case(logic [2:0] select, bit top, bit chopped, bit expected);
    int ones = 0;
    logic [4:0] duty_far;
    logic [2:0] mode;
    mode = select[2] ? {2'b10, select[0]} : select;
    duty_far = top ? 5'd0 : 5'd31;
    det_sel = select;
    chop = chopped;
    duty_ip = (mode == 3'd0) ? ~duty_far : duty_far;
    duty_in = (mode == 3'd1) ? ~duty_far : duty_far;
    duty_qp = (mode == 3'd2) ? ~duty_far : duty_far;
    duty_qn = (mode == 3'd3) ? ~duty_far : duty_far;
    skew = mode[2] ? (top ? 6'd63 : 6'd0) : (top ? 6'd0 : 6'd63);
    #20000;
    repeat (16) begin
      @(posedge ckl);
      ones += int'(det);
    end
    check(ones == (expected ? 16 : 0),
          $sformatf("det_sel %0d, codes at the %s, chop %b: det high in %0d of 16 decisions, expected %0d",
                    select, top ? string'("top") : string'("bottom"), chopped, ones, expected ? 16 : 0));
    duty_ip = 5'd16;
    duty_in = 5'd16;
    duty_qp = 5'd16;
    duty_qn = 5'd16;
    skew = 6'd32;
    chop = 1'b0;
  endtask

  // ring stops with run low and restarts on the next release pulse
  task automatic run_case();
    int edges;
    run = 1'b0;
    repeat (4) @(posedge dut.rel);
    edges = 0;
    fork
      begin
        repeat (2000) @(posedge dut.ck);
      end
      forever begin
        @(posedge dut.ring.i_clock);
        edges++;
      end
    join_any
    disable fork;
    check(!dut.ring.en && edges == 0 && !ip && !qp,
          $sformatf("run low: en %b, %0d ring edges in 2000 clock cycles", dut.ring.en, edges));
    run = 1'b1;
    @(posedge dut.rel);
    #1;
    check(dut.ring.en && dut.ring.frequency > 0.0, "run high: ring restarts on the release pulse");
  endtask

  initial begin
    #1;
    response_extremes();
    $display("mean response %.3f to %.3f degrees, lock range %.2f MHz at %.4f GHz", shift_min,
             shift_max, 1.0e3 * dut.ring.frequency_at(BAND, CODE) * (shift_max - shift_min) / 360.0,
             dut.ring.frequency_at(BAND, CODE));
    set_injection(dut.ring.frequency_at(BAND, CODE));
    #1000;
    rst_n = 1'b1;
    repeat (8) @(posedge ckl);

    free_running(0);
    free_running(100);
    free_running(256);
    free_running(511);
    code = 9'(CODE);

    lock_case(0.0, 1'b1);
    lock_case(0.5, 1'b1);
    lock_case(-0.5, 1'b1);
    lock_case(0.9, 1'b1);
    lock_case(-0.9, 1'b1);
    lock_case(1.1, 1'b0);
    lock_case(-1.1, 1'b0);

    attribution_case();
    phase_step_case(4.0);
    phase_step_case(-4.0);

    skip_case(1);
    skip_case(3);

    count_case(16, 1'b0);
    count_case(128, 1'b0);
    count_case(16, 1'b1);

    set_injection(dut.ring.frequency_at(BAND, CODE));
    for (int select = 0; select < 8; select++) begin
      detector_case(3'(select), 1'b1, 1'b0, 1'b1);
      detector_case(3'(select), 1'b0, 1'b0, 1'b0);
      detector_case(3'(select), 1'b1, 1'b1, 1'b0);
      detector_case(3'(select), 1'b0, 1'b1, 1'b1);
    end

    run_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "model ring testbench failed");
    $finish;
  end

endmodule
