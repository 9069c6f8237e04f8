`timescale 1ps / 1fs

module suwquad_buffer_model #(
  parameter real DELAY_PS = 62.0,
  parameter real DUTY_STEP_PS = 0.71,
  parameter real SKEW_STEP_PS = 0.43
) (
  input  logic       a,
  input  logic       en,
  input  logic [4:0] skew,
  input  logic [4:0] duty,
  input  logic       rst_n,
  output logic       y_p,
  output logic       y_n
);

  real delay_ps, duty_step_ps, skew_step_ps;

  initial begin
    delay_ps = suwquad_model_file::scalar("buffer_delay_ps", DELAY_PS);
    duty_step_ps = suwquad_model_file::scalar("duty_step_ps", DUTY_STEP_PS);
    skew_step_ps = suwquad_model_file::scalar("skew_step_ps", SKEW_STEP_PS);
    y_p = 1'b0;
    y_n = 1'b0;
  end

  // a higher duty code widens y_p and narrows y_n, a higher skew code delays both
  function automatic real edge_delay(bit widen);
    real base, half;
    base = delay_ps + (real'(skew) - 16.0) * skew_step_ps;
    half = 0.5 * (real'(duty) - 16.0) * duty_step_ps;
    return widen ? base - half : base + half;
  endfunction

  always @(posedge a) begin
    #(edge_delay(1'b1));
    y_p = en;
  end

  always @(negedge a) begin
    #(edge_delay(1'b0));
    y_p = 1'b0;
  end

  always @(negedge a) begin
    #(edge_delay(1'b0));
    y_n = en;
  end

  always @(posedge a) begin
    #(edge_delay(1'b1));
    y_n = 1'b0;
  end

  always @(negedge en) begin
    y_p = 1'b0;
    y_n = 1'b0;
  end

  always @(skew or duty or rst_n)
    if (rst_n)
      assert (!$isunknown({skew, duty}))
        else $error("buffer model: skew or duty code unknown after reset");

endmodule
