module suwquad_regs #(
  parameter logic [2:0] CONTROL_RESET = 3'b000,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] ZERO_RESET = 6'd32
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
  output logic [2:0] band,
  output logic [8:0] dac_preset,
  output logic [5:0] zero,
  output logic [3:0] half_width,
  output logic [3:0] margin,
  output logic [4:0] skew,
  output logic [4:0] duty_i,
  output logic [4:0] duty_q,

  input  logic       locked,
  input  logic       cal_fail,
  input  logic       clock_lost,
  input  logic       frozen,
  input  logic       end_code,
  input  logic [8:0] dac_code
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] DAC_LOW = 4'h2;
  localparam logic [3:0] DAC_HIGH = 4'h3;
  localparam logic [3:0] ZERO = 4'h4;
  localparam logic [3:0] ZONE = 4'h5;
  localparam logic [3:0] MARGIN = 4'h6;
  localparam logic [3:0] SKEW = 4'h7;
  localparam logic [3:0] DUTY_I = 4'h8;
  localparam logic [3:0] DUTY_Q = 4'h9;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [3:0] CODE_LOW = 4'hd;
  localparam logic [3:0] CODE_HIGH = 4'he;

  logic [2:0] control;

  assign start = control[0];
  assign track_enable = control[1];
  assign pick_edge = control[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= CONTROL_RESET;
      band <= BAND_RESET;
      dac_preset <= CODE_RESET;
      zero <= ZERO_RESET;
      // about 3.5 and 4 degrees at 4.8 GHz, at 0.35 degree a trim step on the I crossing
      half_width <= 4'd10;
      margin <= 4'd12;
      skew <= 5'd16;
      duty_i <= 5'd16;
      duty_q <= 5'd16;
    end else if (we) begin
      case (addr)
        CONTROL: control <= wdata[2:0];
        BAND: band <= wdata[2:0];
        DAC_LOW: dac_preset[7:0] <= wdata;
        DAC_HIGH: dac_preset[8] <= wdata[0];
        ZERO: zero <= wdata[5:0];
        ZONE: half_width <= wdata[3:0];
        MARGIN: margin <= wdata[3:0];
        SKEW: skew <= wdata[4:0];
        DUTY_I: duty_i <= wdata[4:0];
        DUTY_Q: duty_q <= wdata[4:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (addr)
      CONTROL: rdata = {5'd0, control};
      BAND: rdata = {5'd0, band};
      DAC_LOW: rdata = dac_preset[7:0];
      DAC_HIGH: rdata = {7'd0, dac_preset[8]};
      ZERO: rdata = {2'd0, zero};
      ZONE: rdata = {4'd0, half_width};
      MARGIN: rdata = {4'd0, margin};
      SKEW: rdata = {3'd0, skew};
      DUTY_I: rdata = {3'd0, duty_i};
      DUTY_Q: rdata = {3'd0, duty_q};
      STATUS: rdata = {3'd0, end_code, frozen, clock_lost, cal_fail, locked};
      CODE_LOW: rdata = dac_code[7:0];
      CODE_HIGH: rdata = {7'd0, dac_code[8]};
      default: rdata = 8'd0;
    endcase
  end

endmodule
