`timescale 1ps / 1fs

module suwquad_rx_model #(
  parameter real DELAY_PS = 30.0
) (
  input  logic ckin_p,
  input  logic ckin_n,
  output logic ck
);

  real delay_ps;

  initial begin
    delay_ps = suwquad_model_file::scalar("rx_delay_ps", DELAY_PS);
    ck = 1'b0;
  end

  always @(posedge ckin_p) begin
    #(delay_ps);
    ck = 1'b1;
  end

  always @(negedge ckin_p) begin
    #(delay_ps);
    ck = 1'b0;
  end

  // the pair must be complementary once both sides have moved
  always @(ckin_p or ckin_n) begin
    #1;
    assert (!$isunknown({ckin_p, ckin_n}) && ckin_p != ckin_n)
      else $error("rx model: ckin_p and ckin_n are not complementary");
  end

endmodule
