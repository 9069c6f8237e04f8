// The reset values of the control, band, code and zero registers are parameters, so that a
// closed-loop testbench can start tracking from preset codes without register writes.
module suwquad_logic #(
  parameter logic [2:0] CONTROL_RESET = 3'b000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] ZERO_RESET = 6'd32
) (
  input  logic        ckl,
  input  logic [2:0]  cnt,
  input  logic        bb,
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
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckl or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // registers
  logic       start, track_enable, pick;
  logic [2:0] band;
  logic [8:0] dac_preset, code;
  logic [5:0] zero, track_offset;
  logic [3:0] half_width, margin;
  logic [4:0] skew_reg, duty_i_reg, duty_q_reg;
  logic       track_locked, frozen, end_code;

  suwquad_regs #(
    .CONTROL_RESET(CONTROL_RESET), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .ZERO_RESET(ZERO_RESET)
  ) regs (
    .clk(ckl), .rst_n(reset_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .start, .track_enable, .pick_edge(pick), .band, .dac_preset, .zero, .half_width, .margin,
    .skew(skew_reg), .duty_i(duty_i_reg), .duty_q(duty_q_reg),
    .locked(track_locked), .cal_fail(1'b0), .clock_lost(1'b0), .frozen, .end_code,
    .dac_code(code)
  );

  // sequencer
  typedef enum logic [0:0] {IDLE, TRACK} state_t;
  state_t state;

  always_ff @(posedge ckl or negedge reset_n) begin
    if (!reset_n)
      state <= IDLE;
    else if (!start)
      state <= IDLE;
    else
      state <= TRACK;
  end

  // tracking filter, following the preset while idle
  suwquad_track #(.CODE_RESET(CODE_RESET), .ZERO_RESET(ZERO_RESET)) track (
    .clk(ckl), .rst_n(reset_n),
    .load(state == IDLE), .preset(dac_preset), .enable(state == TRACK && track_enable),
    .bb, .zero, .half_width, .margin,
    .code, .offset(track_offset), .locked(track_locked), .frozen, .end_code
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

  // the trim is already a flop in the filter, and another stage would pair each decision with the wrong offset
  assign offset = track_offset;

  // engines still to come
  assign short_inputs = 1'b0;
  assign gate = 1'b0;
  assign prst_n = 1'b0;
  assign det_sel = 2'd0;
  assign chop = 1'b0;
  assign cal_fail = 1'b0;
  assign clock_lost = 1'b0;

endmodule
