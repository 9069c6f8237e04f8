module suwquad_regs #(
  parameter logic [3:0] CONTROL_RESET = 4'b0000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter logic [2:0] DELAY_RESET = 3'd3,
  parameter logic [5:0] SETTLE_RESET = 6'd12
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
  output logic       restart_enable,
  output logic       trim_manual,
  output logic       trim_request,
  output logic       trim_auto_off,
  output logic [5:0] settle,
  output logic [4:0] manual_ip,
  output logic [4:0] manual_in,
  output logic [4:0] manual_qp,
  output logic [4:0] manual_qn,
  output logic [5:0] manual_skew,

  input  logic              locked,
  input  logic              cal_fail,
  input  logic              clock_lost,
  input  logic              lock_lost,
  input  logic              frozen,
  input  logic              end_code,
  input  logic              zero_settled,
  input  logic              zero_end,
  input  logic [8:0]        dac_code,
  input  logic signed [6:0] zero,
  input  logic [2:0]        delay,
  input  logic [5:0]        t0_in_use,
  input  logic [12:0]       count,
  input  logic [2:0]        phase,
  input  logic [2:0]        band_in_use,
  input  logic [4:0]        duty_ip,
  input  logic [4:0]        duty_in,
  input  logic [4:0]        duty_qp,
  input  logic [4:0]        duty_qn,
  input  logic [5:0]        skew,
  input  logic              trim_busy,
  input  logic              trim_done
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] DAC_LOW = 4'h2;
  localparam logic [3:0] DAC_HIGH = 4'h3;
  localparam logic [3:0] T0 = 4'h4;
  localparam logic [3:0] PROBE = 4'h5;
  localparam logic [3:0] PACING = 4'h6;
  localparam logic [3:0] TRIM = 4'h7;
  localparam logic [3:0] TRIM_VALUE = 4'h8;
  localparam logic [3:0] GATING = 4'h9;
  localparam logic [3:0] ZERO_LIMIT = 4'ha;
  localparam logic [3:0] COARSE = 4'hb;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [3:0] CODE_LOW = 4'hd;
  localparam logic [3:0] CODE_HIGH = 4'he;
  localparam logic [3:0] ZERO = 4'hf;

  // views of address f, which reads the zero unless another view is selected
  localparam logic [2:0] VIEW_ZERO = 3'd0;
  localparam logic [2:0] VIEW_T0 = 3'd1;
  localparam logic [2:0] VIEW_COUNT_LOW = 3'd2;
  localparam logic [2:0] VIEW_COUNT_HIGH = 3'd3;
  localparam logic [2:0] VIEW_ENGINES = 3'd4;

  // trims behind address 8, picked by the select field of address 7
  localparam logic [2:0] SELECT_IP = 3'd0;
  localparam logic [2:0] SELECT_IN = 3'd1;
  localparam logic [2:0] SELECT_QP = 3'd2;
  localparam logic [2:0] SELECT_QN = 3'd3;
  localparam logic [2:0] SELECT_SKEW = 3'd4;
  localparam logic [2:0] SELECT_SETTLE = 3'd5;

  logic [3:0] control;
  logic [3:0] coarse_blank_fours;
  logic [2:0] view;
  logic [2:0] select;
  logic       lock_lost_seen;

  assign start = control[0];
  assign track_enable = control[1];
  // Bit 2 selects the rising pick when set. ckl and skip move just after rising forwarded-clock
  // edges, so only the falling pick takes the gated decision after a blanked set of 4 rising and 4
  // falling pulses, clear of every race with ckl.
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
      restart_enable <= 1'b0;
      view <= VIEW_ZERO;
      select <= SELECT_IP;
      trim_manual <= 1'b0;
      trim_auto_off <= 1'b0;
      settle <= SETTLE_RESET;
      manual_ip <= 5'd16;
      manual_in <= 5'd16;
      manual_qp <= 5'd16;
      manual_qn <= 5'd16;
      manual_skew <= 6'd32;
    end else if (we) begin
      case (addr)
        CONTROL: control <= wdata[3:0];
        BAND: {delay_preset, band} <= {wdata[6:4], wdata[2:0]};
        DAC_LOW: dac_preset[7:0] <= wdata;
        DAC_HIGH: {lock_half, lock_margin, lock_probe, dac_preset[8]} <= wdata;
        T0: t0 <= wdata[5:0];
        PROBE: {margin, probe} <= wdata;
        PACING: {lock_period, pull_period} <= wdata;
        TRIM: {trim_auto_off, trim_manual, select} <= {wdata[5], wdata[3:0]};
        TRIM_VALUE:
          case (select)
            SELECT_IP: manual_ip <= wdata[4:0];
            SELECT_IN: manual_in <= wdata[4:0];
            SELECT_QP: manual_qp <= wdata[4:0];
            SELECT_QN: manual_qn <= wdata[4:0];
            SELECT_SKEW: manual_skew <= wdata[5:0];
            SELECT_SETTLE: settle <= wdata[5:0];
            default: ;
          endcase
        GATING: {relock, gate_cycles} <= {wdata[6:4], wdata[2:0]};
        ZERO_LIMIT: {acquire_reversals, zero_limit} <= wdata;
        COARSE: {coarse_blank_fours, coarse_fine} <= wdata;
        ZERO: {restart_enable, view} <= {wdata[7], wdata[2:0]};
        default: ;
      endcase
    end
  end

  // a write with bit 4 set requests a calibration, taken by the engine at the same edge
  assign trim_request = we && addr == TRIM && wdata[4];

  // lock lost since the last write to the status address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lock_lost_seen <= 1'b0;
    else if (we && addr == STATUS)
      lock_lost_seen <= 1'b0;
    else if (lock_lost)
      lock_lost_seen <= 1'b1;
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
      TRIM: rdata = {trim_done, trim_busy, trim_auto_off, 1'b0, trim_manual, select};
      TRIM_VALUE:
        case (select)
          SELECT_IP: rdata = {3'd0, duty_ip};
          SELECT_IN: rdata = {3'd0, duty_in};
          SELECT_QP: rdata = {3'd0, duty_qp};
          SELECT_QN: rdata = {3'd0, duty_qn};
          SELECT_SKEW: rdata = {2'd0, skew};
          SELECT_SETTLE: rdata = {2'd0, settle};
          default: rdata = 8'd0;
        endcase
      GATING: rdata = {1'b0, relock, 1'b0, gate_cycles};
      ZERO_LIMIT: rdata = {acquire_reversals, zero_limit};
      COARSE: rdata = {coarse_blank_fours, coarse_fine};
      STATUS: rdata = {lock_lost_seen, zero_end, zero_settled, end_code, frozen, clock_lost, cal_fail, locked};
      CODE_LOW: rdata = dac_code[7:0];
      CODE_HIGH: rdata = {1'b0, delay, 3'd0, dac_code[8]};
      ZERO:
        case (view)
          VIEW_ZERO: rdata = 8'(zero);
          VIEW_T0: rdata = {2'd0, t0_in_use};
          VIEW_COUNT_LOW: rdata = count[7:0];
          VIEW_COUNT_HIGH: rdata = {3'd0, count[12:8]};
          VIEW_ENGINES: rdata = {restart_enable, 1'b0, phase, band_in_use};
          default: rdata = 8'd0;
        endcase
      default: rdata = 8'd0;
    endcase
  end

endmodule
