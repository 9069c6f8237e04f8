`timescale 1ps / 1fs

module tb_logic;

  localparam real COLD_START_NS = 5000.0;
  localparam real LOCK_WAIT_NS = 20000.0;
  localparam real STATIC_PHASE_DEG = 5.0;

  // registers
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [3:0] ZERO = 4'hf;
  localparam logic [2:0] VIEW_ENGINES = 3'd4;
  localparam logic [7:0] COLD_START = 8'b0000_0011;

  // sequencer phases
  localparam logic [2:0] FAILED = 3'd3;

  // forwarded clock, held low while stopped
  real  period_ps = 500.0;
  real  duty = 0.5;
  bit   stopped = 1'b0;
  logic ckin_p = 1'b0, ckin_n = 1'b1;

  always begin
    #(period_ps * (1.0 - duty));
    if (!stopped) begin
      ckin_p = 1'b1;
      ckin_n = 1'b0;
    end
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

  int code, band;

  assign code = 32 * $countones(dac_u) + int'(dac_b);
  assign band = $countones(band_t);

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real wrap(real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  function automatic real injection_ghz();
    return 2.0e3 / period_ps;
  endfunction

  // checks
  string case_name = "";
  string misses = "";

  task automatic check(bit ok, string what);
    if (!ok)
      misses = (misses == "") ? what : {misses, "; ", what};
  endtask

  // calibration windows must run with skip high, and every engine event is stamped
  realtime released_at = 0.0;
  int      skip_misses = 0, lost_cycles = 0;
  real     t0_done_ns, cal_done_ns, settled_ns, track_locked_ns, cal_fail_ns;

  task automatic clear_stamps();
    t0_done_ns = -1.0;
    cal_done_ns = -1.0;
    settled_ns = -1.0;
    track_locked_ns = -1.0;
    cal_fail_ns = -1.0;
  endtask

  function automatic real since_release();
    return ($realtime - released_at) / 1.0e3;
  endfunction

  always @(negedge ckl)
    if (rst_n) begin
      if (logic_top.cal_busy && !skip)
        skip_misses++;
      if (clock_lost)
        lost_cycles++;
      if (t0_done_ns < 0.0 && logic_top.t0_done)
        t0_done_ns = since_release();
      if (cal_done_ns < 0.0 && logic_top.cal_done)
        cal_done_ns = since_release();
      if (settled_ns < 0.0 && cal_done_ns >= 0.0 && logic_top.settled)
        settled_ns = since_release();
      if (track_locked_ns < 0.0 && logic_top.track_locked)
        track_locked_ns = since_release();
      if (cal_fail_ns < 0.0 && cal_fail)
        cal_fail_ns = since_release();
    end

  // kicks during a hold, against the crossing that the ring locked on
  bit  holding = 1'b0;
  int  hold_kicks;
  real phase_sum, crossing;

  always @(dut.ring.kicked)
    if (holding) begin
      automatic real position = wrap(dut.ring.last_position);
      crossing = (magnitude(position) < 90.0) ? 0.0 : 180.0;
      phase_sum += wrap(position - crossing);
      hold_kicks++;
    end

  // Lock point of the mean response with no detuning, near the given crossing. The response
  // need not cross zero at the I crossing, so the static phase from tuning is taken from here.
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

  function automatic int nearest_code(int band_code, real target_ghz);
    real best = 1.0e9;
    int  nearest = 0;
    for (int c = 0; c < 512; c++)
      if (magnitude(dut.ring.frequency_at(band_code, c) - target_ghz) < best) begin
        best = magnitude(dut.ring.frequency_at(band_code, c) - target_ghz);
        nearest = c;
      end
    return nearest;
  endfunction

  // detuning of the code in use, in LSB of its band
  function automatic real detuning_lsb();
    real lsb_ghz;
    lsb_ghz = 0.5 * (dut.ring.frequency_at(band, (code < 511) ? code + 1 : code)
                     - dut.ring.frequency_at(band, (code > 0) ? code - 1 : code));
    return (dut.ring.frequency_at(band, code) - injection_ghz()) / lsb_ghz;
  endfunction

  // +trace=PATH writes the loop state at every ckl cycle
  int    trace_file = 0;
  string trace_path;

  initial
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      $fdisplay(trace_file,
                "time_ns band code delay zero offset skip bb qpol phase cal_busy settled locked status position_deg");
    end

  always @(posedge ckl)
    if (trace_file != 0)
      $fdisplay(trace_file, "%.3f %0d %0d %0d %0d %0d %b %b %b %0d %b %b %b %h %.2f", $realtime / 1.0e3,
                band, code, delay, logic_top.zero, offset, skip, bb, qpol, logic_top.sequencer.state,
                logic_top.cal_busy, logic_top.settled, locked, reg_rdata,
                dut.ring.last_position);

  // +decisions=PATH writes one line per sampler decision: the ring's phase at the decision and
  // the phase it would hold there locked at the present code, both in degrees from the crossing
  // and positive later, the trim's threshold in the same terms, and how the logic took it
  int    decision_file = 0;
  string decision_path;
  int    blanked_pulses = 0;

  initial
    if ($value$plusargs("decisions=%s", decision_path)) begin
      decision_file = $fopen(decision_path, "w");
      $fdisplay(decision_file,
                "time_ns code blanked free_cycles phase_deg locked_deg error_deg threshold_deg zero offset bb qpol gated zero_sample");
    end

  // a pulse that skip blanked still raises rel, and inj stays low
  always @(posedge dut.slimmer.rel) begin
    #(dut.slimmer.pulse_width_ps / 4.0);
    if (!dut.slimmer.inj)
      blanked_pulses++;
  end

  always @(dut.ring.kicked)
    blanked_pulses = 0;

  // The ring's phase at the picked pulse once locked, from the kick map at the present frequency,
  // duty and coarse delay, started near the given phase in cycles.
  function automatic real locked_decision(real start);
    real f, rise_ps, fall_ps, x, picked, before_ps;
    f = dut.ring.frequency * 1.0e-3;
    rise_ps = dut.slimmer.injection_ps[0][delay];
    fall_ps = dut.slimmer.injection_ps[1][delay];
    x = start;
    for (int n = 0; n < 2000; n++) begin
      x = x + dut.ring.response(0, 360.0 * x) / 360.0 + f * (duty * period_ps + fall_ps - rise_ps);
      x = x + dut.ring.response(1, 360.0 * x) / 360.0
          + f * ((1.0 - duty) * period_ps + rise_ps - fall_ps);
      x = x - $floor(x);
    end
    picked = pick_edge ? x + dut.ring.response(0, 360.0 * x) / 360.0
                         + f * (duty * period_ps + fall_ps - rise_ps) : x;
    before_ps = (pick_edge ? fall_ps : rise_ps) + dut.slimmer.pulse_width_ps / 2.0
                - dut.sampler.decision_ps;
    if (before_ps < 0.0)
      picked = picked + dut.ring.response(pick_edge ? 1 : 0, 360.0 * picked) / 360.0;
    return 360.0 * (picked - f * before_ps);
  endfunction

  always @(dut.sampler.decided)
    if (decision_file != 0) begin
      automatic real position = 360.0 * dut.sampler.last_phase;
      automatic real crossing_deg = (magnitude(wrap(position)) < 90.0) ? 0.0 : 180.0;
      automatic real ratio = dut.sampler.last_threshold_v / dut.sampler.amplitude_v;
      automatic real threshold = 180.0 / 3.14159265358979 * $asin((ratio > 1.0) ? 1.0
                                                                  : (ratio < -1.0) ? -1.0 : ratio);
      automatic real held = wrap(locked_decision(dut.sampler.last_phase) - crossing_deg);
      $fdisplay(decision_file, "%.3f %0d %0d %.2f %.3f %.3f %.3f %.3f %0d %0d %b %b %b %b",
                $realtime / 1.0e3, code, blanked_pulses,
                ($realtime - dut.ring.last_kick_ps) * dut.ring.frequency * 1.0e-3,
                wrap(position - crossing_deg), held, wrap(position - crossing_deg - held),
                (crossing_deg == 0.0) ? threshold : -threshold, logic_top.zero, offset, bb, qpol,
                logic_top.track.gated && logic_top.track.skipped,
                logic_top.track.zero_sample);
    end

  // stimulus
  task automatic set_clock(real forwarded_mhz);
    period_ps = 1.0e6 / forwarded_mhz;
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  // rst_n starts high, because the logic's reset synchroniser needs a falling edge
  task automatic reset_pulse();
    rst_n = 1'b0;
    #(8.0 * period_ps);
    rst_n = 1'b1;
    released_at = $realtime;
    clear_stamps();
  endtask

  // the reset synchroniser needs two ckl cycles before a write is taken
  task automatic cold_start(bit restart);
    repeat (4) @(posedge ckl);
    if (restart)
      write_register(ZERO, 8'h80);
    write_register(CONTROL, COLD_START);
  endtask

  task automatic wait_for_lock(realtime from, real limit_ns, output real lock_ns);
    while (!locked && $realtime - from < limit_ns * 1.0e3)
      @(posedge ckl);
    lock_ns = locked ? ($realtime - from) / 1.0e3 : -1.0;
  endtask

  // hold, with the code, the lock and the pulses' phase watched
  int  hold_changes;
  bit  hold_kept;
  real hold_dropped_ns;

  task automatic hold_lock(real hold_ns);
    realtime hold_end;
    int      parked;
    parked = code;
    hold_changes = 0;
    hold_kept = 1'b1;
    hold_dropped_ns = -1.0;
    hold_kicks = 0;
    phase_sum = 0.0;
    holding = 1'b1;
    hold_end = $realtime + hold_ns * 1.0e3;
    while ($realtime < hold_end) begin
      @(posedge ckl);
      if (code != parked) begin
        hold_changes++;
        parked = code;
      end
      if (!locked && hold_kept) begin
        hold_kept = 1'b0;
        hold_dropped_ns = since_release();
      end
    end
    holding = 1'b0;
  endtask

  function automatic real static_phase();
    return phase_sum / hold_kicks - locked_point(crossing);
  endfunction

  // the code must sit within 1 of the code nearest the injection, as in the model's loop testbench
  function automatic bit code_near();
    int nearest = nearest_code(band, injection_ghz());
    return code >= nearest - 1 && code <= nearest + 1;
  endfunction

  task automatic hold_checks();
    check(hold_kept, $sformatf("lock dropped at %.1f ns", hold_dropped_ns));
    check(hold_changes == 0, $sformatf("%0d code changes in the hold", hold_changes));
    check(hold_kicks > 0, "no injection pulse in the hold");
    check(hold_kicks == 0 || magnitude(static_phase()) <= STATIC_PHASE_DEG,
          $sformatf("static phase %.2f degrees", hold_kicks > 0 ? static_phase() : 0.0));
    check(code_near(), $sformatf("code %0d is %.3f LSB off", code, detuning_lsb()));
  endtask

  task automatic report_engines();
    $display("  t0 done %.1f ns, search done %.1f ns, zero settled %.1f ns, tracking locked %.1f ns after release",
             t0_done_ns, cal_done_ns, settled_ns, track_locked_ns);
    $display("  band %0d code %0d (nearest %0d, %.3f LSB off), t0 %0d, delay %0d, offset %0d, qpol %b, status %h",
             band, code, nearest_code(band, injection_ghz()), detuning_lsb(),
             logic_top.t0_found, delay, offset, qpol, reg_rdata);
  endtask

  // cold start and hold, with the figures that the blocks bench reads
  task automatic lock_and_hold(real forwarded_mhz, real hold_ns, int expected_band, bit figures);
    real lock_ns, phase;
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b0);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    $display("  forwarded clock %.1f MHz at %.1f%% duty, locked %.1f ns after release", forwarded_mhz,
             100.0 * duty, lock_ns);
    check(lock_ns >= 0.0, $sformatf("never locked in %.0f ns", LOCK_WAIT_NS));
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end

    hold_lock(hold_ns);
    phase = (hold_kicks > 0) ? static_phase() : 0.0;
    report_engines();
    $display("  %0d code changes in %.0f ns, %0d pulses at %.2f degrees from the crossing at %.0f",
             hold_changes, hold_ns, hold_kicks, hold_kicks > 0 ? phase_sum / hold_kicks : 0.0,
             crossing);
    if (figures) begin
      $display("cold_start_ns = %.1f", lock_ns);
      $display("code_changes = %0d", hold_changes);
      if (hold_kicks > 0)
        $display("static_phase_deg = %.3f", phase);
    end

    check(lock_ns <= COLD_START_NS, $sformatf("locked at %.1f ns, over %.0f", lock_ns, COLD_START_NS));
    hold_checks();
    check(expected_band < 0 || band == expected_band,
          $sformatf("band %0d kept, not %0d", band, expected_band));
    check(cal_fail_ns < 0.0, "cal_fail set");
  endtask

  // common checks for every case that runs the engines
  task automatic engine_checks();
    check(skip_misses == 0, $sformatf("%0d calibration cycles without skip", skip_misses));
    check(lost_cycles == 0, $sformatf("clock_lost high for %0d cycles", lost_cycles));
  endtask

  // cases
  real forwarded_mhz = 2000.0;
  real hold_ns = 10000.0;

  task automatic case_cold();
    lock_and_hold(forwarded_mhz, hold_ns, -1, 1'b1);
    engine_checks();
  endtask

  // a target placed from the model's own band table
  task automatic case_target();
    int  target_band = 0, target_code = 256;
    real scale = 1.0;
    void'($value$plusargs("band=%d", target_band));
    void'($value$plusargs("code=%d", target_code));
    void'($value$plusargs("scale=%f", scale));
    lock_and_hold(500.0 * dut.ring.frequency_at(target_band, target_code) * scale, hold_ns,
                  target_band, 1'b0);
    engine_checks();
  endtask

  // above or below every band, so the search ends at an end code and sets cal_fail
  task automatic case_cal_fail();
    string      side = "high";
    bit         high;
    real        target_ghz;
    realtime    fail_end;
    bit         ever_locked = 1'b0;
    logic [7:0] engines, status;
    void'($value$plusargs("side=%s", side));
    high = (side == "high");
    target_ghz = high ? 1.08 * dut.ring.frequency_at(0, 511) : 0.92 * dut.ring.frequency_at(7, 0);
    set_clock(500.0 * target_ghz);
    reset_pulse();
    cold_start(1'b0);
    while (!cal_fail && $realtime - released_at < LOCK_WAIT_NS * 1.0e3) begin
      @(posedge ckl);
      ever_locked |= locked;
    end
    check(cal_fail, $sformatf("no cal_fail in %.0f ns", LOCK_WAIT_NS));
    if (cal_fail) begin
      fail_end = $realtime + hold_ns * 1.0e3;
      while ($realtime < fail_end) begin
        @(posedge ckl);
        ever_locked |= locked;
      end
    end
    write_register(ZERO, {5'd0, VIEW_ENGINES});
    read_register(ZERO, engines);
    read_register(STATUS, status);
    $display("  forwarded clock %.1f MHz, %.3f GHz %s every band, cal_fail at %.1f ns",
             500.0 * target_ghz, target_ghz, high ? "above" : "below", cal_fail_ns);
    report_engines();
    check(cal_fail_ns >= 0.0 && cal_fail_ns <= COLD_START_NS,
          $sformatf("cal_fail at %.1f ns", cal_fail_ns));
    check(cal_fail && status[1], $sformatf("status %h without cal_fail", status));
    check(!ever_locked, "locked rose");
    check(band == (high ? 0 : 7) && code == (high ? 511 : 0),
          $sformatf("parked at band %0d code %0d", band, code));
    check(run && dut.ring.en, "ring not running at the end code");
    check(engines[5:3] == FAILED, $sformatf("engines view %h, not the failed phase", engines));
    engine_checks();
  endtask

  // the forwarded clock stops after lock and returns at another rate, with restart enabled
  task automatic case_stop_restart();
    real        second_mhz = 2400.0, stop_ns = 400.0, lock_ns, relock_ns, lost_ns = -1.0;
    realtime    stopped_at, restarted_at;
    bit         unlocked = 1'b0;
    logic [7:0] status_after, status_cleared;
    void'($value$plusargs("second_mhz=%f", second_mhz));
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b1);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, "never locked at the first rate");
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end
    repeat (300) @(posedge ckl);

    // stop and wait on simulated time, since ckl stops too
    stopped = 1'b1;
    stopped_at = $realtime;
    while ($realtime - stopped_at < stop_ns * 1.0e3) begin
      #100;
      if (lost_ns < 0.0 && clock_lost) begin
        lost_ns = ($realtime - stopped_at) / 1.0e3;
        unlocked = !locked;
      end
    end

    set_clock(second_mhz);
    stopped = 1'b0;
    restarted_at = $realtime;
    repeat (8) @(posedge ckl);
    wait_for_lock(restarted_at, LOCK_WAIT_NS, relock_ns);
    if (relock_ns >= 0.0)
      hold_lock(hold_ns);
    status_after = reg_rdata;
    write_register(STATUS, 8'h00);
    #1;
    status_cleared = reg_rdata;
    $display("  locked at %.1f MHz in %.1f ns, clock_lost %.1f ns after the stop, relocked at %.1f MHz %.1f ns after the restart, status %h then %h",
             forwarded_mhz, lock_ns, lost_ns, second_mhz, relock_ns, status_after, status_cleared);
    report_engines();
    check(lost_ns >= 0.0 && unlocked, $sformatf("clock_lost %.1f ns after the stop, locked %s", lost_ns,
                                                unlocked ? "low" : "high"));
    check(relock_ns >= 0.0 && relock_ns <= COLD_START_NS,
          $sformatf("relocked %.1f ns after the restart", relock_ns));
    check(!clock_lost, "clock_lost still high");
    if (relock_ns >= 0.0)
      hold_checks();
    check(status_after[7] && !status_cleared[7], $sformatf("lock_lost status %h then %h", status_after,
                                                           status_cleared));
  endtask

  // reset while the DAC search runs, then a clean cold start
  task automatic case_reset_cal();
    real     lock_ns;
    bit      cleared;
    realtime first_release;
    set_clock(forwarded_mhz);
    reset_pulse();
    first_release = released_at;
    cold_start(1'b0);
    while (int'(logic_top.freqcal.state) != 4 && $realtime - first_release < LOCK_WAIT_NS * 1.0e3)
      @(posedge ckl);
    check(int'(logic_top.freqcal.state) == 4, "the DAC search never started");
    repeat (40) @(posedge ckl);
    #(0.3 * period_ps);

    // asynchronous reset, checked before any clock edge
    rst_n = 1'b0;
    #10;
    cleared = !run && !locked && !cal_fail && !skip && code == 256 && band == 4 && !$isunknown(
              {run, band_t, dac_u, dac_b, skip, delay, offset, short_inputs, gate, prst_n, locked,
               cal_fail, clock_lost, reg_rdata});
    #(8.0 * period_ps);
    rst_n = 1'b1;
    released_at = $realtime;
    clear_stamps();
    skip_misses = 0;
    lost_cycles = 0;
    cold_start(1'b0);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    if (lock_ns >= 0.0)
      hold_lock(hold_ns);
    $display("  reset %.1f ns after the first release, relocked %.1f ns after the second", 
             (released_at - first_release) / 1.0e3, lock_ns);
    report_engines();
    check(cleared, "outputs not at their reset values during reset");
    check(lock_ns >= 0.0 && lock_ns <= COLD_START_NS, $sformatf("locked %.1f ns after release", lock_ns));
    if (lock_ns >= 0.0)
      hold_checks();
    engine_checks();
  endtask

  // the forwarded clock drifts after lock, and tracking must carry the code with it
  task automatic case_drift();
    real     drift_ppm = 2500.0, drift_ns = 10000.0, settle_ns = 2000.0, lock_ns, start_mhz;
    int      start_code, drift_code, settle_code;
    bit      kept = 1'b1;
    realtime drift_start;
    void'($value$plusargs("drift_ppm=%f", drift_ppm));
    void'($value$plusargs("drift_ns=%f", drift_ns));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b0);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, "never locked before the drift");
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end
    repeat (256) @(posedge ckl);

    start_code = code;
    start_mhz = forwarded_mhz;
    drift_start = $realtime;
    while ($realtime - drift_start < drift_ns * 1.0e3) begin
      @(posedge ckl);
      set_clock(start_mhz * (1.0 + 1.0e-6 * drift_ppm * ($realtime - drift_start) / (drift_ns * 1.0e3)));
      kept &= locked;
    end
    set_clock(start_mhz * (1.0 + 1.0e-6 * drift_ppm));
    drift_code = code;

    // tracking may still be catching up, so the code can move while it settles
    hold_lock(settle_ns);
    kept &= hold_kept;
    settle_code = code;
    hold_lock(hold_ns);
    $display("  locked at %.1f ns, drift of %.0f ppm over %.0f ns moved the code from %0d to %0d, then to %0d in %.0f ns of settling",
             lock_ns, drift_ppm, drift_ns, start_code, drift_code, settle_code, settle_ns);
    $display("  %0d code changes in the %.0f ns hold, %0d pulses at %.2f degrees from the crossing at %.0f",
             hold_changes, hold_ns, hold_kicks, hold_kicks > 0 ? phase_sum / hold_kicks : 0.0, crossing);
    report_engines();
    check(kept, "lock dropped in the drift");
    check((drift_ppm > 0.0) ? code > start_code : code < start_code, "code did not follow the drift");
    hold_checks();
    engine_checks();
  endtask

  // a frequency step beyond the lock range, with restart enabled
  task automatic case_lock_loss();
    real        step_pct = 3.0, lock_ns, lost_ns, relock_ns;
    realtime    stepped_at, lost_at;
    logic [7:0] status_lost;
    void'($value$plusargs("step_pct=%f", step_pct));
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b1);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, "never locked before the step");
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end
    repeat (256) @(posedge ckl);

    set_clock(forwarded_mhz * (1.0 + 0.01 * step_pct));
    stepped_at = $realtime;
    while (locked && $realtime - stepped_at < LOCK_WAIT_NS * 1.0e3)
      @(posedge ckl);
    lost_ns = locked ? -1.0 : ($realtime - stepped_at) / 1.0e3;
    lost_at = $realtime;
    @(posedge ckl);
    #1;
    status_lost = reg_rdata;
    relock_ns = -1.0;
    if (lost_ns >= 0.0) begin
      wait_for_lock(lost_at, LOCK_WAIT_NS, relock_ns);
      if (relock_ns >= 0.0)
        hold_lock(hold_ns);
    end
    $display("  locked at %.1f ns, step of %.1f%% lost lock %.1f ns later, status %h, relocked %.1f ns after the loss",
             lock_ns, step_pct, lost_ns, status_lost, relock_ns);
    report_engines();
    check(lost_ns >= 0.0, "lock never lost");
    check(status_lost[7], $sformatf("status %h without lock_lost", status_lost));
    check(relock_ns >= 0.0 && relock_ns <= COLD_START_NS, $sformatf("relocked %.1f ns after the loss",
                                                                    relock_ns));
    if (relock_ns >= 0.0)
      hold_checks();
    engine_checks();
  endtask

  // a half-cycle jump puts the ring on the other I crossing, as after a slip
  task automatic case_slip();
    real     settle_ns = 1000.0, lock_ns;
    int      slip_code, settle_changes = 0, last;
    bit      kept = 1'b1;
    logic    qpol_before;
    realtime slipped_at;
    void'($value$plusargs("settle_ns=%f", settle_ns));
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b0);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, "never locked before the slip");
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end
    repeat (256) @(posedge ckl);

    @(posedge ckl);
    qpol_before = qpol;
    slip_code = code;
    last = code;
    dut.ring.advance();
    dut.ring.phase = dut.ring.phase + 0.5 - $floor(dut.ring.phase + 0.5);
    ->dut.ring.retime;
    slipped_at = $realtime;
    while ($realtime - slipped_at < settle_ns * 1.0e3) begin
      @(posedge ckl);
      kept &= locked;
      if (code != last) begin
        settle_changes++;
        last = code;
      end
    end
    hold_lock(hold_ns);
    $display("  locked at %.1f ns, slipped at code %0d with qpol %b, %0d code changes in the %.0f ns after it, qpol %b",
             lock_ns, slip_code, qpol_before, settle_changes, settle_ns, qpol);
    report_engines();
    check(kept, "lock dropped after the slip");
    check(qpol != qpol_before, "qpol did not follow the slip");
    hold_checks();
    engine_checks();
  endtask

  // Every case is bounded in simulated time. One that has not printed its line by then misses,
  // because a hang with ckl stopped would otherwise never end.
  real limit_ns;

  task automatic finish_case();
    $display("case %s: %s", case_name, (misses == "") ? "pass" : {"MISS ", misses});
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  endtask

  initial begin
    real duty_value;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case=NAME");
    void'($value$plusargs("forwarded_mhz=%f", forwarded_mhz));
    void'($value$plusargs("hold_ns=%f", hold_ns));
    if ($value$plusargs("duty=%f", duty_value))
      duty = (duty_value > 1.0) ? duty_value / 100.0 : duty_value;
    if (forwarded_mhz < 100.0 || forwarded_mhz > 10000.0 || duty < 0.3 || duty > 0.7 || hold_ns < 0.0)
      $fatal(1, "forwarded clock %g MHz, duty %g or hold %g ns out of range", forwarded_mhz, duty,
             hold_ns);
    limit_ns = 4.0 * LOCK_WAIT_NS + 2.0 * hold_ns;
    void'($value$plusargs("limit_ns=%f", limit_ns));

    #1000;
    case (case_name)
      "cold": case_cold();
      "target": case_target();
      "cal_fail": case_cal_fail();
      "stop_restart": case_stop_restart();
      "reset_cal": case_reset_cal();
      "drift": case_drift();
      "lock_loss": case_lock_loss();
      "slip": case_slip();
      default: $fatal(1, "unknown case %s", case_name);
    endcase
    finish_case();
  end

  initial begin
    #1;
    #(limit_ns * 1.0e3);
    check(1'b0, $sformatf("did not finish in %.0f ns of simulated time", limit_ns));
    finish_case();
  end

endmodule
