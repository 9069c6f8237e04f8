// The reset values of the control, band, code, t0 and delay registers are parameters, so that a
// closed-loop testbench can start tracking from preset codes without register writes.
// LOCKED_RESET makes a preset start begin in the locked state, gating at the locked count and pace
// from the first cycle, so that a short run can read the locked ring. The zero is then held at the
// preset split, because a coarse step of the zero inside such a run would move the locked phase.
// QPOL_RISING and the four sign parameters after it hold the polarities of the analog side, so
// that a loop run can confirm or flip each one without an edit.
module suwquad_logic #(
  parameter logic [3:0] CONTROL_RESET = 4'b0000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter logic [2:0] DELAY_RESET = 3'd3,
  parameter logic LOCKED_RESET = 1'b0,
  parameter logic QPOL_RISING = 1'b0,
  parameter logic BB_ABOVE = 1'b1,
  parameter logic CODE_FASTER = 1'b1,
  parameter logic TRIM_RISING_EARLIER = 1'b1,
  parameter logic DELAY_LATER = 1'b1
) (
  input  logic        ckl,
  input  logic [2:0]  cnt,
  input  logic        bb,
  input  logic        qpol,
  input  logic        det,
  input  logic        rst_n,
  input  logic        standby,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  output logic        run,
  output logic [6:0]  band_t,
  output logic [14:0] dac_u,
  output logic [4:0]  dac_b,
  output logic        pick_edge,
  output logic        skip,
  output logic [2:0]  delay,
  output logic [5:0]  offset,
  output logic        short_inputs,
  output logic        gate,
  output logic        prst_n,
  output logic [2:0]  det_sel,
  output logic        chop,
  output logic [5:0]  skew,
  output logic [4:0]  duty_ip,
  output logic [4:0]  duty_in,
  output logic [4:0]  duty_qp,
  output logic [4:0]  duty_qn,
  output logic        locked,
  output logic        cal_fail,
  output logic        clock_lost
);

  // reset synchroniser
  // The stages hold ones while in reset, so that a simulator that starts every flop at zero
  // still sees reset_n fall on the first assertion of rst_n.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckl or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b11;
    else
      reset_sync <= {reset_sync[0], 1'b0};
  end

  assign reset_n = !reset_sync[1];

  // registers
  logic              start, track_enable, pick, from_preset;
  logic [2:0]        band, delay_preset;
  logic [8:0]        dac_preset, code;
  logic [5:0]        t0, track_offset;
  logic [3:0]        probe, margin, pull_period, lock_period, coarse_fine;
  logic [2:0]        lock_probe, lock_margin;
  logic              lock_half;
  logic [2:0]        gate_cycles, relock;
  logic [4:0]        zero_limit;
  logic [5:0]        coarse_blank;
  logic [2:0]        acquire_reversals;
  logic              trim_manual, trim_request, trim_auto_off, trim_busy, trim_done;
  logic [5:0]        settle, manual_skew;
  logic [4:0]        manual_ip, manual_in, manual_qp, manual_qn;
  logic              restart_enable, lock_lost, status_locked;
  logic [1:0]        lost_sync;
  logic [2:0]        phase, band_in_use;
  logic [5:0]        t0_in_use;
  logic [8:0]        code_in_use;
  logic [12:0]       count;
  logic              track_locked, frozen, end_code, settled, following, pinned, zero_end;
  logic signed [6:0] zero, zero_next, reach_low, reach_high;
  logic [2:0]        zero_delay;

  suwquad_regs #(
    .CONTROL_RESET(CONTROL_RESET), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .T0_RESET(T0_RESET), .DELAY_RESET(DELAY_RESET)
  ) regs (
    .clk(ckl), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .track_enable, .pick_edge(pick), .from_preset, .band, .delay_preset, .dac_preset,
    .t0, .probe, .margin, .lock_probe, .lock_margin, .lock_half, .pull_period, .lock_period,
    .gate_cycles, .relock, .zero_limit,
    .acquire_reversals, .coarse_fine, .coarse_blank,
    .restart_enable, .trim_manual, .trim_request, .trim_auto_off, .settle, .manual_ip, .manual_in,
    .manual_qp, .manual_qn, .manual_skew,
    .locked(status_locked), .cal_fail, .clock_lost(lost_sync[1]), .lock_lost, .frozen, .end_code,
    .zero_settled(settled), .zero_end, .dac_code(code_in_use), .zero, .delay(zero_delay),
    .t0_in_use, .count, .phase, .band_in_use, .duty_ip, .duty_in, .duty_qp, .duty_qn, .skew,
    .trim_busy, .trim_done
  );

  // preset start, tracking at once from the preset codes
  typedef enum logic [0:0] {IDLE, TRACK} state_t;
  state_t state;

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n)
      state <= IDLE;
    else if (start && from_preset)
      state <= TRACK;
    else
      state <= IDLE;
  end

  // Cold start, held in reset unless started without presets. The engines' reset is a flop of
  // its own, so that no net is both an asynchronous reset and data.
  logic cold, engines_rst_n;

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n) begin
      cold <= 1'b0;
      engines_rst_n <= 1'b0;
    end else begin
      cold <= start && !from_preset;
      engines_rst_n <= start && !from_preset;
    end
  end

  // window counter, started by the calibration or by the lock monitor
  logic        count_start, count_done, count_busy, count_gate, count_prst_n;
  logic [7:0]  count_window;
  logic        cal_count_start, monitor_count_start;
  logic [7:0]  cal_window, monitor_window;

  assign count_start = cal_count_start || monitor_count_start;
  assign count_window = cal_count_start ? cal_window : monitor_window;

  suwquad_count counter (
    .clk(ckl), .rst_n(engines_rst_n), .start(count_start), .window(count_window), .cnt,
    .gate(count_gate), .prst_n(count_prst_n), .busy(count_busy), .done(count_done), .count
  );

  // band and DAC search
  logic        cal_start, cal_skip, cal_busy, cal_done;
  logic [2:0]  cal_band;
  logic [8:0]  cal_code;
  logic [12:0] cal_last_count;

  suwquad_freqcal #(.BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET)) freqcal (
    .clk(ckl), .rst_n(engines_rst_n), .start(cal_start), .count_done, .count,
    .count_start(cal_count_start), .count_window(cal_window), .skip(cal_skip), .band(cal_band),
    .code(cal_code), .busy(cal_busy), .done(cal_done), .cal_fail, .last_count(cal_last_count)
  );

  // sampler offset with shorted inputs
  logic       t0_start, t0_done, t0_busy, t0_short;
  logic [5:0] t0_offset, t0_found;

  suwquad_t0 #(.T0_RESET(T0_RESET)) t0_cal (
    .clk(ckl), .rst_n(engines_rst_n), .start(t0_start), .bb, .short_inputs(t0_short),
    .offset(t0_offset), .t0(t0_found), .busy(t0_busy), .done(t0_done)
  );

  // watchdog on ckr
  logic lost;

  suwquad_watchdog watchdog (.ckl, .ckr(cnt[2]), .rst_n(engines_rst_n), .clock_lost(lost));

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n)
      lost_sync <= 2'b00;
    else
      lost_sync <= {lost_sync[0], lost};
  end

  // cold-start sequence and lock monitor
  logic       cold_run, track_start, cold_track, cold_locked, track_beat;
  logic       correct, correct_faster;
  logic [5:0] correct_size;

  suwquad_sequencer sequencer (
    .clk(ckl), .rst_n(engines_rst_n), .restart_enable, .clock_lost(lost), .t0_done, .cal_done,
    .cal_fail, .zero_settled(settled), .track_locked, .end_code, .beat(track_beat), .count_done,
    .count,
    .run(cold_run), .t0_start, .cal_start, .track_start, .track_enable(cold_track),
    .count_start(monitor_count_start), .count_window(monitor_window), .locked(cold_locked),
    .lock_lost, .correct, .correct_faster, .correct_size, .phase
  );

  // codes in use, from the search until tracking starts
  logic       track_load, track_run;
  logic [8:0] track_preset;

  assign track_load = cold ? !cold_track || track_start : (state == IDLE);
  assign track_run = cold ? cold_track : (state == TRACK);
  assign track_preset = cold ? cal_code : dac_preset;
  assign band_in_use = cold ? cal_band : band;
  assign t0_in_use = cold ? t0_found : t0;
  assign status_locked = cold ? cold_locked : track_locked;

  // The search's code goes to the DAC directly, because the tracking path's load would delay it
  // by a cycle and leave the ring one cycle less to settle before the window opens.
  assign code_in_use = (cold && track_load) ? cal_code : code;

  // zero loop and tracking filter, both held at their start while loading
  logic zero_sample, zero_late, code_step, track_skip, track_gating, preset_hold;

  assign preset_hold = LOCKED_RESET && !cold;

  suwquad_zero #(.DELAY_RESET(DELAY_RESET), .DELAY_LATER(DELAY_LATER)) zero_loop (
    .clk(ckl), .rst_n(reset_n),
    .restart(track_load), .delay_preset, .sample(zero_sample && !preset_hold), .late(zero_late),
    .refollow(code_step), .zero_limit, .reach_low, .reach_high, .coarse_fine, .coarse_blank,
    .acquire_reversals,
    .zero, .zero_next, .delay(zero_delay), .settled, .following, .pinned, .zero_end
  );

  // A zero held at an end of the coarse range lets tracking run, because the pairs then pull
  // the code the way that brings the locked phase back into range.
  logic zero_ready;
  assign zero_ready = settled || pinned || preset_hold;

  suwquad_track #(
    .QPOL_RISING(QPOL_RISING), .BB_ABOVE(BB_ABOVE), .CODE_FASTER(CODE_FASTER),
    .TRIM_RISING_EARLIER(TRIM_RISING_EARLIER), .CODE_RESET(CODE_RESET), .T0_RESET(T0_RESET),
    .LOCKED_RESET(LOCKED_RESET)
  ) track (
    .clk(ckl), .rst_n(reset_n),
    .load(track_load), .preset(track_preset), .from_preset(!cold), .run(track_run),
    .enable(track_enable), .settled(zero_ready), .following, .bb, .qpol, .t0(t0_in_use),
    .zero_next, .probe, .margin, .lock_probe, .lock_margin, .lock_half, .pull_period,
    .lock_period, .gate_cycles, .relock, .correct(cold && correct), .correct_faster,
    .correct_size, .zero_sample, .zero_late, .reach_low, .reach_high, .code_step,
    .skip(track_skip), .offset(track_offset), .code, .locked(track_gating), .qualified(track_locked),
    .frozen, .end_code, .beat(track_beat)
  );

  // code decode
  logic [14:0] dac_u_next;
  logic [4:0]  dac_b_next;
  logic [6:0]  band_t_next;

  suwquad_dac_decode decode (
    .code(code_in_use), .band(band_in_use), .dac_u(dac_u_next), .dac_b(dac_b_next),
    .band_t(band_t_next)
  );

  logic [14:0] dac_u_reset;
  logic [4:0]  dac_b_reset;
  logic [6:0]  band_t_reset;

  suwquad_dac_decode decode_reset (
    .code(CODE_RESET), .band(BAND_RESET), .dac_u(dac_u_reset), .dac_b(dac_b_reset),
    .band_t(band_t_reset)
  );

  // analog controls
  logic preset_locked;

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n) begin
      run <= CONTROL_RESET[0];
      band_t <= band_t_reset;
      dac_u <= dac_u_reset;
      dac_b <= dac_b_reset;
      pick_edge <= !CONTROL_RESET[2];
      preset_locked <= LOCKED_RESET;
    end else begin
      // run follows the preset request at once: a low run for the first cycle would reach the
      // release latch at the next pulse and stop the ring
      run <= cold ? cold_run : (start && from_preset);
      band_t <= band_t_next;
      dac_u <= dac_u_next;
      dac_b <= dac_b_next;
      pick_edge <= pick;
      preset_locked <= track_locked;
    end
  end

  // offset, skip and delay come from the engines' flops without another stage, which would pair
  // each decision with the wrong trim or gating
  assign offset = (cold && t0_busy) ? t0_offset : track_offset;
  assign skip = track_skip || cal_skip;
  assign delay = zero_delay;
  assign short_inputs = t0_short;
  assign gate = count_gate;
  assign prst_n = count_prst_n;

  // The flag clears locked without a clock edge, because ckl has stopped when it rises.
  assign locked = cold ? cold_locked && !lost : preset_locked;
  assign clock_lost = lost;

  // phase-spacing calibration, after the first lock of a cold start or on request
  logic       lock_seen, trim_start;
  logic [4:0] trim_ip, trim_in, trim_qp, trim_qn;
  logic [5:0] trim_skew;

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n)
      lock_seen <= 1'b0;
    else
      lock_seen <= cold && (lock_seen || cold_locked);
  end

  assign trim_start = trim_request || (cold && cold_locked && !lock_seen && !trim_auto_off);

  suwquad_spacing spacing (
    .clk(ckl), .rst_n(reset_n), .start(trim_start), .det, .settle, .det_sel, .chop,
    .duty_ip(trim_ip), .duty_in(trim_in), .duty_qp(trim_qp), .duty_qn(trim_qn), .skew(trim_skew),
    .busy(trim_busy), .done(trim_done)
  );

  // The written codes apply while manual is set, except during a calibration, whose searches
  // must drive the trims themselves.
  logic use_manual;
  assign use_manual = trim_manual && !trim_busy;

  assign duty_ip = use_manual ? manual_ip : trim_ip;
  assign duty_in = use_manual ? manual_in : trim_in;
  assign duty_qp = use_manual ? manual_qp : trim_qp;
  assign duty_qn = use_manual ? manual_qn : trim_qn;
  assign skew = use_manual ? manual_skew : trim_skew;

  // standby still to come
  logic unused;
  assign unused = ^{standby, count_busy, cal_busy, cal_last_count, track_gating};

endmodule
