`timescale 1ps / 1fs

module tb_logic;

  localparam real COLD_START_NS = 5000.0;
  localparam real LOCK_WAIT_NS = 20000.0;
  localparam real STATIC_PHASE_DEG = 5.0;
  localparam real FLAG_NS = 1000.0;
  localparam real RELOCK_NS = 5000.0;

  // registers
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] TRIM = 4'h7;
  localparam logic [3:0] TRIM_VALUE = 4'h8;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [3:0] ZERO = 4'hf;
  localparam logic [2:0] VIEW_ENGINES = 3'd4;
  localparam logic [7:0] COLD_START = 8'b0000_0011;

  // sequencer phases
  localparam logic [2:0] FAILED = 3'd3;

  // trimmed outputs
  localparam real TRIM_DUTY_PCT = 2.0;
  localparam real TRIM_QUADRATURE_DEG = 3.0;
  localparam real PI = 3.14159265358979;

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

  // the trim bench runs the ring with the logic idle, so a case can hold run high itself
  bit   free_run = 1'b0;
  logic ring_run;

  assign ring_run = run || free_run;

  suwquad_analog_model dut (
    .ckin_p, .ckin_n, .ip, .in, .qp, .qn, .ckl, .cnt, .bb, .qpol, .det, .run(ring_run), .band_t,
    .dac_u,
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

  // A frequency step beyond the lock range, with restart enabled. The loop must flag the beating
  // ring and relock in pull-in, without a new search while the code can reach.
  int search_starts = 0;

  always @(posedge ckl)
    if (logic_top.cal_start)
      search_starts++;

  task automatic case_lock_loss();
    real        step_pct = 3.0, lock_ns, flag_ns, relock_ns;
    realtime    stepped_at;
    int         step_band, step_code, searches;
    logic [7:0] status_lost;
    void'($value$plusargs("step_pct=%f", step_pct));
    set_clock(forwarded_mhz);
    reset_pulse();
    cold_start(1'b1);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, "never locked before the step");
    if (lock_ns < 0.0) begin
      $display("flag_ns = -1.0");
      $display("relock_ns = -1.0");
      report_engines();
      return;
    end
    repeat (256) @(posedge ckl);

    step_band = band;
    step_code = code;
    searches = search_starts;
    set_clock(forwarded_mhz * (1.0 + 0.01 * step_pct));
    stepped_at = $realtime;
    while (locked && $realtime - stepped_at < LOCK_WAIT_NS * 1.0e3)
      @(posedge ckl);
    flag_ns = locked ? -1.0 : ($realtime - stepped_at) / 1.0e3;
    @(posedge ckl);
    #1;
    status_lost = reg_rdata;
    relock_ns = -1.0;
    if (flag_ns >= 0.0) begin
      wait_for_lock(stepped_at, LOCK_WAIT_NS, relock_ns);
      if (relock_ns >= 0.0)
        hold_lock(hold_ns);
    end
    searches = search_starts - searches;
    $display("  locked at %.1f ns at band %0d code %0d, step of %.1f%% flagged %.1f ns later, status %h, relocked %.1f ns after the step at band %0d code %0d, %0d searches",
             lock_ns, step_band, step_code, step_pct, flag_ns, status_lost, relock_ns, band, code,
             searches);
    $display("flag_ns = %.1f", flag_ns);
    $display("relock_ns = %.1f", relock_ns);
    report_engines();
    check(flag_ns >= 0.0 && flag_ns <= FLAG_NS, $sformatf("lock flagged %.1f ns after the step", flag_ns));
    check(status_lost[7], $sformatf("status %h without lock_lost", status_lost));
    check(relock_ns >= 0.0 && relock_ns <= RELOCK_NS,
          $sformatf("relocked %.1f ns after the step", relock_ns));
    check(searches == 0 && band == step_band, $sformatf("%0d searches, band %0d after band %0d",
                                                        searches, band, step_band));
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

  // Trim cases. Buffer errors and detector offsets are drawn from a seeded generator of its own,
  // so that a seed gives the same draw on every simulator.
  int unsigned draw_state;

  function automatic real uniform();
    draw_state = draw_state * 32'd1664525 + 32'd1013904223;
    return (real'(draw_state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real ring_period_ps();
    return period_ps / 2.0;
  endfunction

  // duty steps in percent of the period, and skew steps in percent of the xor's duty
  function automatic real duty_step_pct();
    return 100.0 * dut.buffer_i.duty_step_ps / ring_period_ps();
  endfunction

  function automatic real skew_step_pct();
    return 200.0 * dut.buffer_q.skew_step_ps / ring_period_ps();
  endfunction

  // Buffer errors of seed 0 are zero. Each path's duty error has 1% sigma and its delay error
  // 0.75 ps, and the Q pair carries a skew of 3 ps sigma against the I pair.
  real duty_error_pct[4], delay_error_ps[4], pair_skew_ps;

  task automatic draw_buffer_errors(int seed);
    draw_state = 32'(seed) * 32'd2654435761;
    for (int i = 0; i < 4; i++)
      duty_error_pct[i] = (seed == 0) ? 0.0 : 1.0 * normal();
    for (int i = 0; i < 4; i++)
      delay_error_ps[i] = (seed == 0) ? 0.0 : 0.75 * normal();
    pair_skew_ps = (seed == 0) ? 0.0 : 3.0 * normal();
    apply_buffer_errors();
    $display("  buffer seed %0d: duty errors ip %.2f in %.2f qp %.2f qn %.2f %%, path delays %.2f %.2f %.2f %.2f ps, pair skew %.2f ps",
             seed, duty_error_pct[0], duty_error_pct[1], duty_error_pct[2], duty_error_pct[3],
             delay_error_ps[0], delay_error_ps[1], delay_error_ps[2], delay_error_ps[3],
             pair_skew_ps);
  endtask

  task automatic apply_buffer_errors();
    dut.buffer_i.duty_error_p_ps = 0.01 * duty_error_pct[0] * ring_period_ps();
    dut.buffer_i.duty_error_n_ps = 0.01 * duty_error_pct[1] * ring_period_ps();
    dut.buffer_q.duty_error_p_ps = 0.01 * duty_error_pct[2] * ring_period_ps();
    dut.buffer_q.duty_error_n_ps = 0.01 * duty_error_pct[3] * ring_period_ps();
    dut.buffer_i.delay_error_p_ps = delay_error_ps[0];
    dut.buffer_i.delay_error_n_ps = delay_error_ps[1];
    dut.buffer_q.delay_error_p_ps = delay_error_ps[2] + pair_skew_ps;
    dut.buffer_q.delay_error_n_ps = delay_error_ps[3] + pair_skew_ps;
  endtask

  // Detector offsets in percent of the duty that the filter sees. A seed draws a common offset of
  // 1.2% sigma a mode (a comparator of 17 mV sigma) and 0.15% sigma more for each chop state.
  // The end case puts both chop states of every mode a given number of steps from the ideal code,
  // so that the two searches of a mode end near the two ends of the range.
  task automatic set_offsets(int seed, int duty_steps, int skew_steps);
    real common;
    draw_state = 32'(seed) * 32'd2246822519 + 32'd1;
    for (int mode = 0; mode < 6; mode++) begin
      common = (seed == 0) ? 0.0 : 1.2 * normal();
      for (int state = 0; state < 2; state++) begin
        dut.detector.offset_pct[mode][state] = common + ((seed == 0) ? 0.0 : 0.15 * normal());
        if (duty_steps != 0 || skew_steps != 0)
          dut.detector.offset_pct[mode][state] = (mode < 4) ? real'(duty_steps) * duty_step_pct()
                                                            : real'(skew_steps) * skew_step_pct();
      end
    end
    if (seed != 0 || duty_steps != 0 || skew_steps != 0)
      $display("  detector offsets, chop low / high: %s", offset_text());
  endtask

  function automatic string offset_text();
    string text = "";
    for (int mode = 0; mode < 6; mode++)
      text = {text, $sformatf("%smode %0d %.2f / %.2f %%", (mode == 0) ? "" : ", ", mode,
                              dut.detector.offset_pct[mode][0], dut.detector.offset_pct[mode][1])};
    return text;
  endfunction

  // output edges, times of ip, in, qp and qn rising then falling
  bit  measuring = 1'b0;
  real edge_times[8][$];

  always @(posedge ip) if (measuring) edge_times[0].push_back($realtime);
  always @(negedge ip) if (measuring) edge_times[1].push_back($realtime);
  always @(posedge in) if (measuring) edge_times[2].push_back($realtime);
  always @(negedge in) if (measuring) edge_times[3].push_back($realtime);
  always @(posedge qp) if (measuring) edge_times[4].push_back($realtime);
  always @(negedge qp) if (measuring) edge_times[5].push_back($realtime);
  always @(posedge qn) if (measuring) edge_times[6].push_back($realtime);
  always @(negedge qn) if (measuring) edge_times[7].push_back($realtime);

  function automatic real wrap_cycle(real cycles);
    return cycles - $floor(cycles);
  endfunction

  function automatic real wrap_half(real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  // mean place of one kind of edge in the cycle, in cycles after the first ip rise
  function automatic real edge_place(int kind, real period, real origin);
    real c = 0.0, s = 0.0;
    foreach (edge_times[kind][k]) begin
      c += $cos(2.0 * PI * (edge_times[kind][k] - origin) / period);
      s += $sin(2.0 * PI * (edge_times[kind][k] - origin) / period);
    end
    return $atan2(s, c) / (2.0 * PI);
  endfunction

  // Duty of each output and the quadrature error of the differential crossings, Q's crossing
  // less I's less 90 degrees, for the crossing where ip rises and the one where it falls.
  real measured_period_ps, measured_duty[4], measured_quadrature[2];
  bit  measure_ok;

  task automatic measure_outputs(int cycles);
    real place[8], crossing_i, crossing_q;
    for (int kind = 0; kind < 8; kind++)
      edge_times[kind].delete();
    @(posedge ip);
    measuring = 1'b1;
    repeat (cycles) @(posedge ip);
    #1;
    measuring = 1'b0;
    measure_ok = 1'b1;
    for (int kind = 0; kind < 8; kind++)
      measure_ok &= (edge_times[kind].size() >= cycles - 1);
    if (!measure_ok)
      return;
    measured_period_ps = (edge_times[0][edge_times[0].size() - 1] - edge_times[0][0])
                         / real'(edge_times[0].size() - 1);
    for (int kind = 0; kind < 8; kind++)
      place[kind] = edge_place(kind, measured_period_ps, edge_times[0][0]);
    for (int output_index = 0; output_index < 4; output_index++)
      measured_duty[output_index] = 100.0 * wrap_cycle(place[2 * output_index + 1]
                                                       - place[2 * output_index]);
    for (int crossing = 0; crossing < 2; crossing++) begin
      crossing_i = place[crossing] + 0.5 * wrap_half(place[3 - crossing] - place[crossing]);
      crossing_q = place[4 + crossing] + 0.5 * wrap_half(place[7 - crossing] - place[4 + crossing]);
      measured_quadrature[crossing] = 360.0 * (wrap_cycle(crossing_q - crossing_i) - 0.25);
    end
  endtask

  // codes in use, from the ports and through the register window
  function automatic int code_of(int index);
    case (index)
      0: return int'(duty_ip);
      1: return int'(duty_in);
      2: return int'(duty_qp);
      3: return int'(duty_qn);
      default: return int'(skew);
    endcase
  endfunction

  function automatic int clamp_code(int code, int top);
    return (code < 0) ? 0 : (code > top) ? top : code;
  endfunction

  // The model's ideal code is the one that puts the measured quantity nearest its target at the
  // model's own step. The calibration may end one code from it: each search stops on the last
  // code below its edge, half a step low on average, and the mean of the searches is rounded.
  // Offsets that differ between the chop states are not cancelled, and half their difference is
  // added to the tolerance.
  int  ideal_code[5];
  real tolerance_codes[5];

  task automatic ideal_codes();
    real quadrature_ps, residue;
    for (int index = 0; index < 4; index++) begin
      ideal_code[index] = clamp_code(code_of(index) - int'($floor((measured_duty[index] - 50.0)
                                                       / duty_step_pct() + 0.5)), 31);
      tolerance_codes[index] = 1.0 + magnitude(dut.detector.offset_pct[index][1]
                                               - dut.detector.offset_pct[index][0])
                                     / (2.0 * duty_step_pct());
    end
    quadrature_ps = 0.5 * (measured_quadrature[0] + measured_quadrature[1]) / 360.0
                    * measured_period_ps;
    ideal_code[4] = clamp_code(code_of(4) - int'($floor(quadrature_ps / dut.buffer_q.skew_step_ps
                                                        + 0.5)), 63);
    residue = 0.25 * (dut.detector.offset_pct[4][1] - dut.detector.offset_pct[4][0]
                      + dut.detector.offset_pct[5][1] - dut.detector.offset_pct[5][0]);
    tolerance_codes[4] = 1.0 + magnitude(residue) / skew_step_pct();
  endtask

  task automatic read_trim(int index, output logic [7:0] value);
    write_register(TRIM, 8'(index));
    read_register(TRIM_VALUE, value);
  endtask

  string trim_names[5] = '{"ip", "in", "qp", "qn", "skew"};

  task automatic report_outputs(string when);
    if (!measure_ok) begin
      $display("  %s: too few output edges to measure", when);
      return;
    end
    $display("  %s: duty ip %.2f in %.2f qp %.2f qn %.2f %%, quadrature %.2f / %.2f degrees, period %.2f ps",
             when, measured_duty[0], measured_duty[1], measured_duty[2], measured_duty[3],
             measured_quadrature[0], measured_quadrature[1], measured_period_ps);
  endtask

  // final codes against the ideal ones, and the trimmed outputs against their limits
  task automatic trim_checks();
    logic [7:0] value;
    measure_outputs(2000);
    $display("  searches ended, chop low / high, ip in qp qn and the two quadratures:%s",
             search_ends);
    report_outputs("trimmed");
    check(measure_ok, "too few output edges after the calibration");
    if (!measure_ok)
      return;
    ideal_codes();
    for (int index = 0; index < 5; index++) begin
      read_trim(index, value);
      $display("  %s code %0d (read %0d), ideal %0d, within %.2f", trim_names[index],
               code_of(index), value, ideal_code[index], tolerance_codes[index]);
      check(int'(value) == code_of(index), $sformatf("%s reads %0d against %0d in use",
                                                       trim_names[index], value, code_of(index)));
      check(magnitude(real'(code_of(index) - ideal_code[index])) <= tolerance_codes[index],
            $sformatf("%s code %0d, ideal %0d", trim_names[index], code_of(index),
                      ideal_code[index]));
    end
    for (int index = 0; index < 4; index++)
      check(magnitude(measured_duty[index] - 50.0) <= TRIM_DUTY_PCT,
            $sformatf("%s duty %.2f%%", trim_names[index], measured_duty[index]));
    for (int crossing = 0; crossing < 2; crossing++)
      check(magnitude(measured_quadrature[crossing]) <= TRIM_QUADRATURE_DEG,
            $sformatf("quadrature %.2f degrees", measured_quadrature[crossing]));
    check(det_sel == 3'd5 && chop, $sformatf("det_sel %0d and chop %b after the calibration",
                                             det_sel, chop));
  endtask

  // calibrations started, ckl cycles spent in them and the code that each search ended on
  int    trim_runs = 0, trim_cycles = 0;
  bit    trim_was_busy = 1'b0;
  string search_ends;

  always @(posedge ckl) begin
    if (logic_top.trim_busy && !trim_was_busy) begin
      trim_runs++;
      search_ends = "";
    end
    if (logic_top.trim_busy)
      trim_cycles++;
    if (logic_top.trim_busy && logic_top.spacing.timer == 6'd1
        && logic_top.spacing.position == 3'd0)
      search_ends = {search_ends, $sformatf("%s%0d", logic_top.spacing.chop ? "/" : " ",
                                            logic_top.spacing.decided)};
    trim_was_busy <= logic_top.trim_busy;
  end

  task automatic wait_for_trim(real limit_ns, output bit finished);
    logic [7:0] status;
    realtime    from = $realtime;
    finished = 1'b0;
    while (!finished && $realtime - from < limit_ns * 1.0e3) begin
      repeat (16) @(posedge ckl);
      read_register(TRIM, status);
      finished = status[7] && !status[6];
    end
  endtask

  // A cold start, whose first lock starts the calibration, with buffer errors and detector
  // offsets. The case waits past the calibration to see that no second one starts.
  task automatic case_trim();
    int  seed = 0, offset_seed = 0, duty_steps = 0, skew_steps = 0, settle = 12;
    real lock_ns, trim_ns;
    bit  finished;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("offset_seed=%d", offset_seed));
    void'($value$plusargs("duty_steps=%d", duty_steps));
    void'($value$plusargs("skew_steps=%d", skew_steps));
    set_clock(forwarded_mhz);
    draw_buffer_errors(seed);
    set_offsets(offset_seed, duty_steps, skew_steps);
    reset_pulse();
    cold_start(1'b0);
    wait_for_lock(released_at, LOCK_WAIT_NS, lock_ns);
    check(lock_ns >= 0.0, $sformatf("never locked in %.0f ns", LOCK_WAIT_NS));
    if (lock_ns < 0.0) begin
      report_engines();
      return;
    end
    wait_for_trim(5000.0, finished);
    trim_ns = since_release() - lock_ns;
    $display("  forwarded clock %.1f MHz, locked %.1f ns after release, calibration done %.1f ns after lock in %0d ckl cycles",
             forwarded_mhz, lock_ns, trim_ns, trim_cycles);
    check(finished, "calibration not done within 5 us of lock");
    if (!finished)
      return;
    repeat (256) @(posedge ckl);
    trim_checks();
    check(trim_runs == 1 && trim_cycles == 64 * settle,
          $sformatf("%0d calibrations in %0d ckl cycles, expected one in %0d", trim_runs,
                    trim_cycles, 64 * settle));
    check(locked, "lock lost during the calibration");
    engine_checks();
  endtask

  // The logic is left idle, with the ring held running at the reset codes and the forwarded
  // clock at its free-running rate, and the calibration is requested through the registers
  // with a settle count of its own. Manual codes then replace the results and give them back.
  task automatic case_trim_request();
    int         seed = 0, settle = 12;
    bit         finished;
    logic [7:0] value;
    int         calibrated[5];
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("settle=%d", settle));
    set_clock(500.0 * dut.ring.frequency_at(4, 256));
    draw_buffer_errors(seed);
    set_offsets(0, 0, 0);
    free_run = 1'b1;
    reset_pulse();
    repeat (200) @(posedge ckl);
    measure_outputs(2000);
    report_outputs("untrimmed");

    // request: settle count behind select 5, then bit 4 of address 7
    repeat (4) @(posedge ckl);
    write_register(TRIM, 8'h05);
    write_register(TRIM_VALUE, 8'(settle));
    write_register(TRIM, 8'h10);
    wait_for_trim(5000.0, finished);
    $display("  calibration requested with the logic idle, done in %0d ckl cycles (settle %0d)",
             trim_cycles, settle);
    check(!run && !locked, "the logic did not stay idle");
    check(finished, "calibration not done within 5 us of the request");
    if (!finished)
      return;
    trim_checks();
    check(trim_runs == 1 && trim_cycles == 64 * settle,
          $sformatf("%0d calibrations in %0d ckl cycles, expected one in %0d", trim_runs,
                    trim_cycles, 64 * settle));

    // manual codes 3 above the calibrated ones, then back to the calibration
    for (int index = 0; index < 5; index++)
      calibrated[index] = code_of(index);
    for (int index = 0; index < 5; index++) begin
      write_register(TRIM, 8'h08 | 8'(index));
      write_register(TRIM_VALUE, 8'((calibrated[index] + 3) % ((index < 4) ? 32 : 64)));
    end
    for (int index = 0; index < 5; index++) begin
      read_trim(8'h08 | index, value);
      check(code_of(index) == (calibrated[index] + 3) % ((index < 4) ? 32 : 64)
            && int'(value) == code_of(index),
            $sformatf("manual %s code %0d, read %0d", trim_names[index], code_of(index), value));
    end
    write_register(TRIM, 8'h00);
    for (int index = 0; index < 5; index++)
      check(code_of(index) == calibrated[index],
            $sformatf("%s code %0d after manual is cleared, calibrated %0d", trim_names[index],
                      code_of(index), calibrated[index]));
  endtask

  // Known answer of the output measurement and of the ideal codes: buffer errors set by hand at
  // mid codes, against the buffer model's own edges. A crossing of a pair lies midway between
  // its p and n edges, so each pair's duty errors move its two crossings apart by half their
  // difference, in opposite directions.
  task automatic case_trim_measure();
    real period, half[4], base, expected_duty, expected_quadrature[2], expected_ideal;
    duty_error_pct = '{2.0, -1.0, 0.5, 1.5};
    delay_error_ps = '{0.0, 2.0, -1.0, 0.5};
    pair_skew_ps = 5.0;
    set_clock(500.0 * dut.ring.frequency_at(4, 256));
    apply_buffer_errors();
    set_offsets(0, 0, 0);
    free_run = 1'b1;
    reset_pulse();
    repeat (200) @(posedge ckl);
    measure_outputs(2000);
    report_outputs("measured");
    check(measure_ok, "too few output edges to measure");
    if (!measure_ok)
      return;
    period = ring_period_ps();
    check(magnitude(measured_period_ps - period) < 0.01,
          $sformatf("period %.3f ps against %.3f", measured_period_ps, period));
    for (int index = 0; index < 4; index++) begin
      half[index] = 0.005 * duty_error_pct[index] * period;
      expected_duty = 50.0 + duty_error_pct[index];
      check(magnitude(measured_duty[index] - expected_duty) < 0.05,
            $sformatf("%s duty %.3f%% against %.3f", trim_names[index], measured_duty[index],
                      expected_duty));
    end
    base = pair_skew_ps + 0.5 * (delay_error_ps[2] + delay_error_ps[3] - delay_error_ps[0]
                                 - delay_error_ps[1]);
    expected_quadrature[0] = 360.0 / period * (base + 0.5 * (half[3] - half[2] - half[1] + half[0]));
    expected_quadrature[1] = 360.0 / period * (base + 0.5 * (half[2] - half[3] - half[0] + half[1]));
    for (int crossing = 0; crossing < 2; crossing++)
      check(magnitude(measured_quadrature[crossing] - expected_quadrature[crossing]) < 0.1,
            $sformatf("quadrature %.3f degrees against %.3f", measured_quadrature[crossing],
                      expected_quadrature[crossing]));
    ideal_codes();
    for (int index = 0; index < 4; index++) begin
      expected_ideal = 16.0 - 0.01 * duty_error_pct[index] * period / dut.buffer_i.duty_step_ps;
      check(ideal_code[index] == int'($floor(expected_ideal + 0.5)),
            $sformatf("%s ideal code %0d against %.2f", trim_names[index], ideal_code[index],
                      expected_ideal));
    end
    expected_ideal = 32.0 - base / dut.buffer_q.skew_step_ps;
    check(ideal_code[4] == int'($floor(expected_ideal + 0.5)),
          $sformatf("skew ideal code %0d against %.2f", ideal_code[4], expected_ideal));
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
      "trim": case_trim();
      "trim_request": case_trim_request();
      "trim_measure": case_trim_measure();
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
