`timescale 1ps / 1fs

module suwquad_slimmer_model #(
  parameter real PICK_LATENCY_PS = 45.0,
  parameter real COARSE_STEP_PS = 2.5,
  parameter real PULSE_WIDTH_PS = 12.0
) (
  input  logic       ck,
  input  logic       pick_edge,
  input  logic       skip,
  input  logic [2:0] delay,
  input  logic       rst_n,
  output logic       inj,
  output logic       inj_fall,
  output logic       rel,
  output logic       pick
);

  // pulse centres, the pick's after its clock edge and the injection's after the pick
  real pick_latency_ps, pulse_width_ps;
  real injection_ps [2][8];

  initial begin
    real values[$];

    pick_latency_ps = suwquad_model_file::scalar("pick_latency_ps", PICK_LATENCY_PS);
    pulse_width_ps = suwquad_model_file::scalar("pulse_width_ps", PULSE_WIDTH_PS);
    for (int code = 0; code < 8; code++) begin
      injection_ps[0][code] = COARSE_STEP_PS * code;
      injection_ps[1][code] = COARSE_STEP_PS * code;
    end
    if (suwquad_model_file::read("injection_rise_ps", 8, values))
      foreach (values[i])
        injection_ps[0][i] = values[i];
    if (suwquad_model_file::read("injection_fall_ps", 8, values))
      foreach (values[i])
        injection_ps[1][i] = values[i];
    if (pulse_width_ps <= 0.0 || pick_latency_ps - pulse_width_ps / 2.0 < 0.0)
      $fatal(1, "slimmer model: pulse width %g ps and pick latency %g ps do not fit",
             pulse_width_ps, pick_latency_ps);
    foreach (injection_ps[e, code])
      if (pick_latency_ps + injection_ps[e][code] - pulse_width_ps / 2.0 < 0.0)
        $fatal(1, "slimmer model: injection pulse before its clock edge at code %0d", code);

    inj = 1'b0;
    inj_fall = 1'b0;
    rel = 1'b0;
    pick = 1'b0;
  end

  task automatic injection_pulse(real start_ps, bit fall, bit blanked);
    #(start_ps);
    if (!blanked) begin
      inj_fall = fall;
      inj = 1'b1;
    end
    rel = 1'b1;
    #(pulse_width_ps);
    inj = 1'b0;
    rel = 1'b0;
  endtask

  task automatic pick_pulse(real start_ps);
    #(start_ps);
    pick = 1'b1;
    #(pulse_width_ps);
    pick = 1'b0;
  endtask

  // skip and the coarse code are taken at the undelayed edge, so a pulse in flight keeps them
  task automatic clock_edge(bit fall);
    automatic real pick_start = pick_latency_ps - pulse_width_ps / 2.0;
    automatic real start = pick_start + injection_ps[fall][delay];
    automatic bit  blanked = skip;
    fork
      injection_pulse(start, fall, blanked);
    join_none
    if (pick_edge == fall)
      fork
        pick_pulse(pick_start);
      join_none
  endtask

  always @(posedge ck)
    clock_edge(1'b0);

  always @(negedge ck)
    clock_edge(1'b1);

  // input checks
  always @(pick_edge or skip or delay or rst_n)
    if (rst_n)
      assert (!$isunknown({pick_edge, skip, delay}))
        else $error("slimmer model: pick_edge, skip or delay unknown after reset");

endmodule
