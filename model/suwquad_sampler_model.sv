`timescale 1ps / 1fs

module suwquad_sampler_model #(
  parameter real DECISION_PS = 15.0,
  parameter real AMPLITUDE_V = 0.5,
  parameter real TRIM_STEP_V = 3.05e-3,
  parameter real T0_TRUE = 32.0,
  parameter real NOISE_V = 1.0e-3,
  parameter int  SEED = 1
) (
  input  logic       pick,
  input  logic       ckl,
  input  logic       short_inputs,
  input  logic [5:0] offset,
  input  logic       rst_n,
  input  real        phase,
  input  real        phase_time,
  input  real        frequency,
  output logic       bb,
  output logic       qpol
);

  localparam real PI = 3.14159265358979323846;

  real decision_ps, amplitude_v, trim_step_v, t0_true, noise_v;
  int  seed;

  // decision record, for testbenches
  int   decisions;
  real  last_i_v, last_threshold_v, last_phase;
  event decided;

  // the clock latch is set by the first pick while ckl is low and cleared by ckl
  logic armed;

  initial begin
    seed = SEED;
    decision_ps = suwquad_model_file::scalar("decision_ps", DECISION_PS);
    amplitude_v = suwquad_model_file::scalar("amplitude_v", AMPLITUDE_V);
    trim_step_v = suwquad_model_file::scalar("trim_step_v", TRIM_STEP_V);
    t0_true = suwquad_model_file::scalar("t0_true", T0_TRUE);
    noise_v = suwquad_model_file::scalar("noise_v", NOISE_V);
    if (decision_ps < 0.0 || amplitude_v <= 0.0 || trim_step_v <= 0.0 || noise_v < 0.0)
      $fatal(1, "sampler model: decision delay, amplitude, trim step or noise out of range");
    decisions = 0;
    armed = 1'b0;
    bb = 1'b0;
    qpol = 1'b0;
  end

  always @(negedge ckl)
    armed = 1'b1;

  always @(posedge ckl)
    armed = 1'b0;

  real cycles, i_pair, q_pair, noise;

  always @(posedge pick) begin
    if (armed) begin
      armed = 1'b0;
      #(decision_ps);
      assert (!ckl)
        else $error("sampler model: decision %g ps after the pick falls after ckl rises",
                    decision_ps);
      cycles = phase + frequency * 1.0e-3 * ($realtime - phase_time);
      last_phase = cycles - $floor(cycles);
      i_pair = short_inputs ? 0.0 : amplitude_v * $sin(2.0 * PI * last_phase);
      q_pair = amplitude_v * $sin(2.0 * PI * (last_phase - 0.25));
      noise = noise_v * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
      last_i_v = i_pair + noise;
      last_threshold_v = (real'(offset) - t0_true) * trim_step_v;
      bb = (last_i_v > last_threshold_v);
      qpol = (q_pair > 0.0);
      decisions++;
      ->decided;
    end
  end

  // input checks
  always @(short_inputs or offset or rst_n)
    if (rst_n)
      assert (!$isunknown({short_inputs, offset}))
        else $error("sampler model: offset or short_inputs unknown after reset");

endmodule
