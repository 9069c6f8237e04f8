`timescale 1ps / 1fs

module suwquad_buffer_model #(
  parameter real DELAY_PS = 62.0,
  parameter real DUTY_STEP_PS = 1.00,
  parameter real SKEW_STEP_PS = 0.43
) (
  input  logic       a,
  input  logic       en,
  input  logic [5:0] skew,
  input  logic [4:0] duty_p,
  input  logic [4:0] duty_n,
  input  logic       rst_n,
  output logic       y_p,
  output logic       y_n
);

  real delay_ps, duty_step_ps, skew_step_ps;

  // mismatch of each path, set by testbenches: a delay added to both edges, and a duty error
  // that moves the rising edge earlier and the falling edge later by half of it each
  real delay_error_p_ps, delay_error_n_ps, duty_error_p_ps, duty_error_n_ps;

  initial begin
    delay_ps = suwquad_model_file::scalar("buffer_delay_ps", DELAY_PS);
    duty_step_ps = suwquad_model_file::scalar("duty_step_ps", DUTY_STEP_PS);
    skew_step_ps = suwquad_model_file::scalar("skew_step_ps", SKEW_STEP_PS);
    delay_error_p_ps = 0.0;
    delay_error_n_ps = 0.0;
    duty_error_p_ps = 0.0;
    duty_error_n_ps = 0.0;
    y_p = 1'b0;
    y_n = 1'b0;
  end

  // a higher duty code widens its own output, a higher skew code delays both
  function automatic real edge_delay(bit rising, logic [4:0] duty, real delay_error,
                                     real duty_error);
    real base, half;
    base = delay_ps + delay_error + (real'(skew) - 32.0) * skew_step_ps;
    half = 0.5 * ((real'(duty) - 16.0) * duty_step_ps + duty_error);
    return rising ? base - half : base + half;
  endfunction

  always @(posedge a) begin
    #(edge_delay(1'b1, duty_p, delay_error_p_ps, duty_error_p_ps));
    y_p = en;
  end

  always @(negedge a) begin
    #(edge_delay(1'b0, duty_p, delay_error_p_ps, duty_error_p_ps));
    y_p = 1'b0;
  end

  always @(negedge a) begin
    #(edge_delay(1'b1, duty_n, delay_error_n_ps, duty_error_n_ps));
    y_n = en;
  end

  always @(posedge a) begin
    #(edge_delay(1'b0, duty_n, delay_error_n_ps, duty_error_n_ps));
    y_n = 1'b0;
  end

  always @(negedge en) begin
    y_p = 1'b0;
    y_n = 1'b0;
  end

  always @(skew or duty_p or duty_n or rst_n)
    if (rst_n)
      assert (!$isunknown({skew, duty_p, duty_n}))
        else $error("buffer model: skew or duty code unknown after reset");

endmodule
