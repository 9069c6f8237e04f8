`timescale 1ps / 1fs

module suwquad_comparator_model #(
  parameter real OFFSET_V = 0.0,
  parameter real DECISION_PS = 30.0
) (
  input  logic ckl,
  input  real  difference,
  output logic det
);

  real offset_v, decision_ps;

  initial begin
    offset_v = suwquad_model_file::scalar("comparator_offset_v", OFFSET_V);
    decision_ps = suwquad_model_file::scalar("comparator_decision_ps", DECISION_PS);
    det = 1'b0;
  end

  // evaluates while ckl is low, so det is steady at the next rising edge
  always @(negedge ckl) begin
    #(decision_ps);
    det = (difference + offset_v > 0.0);
  end

endmodule
