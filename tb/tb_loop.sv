`timescale 1ps / 1fs

module tb_loop #(
  parameter real TARGET_GHZ = 4.8
);

  localparam real HOLD_NS = 10000.0;
  localparam real LIMIT_NS = 20000.0;

  // cases: preset error in LSB, forwarded-clock duty and the I crossing that the first pulse
  // falls 45 degrees before
  localparam int  CASES = 5;
  localparam int  ERRORS [CASES] = '{2, -3, 0, 2, 2};
  localparam real DUTIES [CASES] = '{0.5, 0.5, 0.5, 0.48, 0.5};
  localparam bit  RISINGS [CASES] = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0};

  // registers
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] DAC_LOW = 4'h2;
  localparam logic [3:0] DAC_HIGH = 4'h3;
  localparam logic [3:0] T0 = 4'h4;
  localparam logic [3:0] STATUS = 4'hc;

  // forwarded clock
  real  period_ps = 1.0e3 / (TARGET_GHZ / 2.0);
  real  duty = 0.5;
  logic ckin_p = 1'b0, ckin_n = 1'b1;

  always begin
    #(period_ps * (1.0 - duty));
    ckin_p = 1'b1;
    ckin_n = 1'b0;
    #(period_ps * duty);
    ckin_p = 1'b0;
    ckin_n = 1'b1;
  end

  logic        rst_n = 1'b1, reg_we = 1'b0;
  logic [3:0]  reg_addr = STATUS;
  logic [7:0]  reg_wdata = 8'd0, reg_rdata;
  logic        ip, in, qp, qn, ckl, bb, qpol, det;
  logic [2:0]  cnt;
  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, duty_ip, duty_in, duty_qp, duty_qn;
  logic [2:0]  delay, det_sel;
  logic [5:0]  offset, skew;

  suwquad_analog_model dut (
    .ckin_p, .ckin_n, .ip, .in, .qp, .qn, .ckl, .cnt, .bb, .qpol, .det, .run, .band_t, .dac_u,
    .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs, .gate, .prst_n, .det_sel, .chop,
    .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn, .rst_n, .standby(1'b0)
  );

  suwquad_logic logic_top (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby(1'b0), .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .run, .band_t, .dac_u, .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs,
    .gate, .prst_n, .det_sel, .chop, .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn, .locked,
    .cal_fail, .clock_lost
  );

  int code;

  assign code = 32 * $countones(dac_u) + int'(dac_b);

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real wrap(real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  // kicks during the hold, against the crossing that the ring locked on
  bit  holding = 1'b0;
  int  hold_kicks;
  real phase_sum, phase_low, phase_high, first_position, crossing;
  bit  first_seen;

  always @(dut.ring.kicked) begin
    automatic real position = wrap(dut.ring.last_position);
    if (!first_seen) begin
      first_position = dut.ring.last_position;
      first_seen = 1'b1;
    end
    if (holding) begin
      crossing = (magnitude(position) < 90.0) ? 0.0 : 180.0;
      position = wrap(position - crossing);
      phase_sum += position;
      phase_low = (position < phase_low) ? position : phase_low;
      phase_high = (position > phase_high) ? position : phase_high;
      hold_kicks++;
    end
  end

  // Lock point of the mean response with no detuning, near the given crossing. The measured
  // response need not cross zero at the I crossing, so the static phase from tuning is taken
  // from this point.
  function automatic real locked_point(real near);
    real x, now, previous;
    real best = 1.0e9;
    previous = 0.0;
    for (int i = -900; i <= 900; i++) begin
      x = near + 0.1 * i;
      now = dut.ring.response(0, x) + dut.ring.response(1, x);
      if (i > -900 && previous > 0.0 && now <= 0.0
          && (best > 1.0e8 || magnitude(x - near) < magnitude(best - near)))
        best = x - 0.1 * now / (now - previous);
      previous = now;
    end
    return wrap(best - near);
  endfunction

  // +loop_trace=PATH writes the loop state at every ckl cycle
  int    trace_file = 0;
  string trace_path;

  initial
    if ($value$plusargs("loop_trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      $fdisplay(trace_file, "time_ns case code delay offset skip bb qpol settled locked position_deg");
    end

  int case_index;

  always @(posedge ckl)
    if (trace_file != 0 && rst_n)
      $fdisplay(trace_file, "%.3f %0d %0d %0d %0d %b %b %b %b %b %.3f", $realtime / 1.0e3, case_index,
                code, delay, offset, skip, bb, qpol, reg_rdata[5], locked, dut.ring.last_position);

  // Free run before each decision, in ring cycles since the last kick. skip has closed by the
  // time the gated decision is taken, so the logic's own record of it is used.
  int  gated_count, ungated_count;
  real gated_cycles, ungated_cycles;

  always @(dut.sampler.decided)
    if (holding) begin
      if (logic_top.track.gated && logic_top.track.skipped) begin
        gated_cycles += ($realtime - dut.ring.last_kick_ps) * dut.ring.frequency * 1.0e-3;
        gated_count++;
      end else begin
        ungated_cycles += ($realtime - dut.ring.last_kick_ps) * dut.ring.frequency * 1.0e-3;
        ungated_count++;
      end
    end

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  // preset band and the code nearest the target, from the model's own table
  int target_band, target_code;

  task automatic nearest_setting(real target_ghz);
    real best = 1.0e9;
    for (int b = 0; b < 8; b++)
      if (magnitude($ln(dut.ring.frequency_at(b, 256) / target_ghz)) < best) begin
        best = magnitude($ln(dut.ring.frequency_at(b, 256) / target_ghz));
        target_band = b;
      end
    best = 1.0e9;
    for (int c = 0; c < 512; c++)
      if (magnitude(dut.ring.frequency_at(target_band, c) - target_ghz) < best) begin
        best = magnitude(dut.ring.frequency_at(target_band, c) - target_ghz);
        target_code = c;
      end
  endtask

  int passed = 0, failed = 0;

  task automatic check(bit ok, string what);
    if (ok)
      passed++;
    else
      failed++;
    $display("%s %s", ok ? "pass" : "MISS", what);
  endtask

  task automatic run_case(int index);
    int      preset, changes, parked;
    realtime start, settled_at, locked_at, hold_end;
    real     injection_ghz, lsb_ghz, parked_lsb, static_phase, lock_point, tuning_phase;
    bit      settled_seen, lock_held;

    case_index = index;
    duty = DUTIES[index];
    rst_n = 1'b0;
    repeat (8) @(posedge dut.ck);
    rst_n = 1'b1;
    repeat (4) @(posedge ckl);

    injection_ghz = 2.0e3 / period_ps;
    nearest_setting(injection_ghz);
    preset = target_code + ERRORS[index];
    write_register(BAND, {1'b0, 3'd3, 1'b0, 3'(target_band)});
    write_register(DAC_LOW, 8'(preset));
    // the lock zone fields of the same register keep their reset values
    write_register(DAC_HIGH, {1'b1, 3'd1, 3'd3, 1'(preset >> 8)});
    write_register(T0, 8'(int'(dut.sampler.t0_true + 0.5)));

    // the ring restarts at the release pulse and takes its first kick half a pulse later
    dut.ring.restart_deg = (RISINGS[index] ? 315.0 : 135.0)
                           - 180.0 * injection_ghz * 1.0e-3 * dut.ring.pulse_width_ps;
    first_seen = 1'b0;
    write_register(CONTROL, 8'b0000_1011);
    start = $realtime;

    // lock
    settled_seen = 1'b0;
    settled_at = 0.0;
    while (!locked && $realtime - start < LIMIT_NS * 1.0e3) begin
      @(posedge ckl);
      if (!settled_seen && reg_rdata[5]) begin
        settled_seen = 1'b1;
        settled_at = $realtime;
      end
    end
    locked_at = $realtime;

    // hold
    parked = code;
    changes = 0;
    lock_held = locked;
    hold_kicks = 0;
    gated_count = 0;
    ungated_count = 0;
    gated_cycles = 0.0;
    ungated_cycles = 0.0;
    phase_sum = 0.0;
    phase_low = 1.0e9;
    phase_high = -1.0e9;
    holding = 1'b1;
    hold_end = $realtime + HOLD_NS * 1.0e3;
    while (locked && $realtime < hold_end) begin
      @(posedge ckl);
      if (code != parked) begin
        changes++;
        parked = code;
      end
      lock_held = lock_held && locked;
    end
    holding = 1'b0;

    lsb_ghz = 0.5 * (dut.ring.frequency_at(target_band, (parked < 511) ? parked + 1 : parked)
                     - dut.ring.frequency_at(target_band, (parked > 0) ? parked - 1 : parked));
    parked_lsb = (dut.ring.frequency_at(target_band, parked) - injection_ghz) / lsb_ghz;
    static_phase = (hold_kicks > 0) ? phase_sum / hold_kicks : 0.0;
    lock_point = locked_point(crossing);
    tuning_phase = static_phase - lock_point;

    $display("case %0d: band %0d, preset code %0d (right %0d), duty %.0f%%, first pulse %.1f degrees after a rising I crossing",
             index, target_band, preset, target_code, 100.0 * duty, first_position);
    $display("  zero settled at %.1f ns, locked at %.1f ns, delay %0d, offset %0d, qpol %b",
             settled_seen ? (settled_at - start) / 1.0e3 : -1.0, (locked_at - start) / 1.0e3,
             delay, offset, qpol);
    $display("  parked at code %0d, %.2f LSB from the injection, pulse %.2f degrees after the I crossing (%.2f to %.2f) over %0d pulses",
             parked, parked_lsb, static_phase, phase_low, phase_high, hold_kicks);
    $display("  lock point with no detuning %.2f degrees, static phase from tuning %.2f degrees",
             lock_point, tuning_phase);
    $display("  %0d gated decisions %.2f ring cycles after the last pulse, %0d ungated ones %.2f",
             gated_count, gated_count > 0 ? gated_cycles / gated_count : 0.0, ungated_count,
             ungated_count > 0 ? ungated_cycles / ungated_count : 0.0);

    check(settled_seen, $sformatf("case %0d: the zero settles", index));
    check(locked_at - start < LIMIT_NS * 1.0e3,
          $sformatf("case %0d: locked within %.0f ns", index, LIMIT_NS));
    check(parked >= target_code - 1 && parked <= target_code + 1,
          $sformatf("case %0d: code %0d within 1 LSB of %0d", index, parked, target_code));
    check(hold_kicks > 0 && magnitude(tuning_phase) <= 5.0,
          $sformatf("case %0d: static phase from tuning %.2f degrees within 5", index, tuning_phase));
    check(lock_held && changes == 0 && $realtime >= hold_end,
          $sformatf("case %0d: code and lock held for %.0f ns (%0d code changes)", index,
                    HOLD_NS, changes));
  endtask

  initial begin
    #1000;
    for (int i = 0; i < CASES; i++)
      run_case(i);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "closed loop on the model failed");
    $finish;
  end

endmodule
