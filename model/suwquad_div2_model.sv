`timescale 1ps / 1fs

module suwquad_div2_model #(
  parameter real DELAY_PS = 15.0
) (
  input  logic ck,
  input  logic en,
  input  logic rst_n,
  output logic q,
  output logic q_n
);

  real delay_ps;

  initial begin
    delay_ps = suwquad_model_file::scalar("div2_delay_ps", DELAY_PS);
    q = 1'b0;
  end

  assign q_n = ~q;

  // Raising en while ck is high counts an edge, as in the clock gate of the TSPC stage, so a
  // window opened with the ring high counts one more cycle.
  logic clock;

  assign clock = ck & en;

  always @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      q = 1'b0;
    end else begin
      automatic logic next = ~q;
      #(delay_ps);
      if (rst_n)
        q = next;
    end
  end

  always @(en or rst_n)
    if (rst_n)
      assert (!$isunknown(en))
        else $error("div2 model: enable unknown after reset");

endmodule
