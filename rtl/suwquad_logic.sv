// The reset values of the control, band, code, t0 and delay registers are parameters, so that a
// closed-loop testbench can start tracking from preset codes without register writes.
// QPOL_RISING and the four sign parameters after it hold the polarities of the analog side, so
// that a loop run can confirm or flip each one without an edit.
module suwquad_logic #(
  parameter logic [3:0] CONTROL_RESET = 4'b0000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter logic [2:0] DELAY_RESET = 3'd3,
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
  output logic [1:0]  det_sel,
  output logic        chop,
  output logic [4:0]  skew,
  output logic [4:0]  duty_i,
  output logic [4:0]  duty_q,
  output logic        locked,
  output logic        cal_fail,
  output logic        clock_lost
);

  // prescaler count, detector and standby are wired for the later engines
  logic unused;
  assign unused = ^{cnt, det, standby};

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
  logic [4:0]        zero_limit;
  logic [5:0]        coarse_blank;
  logic [2:0]        acquire_reversals;
  logic [4:0]        skew_reg, duty_i_reg, duty_q_reg;
  logic              track_locked, frozen, end_code, settled, following, pinned, zero_end;
  logic signed [5:0] zero, zero_next;
  logic [2:0]        zero_delay;

  suwquad_regs #(
    .CONTROL_RESET(CONTROL_RESET), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .T0_RESET(T0_RESET), .DELAY_RESET(DELAY_RESET)
  ) regs (
    .clk(ckl), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .track_enable, .pick_edge(pick), .from_preset, .band, .delay_preset, .dac_preset,
    .t0, .probe, .margin, .pull_period, .lock_period, .zero_limit, .acquire_reversals,
    .coarse_fine, .coarse_blank,
    .skew(skew_reg), .duty_i(duty_i_reg), .duty_q(duty_q_reg),
    .locked(track_locked), .cal_fail(1'b0), .clock_lost(1'b0), .frozen, .end_code,
    .zero_settled(settled), .zero_end, .dac_code(code), .zero, .delay(zero_delay)
  );

  // sequencer, tracking from the presets until the cold-start engines are wired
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

  // zero loop and tracking filter, both following the presets while idle
  logic zero_sample, zero_late, code_step;

  suwquad_zero #(.DELAY_RESET(DELAY_RESET), .DELAY_LATER(DELAY_LATER)) zero_loop (
    .clk(ckl), .rst_n(reset_n),
    .restart(state == IDLE), .delay_preset, .sample(zero_sample), .late(zero_late),
    .refollow(code_step), .zero_limit, .coarse_fine, .coarse_blank, .acquire_reversals,
    .zero, .zero_next, .delay(zero_delay), .settled, .following, .pinned, .zero_end
  );

  // A zero held at an end of the coarse range lets tracking run, because the pairs then pull
  // the code the way that brings the locked phase back into range.
  logic zero_ready;
  assign zero_ready = settled || pinned;

  suwquad_track #(
    .QPOL_RISING(QPOL_RISING), .BB_ABOVE(BB_ABOVE), .CODE_FASTER(CODE_FASTER),
    .TRIM_RISING_EARLIER(TRIM_RISING_EARLIER), .CODE_RESET(CODE_RESET), .T0_RESET(T0_RESET)
  ) track (
    .clk(ckl), .rst_n(reset_n),
    .load(state == IDLE), .preset(dac_preset), .run(state == TRACK), .enable(track_enable),
    .settled(zero_ready), .following, .bb, .qpol, .t0, .zero_next, .probe, .margin,
    .pull_period, .lock_period, .zero_sample, .zero_late, .code_step, .skip,
    .offset(track_offset), .code, .locked(track_locked), .frozen, .end_code
  );

  // code decode
  logic [14:0] dac_u_next;
  logic [4:0]  dac_b_next;
  logic [6:0]  band_t_next;

  suwquad_dac_decode decode (
    .code, .band, .dac_u(dac_u_next), .dac_b(dac_b_next), .band_t(band_t_next)
  );

  logic [14:0] dac_u_reset;
  logic [4:0]  dac_b_reset;
  logic [6:0]  band_t_reset;

  suwquad_dac_decode decode_reset (
    .code(CODE_RESET), .band(BAND_RESET), .dac_u(dac_u_reset), .dac_b(dac_b_reset),
    .band_t(band_t_reset)
  );

  // analog controls
  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n) begin
      run <= CONTROL_RESET[0];
      band_t <= band_t_reset;
      dac_u <= dac_u_reset;
      dac_b <= dac_b_reset;
      pick_edge <= 1'b0;
      skew <= 5'd16;
      duty_i <= 5'd16;
      duty_q <= 5'd16;
      locked <= 1'b0;
    end else begin
      run <= (state == TRACK);
      band_t <= band_t_next;
      dac_u <= dac_u_next;
      dac_b <= dac_b_next;
      pick_edge <= pick;
      skew <= skew_reg;
      duty_i <= duty_i_reg;
      duty_q <= duty_q_reg;
      locked <= track_locked;
    end
  end

  // offset, skip and delay are already flops, and another stage would pair each decision with
  // the wrong trim or gating
  assign offset = track_offset;
  assign delay = zero_delay;

  // engines still to come
  assign short_inputs = 1'b0;
  assign gate = 1'b0;
  assign prst_n = 1'b0;
  assign det_sel = 2'd0;
  assign chop = 1'b0;
  assign cal_fail = 1'b0;
  assign clock_lost = 1'b0;

endmodule
