`timescale 1ns / 1ps

// The d_cosim node lists follow these concatenations bit for bit, first bit first, and
// benches/logic_glue.py writes benches/logic.sp from them. The shim shifts an int by the bit
// index, so every vector must stay within 31 bits. Verilator lists the ports by C type and
// only then in declaration order, so digital_out_c (8 bits or less) comes first in d_cosim.
// Integer parameters, because vlnggen passes -G values to Verilator as unsized numbers.
module suwquad_cosim #(
  parameter int CONTROL_RESET = 0,
  parameter int BAND_RESET = 4,
  parameter int CODE_RESET = 256,
  parameter int T0_RESET = 32,
  parameter int DELAY_RESET = 3,
  parameter int LOCKED_RESET = 0,
  parameter int QPOL_RISING = 0,
  parameter int BB_ABOVE = 1,
  parameter int CODE_FASTER = 1,
  parameter int TRIM_RISING_EARLIER = 1,
  parameter int DELAY_LATER = 1
) (
  input  logic [21:0] digital_in,
  output logic [28:0] digital_out_a,
  output logic [21:0] digital_out_b,
  output logic [3:0]  digital_out_c,
  output logic [19:0] digital_out_d,
  output logic [7:0]  digital_out_e
);

  logic        ckl, bb, qpol, det, rst_n, standby, reg_we;
  logic [2:0]  cnt;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;

  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, duty_ip, duty_in, duty_qp, duty_qn;
  logic [5:0]  offset, skew;
  logic [2:0]  delay, det_sel;

  assign {ckl, cnt[0], cnt[1], cnt[2], bb, qpol, det, rst_n, standby, reg_we,
          reg_addr[0], reg_addr[1], reg_addr[2], reg_addr[3],
          reg_wdata[0], reg_wdata[1], reg_wdata[2], reg_wdata[3],
          reg_wdata[4], reg_wdata[5], reg_wdata[6], reg_wdata[7]} = digital_in;

  assign digital_out_a = {run,
          band_t[0], band_t[1], band_t[2], band_t[3], band_t[4], band_t[5], band_t[6],
          dac_u[0], dac_u[1], dac_u[2], dac_u[3], dac_u[4], dac_u[5], dac_u[6], dac_u[7],
          dac_u[8], dac_u[9], dac_u[10], dac_u[11], dac_u[12], dac_u[13], dac_u[14],
          dac_b[0], dac_b[1], dac_b[2], dac_b[3], dac_b[4],
          pick_edge};

  assign digital_out_b = {
          offset[0], offset[1], offset[2], offset[3], offset[4], offset[5],
          short_inputs, gate, prst_n, det_sel[0], det_sel[1], det_sel[2], chop,
          skew[0], skew[1], skew[2], skew[3], skew[4], skew[5],
          locked, cal_fail, clock_lost};

  assign digital_out_c = {skip, delay[0], delay[1], delay[2]};

  assign digital_out_d = {
          duty_ip[0], duty_ip[1], duty_ip[2], duty_ip[3], duty_ip[4],
          duty_in[0], duty_in[1], duty_in[2], duty_in[3], duty_in[4],
          duty_qp[0], duty_qp[1], duty_qp[2], duty_qp[3], duty_qp[4],
          duty_qn[0], duty_qn[1], duty_qn[2], duty_qn[3], duty_qn[4]};

  assign digital_out_e = {
          reg_rdata[0], reg_rdata[1], reg_rdata[2], reg_rdata[3],
          reg_rdata[4], reg_rdata[5], reg_rdata[6], reg_rdata[7]};

  suwquad_logic #(
    .CONTROL_RESET(4'(CONTROL_RESET)), .BAND_RESET(3'(BAND_RESET)), .CODE_RESET(9'(CODE_RESET)),
    .T0_RESET(6'(T0_RESET)), .DELAY_RESET(3'(DELAY_RESET)), .LOCKED_RESET(1'(LOCKED_RESET)),
    .QPOL_RISING(1'(QPOL_RISING)),
    .BB_ABOVE(1'(BB_ABOVE)), .CODE_FASTER(1'(CODE_FASTER)),
    .TRIM_RISING_EARLIER(1'(TRIM_RISING_EARLIER)), .DELAY_LATER(1'(DELAY_LATER))
  ) logic_top (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .run, .band_t, .dac_u, .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs, .gate, .prst_n,
    .det_sel, .chop, .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn, .locked, .cal_fail,
    .clock_lost
  );

endmodule
