// The logic top as it stood before the cold-start engines were wired in, so that test_preset can
// hold the preset path of the present top to it cycle for cycle. Its only change since is the
// tracking filter's preset start, which steps at the locked count from the first pair.
module reference_logic #(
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
  logic [2:0]        lock_probe, lock_margin;
  logic              lock_half;
  logic [2:0]        gate_cycles, relock;
  logic [4:0]        zero_limit;
  logic [5:0]        coarse_blank;
  logic [2:0]        acquire_reversals;
  logic [4:0]        skew_reg, duty_i_reg, duty_q_reg;
  logic              track_locked, frozen, end_code, settled, following, pinned, zero_end;
  logic signed [6:0] zero, zero_next, reach_low, reach_high;
  logic [2:0]        zero_delay;

  reference_regs #(
    .CONTROL_RESET(CONTROL_RESET), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .T0_RESET(T0_RESET), .DELAY_RESET(DELAY_RESET)
  ) regs (
    .clk(ckl), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .track_enable, .pick_edge(pick), .from_preset, .band, .delay_preset, .dac_preset,
    .t0, .probe, .margin, .lock_probe, .lock_margin, .lock_half, .pull_period, .lock_period,
    .gate_cycles, .relock, .zero_limit,
    .acquire_reversals, .coarse_fine, .coarse_blank,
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
    .refollow(code_step), .zero_limit, .reach_low, .reach_high, .coarse_fine, .coarse_blank,
    .acquire_reversals,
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
    .load(state == IDLE), .preset(dac_preset), .from_preset(1'b1), .run(state == TRACK),
    .enable(track_enable), .settled(zero_ready), .following, .bb, .qpol, .t0, .zero_next, .probe,
    .margin, .lock_probe, .lock_margin, .lock_half, .pull_period, .lock_period, .gate_cycles,
    .relock, .correct(1'b0), .correct_faster(1'b0), .correct_size(6'd0), .zero_sample,
    .zero_late, .reach_low, .reach_high, .code_step, .skip,
    .offset(track_offset), .code, .locked(), .qualified(track_locked), .frozen, .end_code,
    .beat()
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
      pick_edge <= !CONTROL_RESET[2];
      skew <= 5'd16;
      duty_i <= 5'd16;
      duty_q <= 5'd16;
      locked <= 1'b0;
    end else begin
      run <= start && from_preset;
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

module reference_regs #(
  parameter logic [3:0] CONTROL_RESET = 4'b0000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter logic [2:0] DELAY_RESET = 3'd3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       start,
  output logic       track_enable,
  output logic       pick_edge,
  output logic       from_preset,
  output logic [2:0] band,
  output logic [2:0] delay_preset,
  output logic [8:0] dac_preset,
  output logic [5:0] t0,
  output logic [3:0] probe,
  output logic [3:0] margin,
  output logic [2:0] lock_probe,
  output logic [2:0] lock_margin,
  output logic       lock_half,
  output logic [3:0] pull_period,
  output logic [3:0] lock_period,
  output logic [2:0] gate_cycles,
  output logic [2:0] relock,
  output logic [4:0] zero_limit,
  output logic [2:0] acquire_reversals,
  output logic [3:0] coarse_fine,
  output logic [5:0] coarse_blank,
  output logic [4:0] skew,
  output logic [4:0] duty_i,
  output logic [4:0] duty_q,

  input  logic              locked,
  input  logic              cal_fail,
  input  logic              clock_lost,
  input  logic              frozen,
  input  logic              end_code,
  input  logic              zero_settled,
  input  logic              zero_end,
  input  logic [8:0]        dac_code,
  input  logic signed [6:0] zero,
  input  logic [2:0]        delay
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] DAC_LOW = 4'h2;
  localparam logic [3:0] DAC_HIGH = 4'h3;
  localparam logic [3:0] T0 = 4'h4;
  localparam logic [3:0] PROBE = 4'h5;
  localparam logic [3:0] PACING = 4'h6;
  localparam logic [3:0] SKEW = 4'h7;
  localparam logic [3:0] DUTY_I = 4'h8;
  localparam logic [3:0] DUTY_Q = 4'h9;
  localparam logic [3:0] ZERO_LIMIT = 4'ha;
  localparam logic [3:0] COARSE = 4'hb;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [3:0] CODE_LOW = 4'hd;
  localparam logic [3:0] CODE_HIGH = 4'he;
  localparam logic [3:0] ZERO = 4'hf;

  logic [3:0] control;
  logic [3:0] coarse_blank_fours;

  assign start = control[0];
  assign track_enable = control[1];
  assign pick_edge = !control[2];
  assign from_preset = control[3];

  // the coarse blank is written in units of 4 cycles
  assign coarse_blank = {coarse_blank_fours, 2'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= CONTROL_RESET;
      band <= BAND_RESET;
      delay_preset <= DELAY_RESET;
      dac_preset <= CODE_RESET;
      t0 <= T0_RESET;
      probe <= 4'd5;
      margin <= 4'd4;
      lock_probe <= 3'd3;
      lock_margin <= 3'd1;
      lock_half <= 1'b1;
      pull_period <= 4'd5;
      lock_period <= 4'd8;
      gate_cycles <= 3'd1;
      relock <= 3'd3;
      zero_limit <= 5'd31;
      acquire_reversals <= 3'd4;
      coarse_fine <= 4'd12;
      coarse_blank_fours <= 4'd1;
      skew <= 5'd16;
      duty_i <= 5'd16;
      duty_q <= 5'd16;
    end else if (we) begin
      case (addr)
        CONTROL: control <= wdata[3:0];
        BAND: {delay_preset, band} <= {wdata[6:4], wdata[2:0]};
        DAC_LOW: dac_preset[7:0] <= wdata;
        DAC_HIGH: {lock_half, lock_margin, lock_probe, dac_preset[8]} <= wdata;
        T0: t0 <= wdata[5:0];
        PROBE: {margin, probe} <= wdata;
        PACING: {lock_period, pull_period} <= wdata;
        SKEW: {gate_cycles, skew} <= wdata;
        DUTY_I: {relock, duty_i} <= wdata;
        DUTY_Q: duty_q <= wdata[4:0];
        ZERO_LIMIT: {acquire_reversals, zero_limit} <= wdata;
        COARSE: {coarse_blank_fours, coarse_fine} <= wdata;
        default: ;
      endcase
    end
  end

  always_comb begin
    case (addr)
      CONTROL: rdata = {4'd0, control};
      BAND: rdata = {1'b0, delay_preset, 1'b0, band};
      DAC_LOW: rdata = dac_preset[7:0];
      DAC_HIGH: rdata = {lock_half, lock_margin, lock_probe, dac_preset[8]};
      T0: rdata = {2'd0, t0};
      PROBE: rdata = {margin, probe};
      PACING: rdata = {lock_period, pull_period};
      SKEW: rdata = {gate_cycles, skew};
      DUTY_I: rdata = {relock, duty_i};
      DUTY_Q: rdata = {3'd0, duty_q};
      ZERO_LIMIT: rdata = {acquire_reversals, zero_limit};
      COARSE: rdata = {coarse_blank_fours, coarse_fine};
      STATUS: rdata = {1'b0, zero_end, zero_settled, end_code, frozen, clock_lost, cal_fail, locked};
      CODE_LOW: rdata = dac_code[7:0];
      CODE_HIGH: rdata = {1'b0, delay, 3'd0, dac_code[8]};
      ZERO: rdata = 8'(zero);
      default: rdata = 8'd0;
    endcase
  end

endmodule
