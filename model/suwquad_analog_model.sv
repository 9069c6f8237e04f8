`timescale 1ps / 1fs

module suwquad_analog_model #(
  parameter real RESTART_PHASE_DEG = 270.0,
  parameter int  SEED = 1
) (
  input  logic        ckin_p,
  input  logic        ckin_n,
  output logic        ip,
  output logic        in,
  output logic        qp,
  output logic        qn,
  output logic        ckl,
  output logic [2:0]  cnt,
  output logic        bb,
  output logic        qpol,
  output logic        det,
  input  logic        run,
  input  logic [6:0]  band_t,
  input  logic [14:0] dac_u,
  input  logic [4:0]  dac_b,
  input  logic        pick_edge,
  input  logic        skip,
  input  logic [2:0]  delay,
  input  logic [5:0]  offset,
  input  logic        short_inputs,
  input  logic        gate,
  input  logic        prst_n,
  input  logic [2:0]  det_sel,
  input  logic        chop,
  input  logic [5:0]  skew,
  input  logic [4:0]  duty_ip,
  input  logic [4:0]  duty_in,
  input  logic [4:0]  duty_qp,
  input  logic [4:0]  duty_qn,
  input  logic        rst_n,
  input  logic        standby
);

  logic ck, inj, inj_fall, rel, pick, i_clock, q_clock, en;
  real  phase, phase_time, frequency, difference;

  // forwarded clock and injection
  suwquad_rx_model rx (.ckin_p, .ckin_n, .ck);

  suwquad_slimmer_model slimmer (
    .ck, .pick_edge, .skip, .delay, .rst_n, .inj, .inj_fall, .rel, .pick
  );

  // oscillator with bank, DAC and bias
  suwquad_ring_model #(.RESTART_PHASE_DEG(RESTART_PHASE_DEG)) ring (
    .inj, .inj_fall, .rel, .run, .standby, .rst_n, .band_t, .dac_u, .dac_b, .i_clock, .q_clock,
    .en, .phase, .phase_time, .frequency
  );

  // outputs, skew reference held at mid code 32 on I
  suwquad_buffer_model buffer_i (
    .a(i_clock), .en, .skew(6'd32), .duty_p(duty_ip), .duty_n(duty_in), .rst_n, .y_p(ip),
    .y_n(in)
  );

  suwquad_buffer_model buffer_q (
    .a(q_clock), .en, .skew, .duty_p(duty_qp), .duty_n(duty_qn), .rst_n, .y_p(qp), .y_n(qn)
  );

  // logic clock, forwarded clock / 4
  logic ck2, ck2_n, ckl_n;

  suwquad_div2_model div_l1 (.ck, .en(1'b1), .rst_n, .q(ck2), .q_n(ck2_n));
  suwquad_div2_model div_l2 (.ck(ck2), .en(1'b1), .rst_n, .q(ckl), .q_n(ckl_n));

  // prescaler, ring / 8 (cnt[2] is ckr)
  logic [2:0] cnt_n;

  suwquad_div2_model div_r1 (.ck(ip), .en(gate), .rst_n(prst_n), .q(cnt[0]), .q_n(cnt_n[0]));
  suwquad_div2_model div_r2 (.ck(cnt[0]), .en(1'b1), .rst_n(prst_n), .q(cnt[1]), .q_n(cnt_n[1]));
  suwquad_div2_model div_r3 (.ck(cnt[1]), .en(1'b1), .rst_n(prst_n), .q(cnt[2]), .q_n(cnt_n[2]));

  // phase detector and phase-spacing detector
  suwquad_sampler_model #(.SEED(SEED)) sampler (
    .pick, .ckl, .short_inputs, .offset, .rst_n, .phase, .phase_time, .frequency, .bb, .qpol
  );

  suwquad_detector_model detector (
    .ip, .in, .qp, .qn, .det_sel, .chop, .rst_n, .difference
  );

  suwquad_comparator_model comparator (.ckl, .difference, .det);

  // The release latch takes run on a pulse that skip cannot blank, but the logic must still
  // lower skip before run falls so that gating never overlaps a standby entry.
  always @(negedge run)
    if (rst_n)
      assert (!skip)
        else $error("analog model: run fell while skip was high");

  logic unused;
  assign unused = ^{ck2_n, ckl_n, cnt_n};

endmodule
