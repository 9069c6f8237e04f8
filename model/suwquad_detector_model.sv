`timescale 1ps / 1fs

module suwquad_detector_model #(
  parameter real TAU_PS = 1000.0,
  parameter real VDD = 0.7
) (
  input  logic       ip,
  input  logic       in,
  input  logic       qp,
  input  logic       qn,
  input  logic [1:0] det_sel,
  input  logic       chop,
  input  logic       rst_n,
  output real        difference
);

  real tau_ps;

  // two equal RC sections, solved exactly for the input held since the last event
  real drive, stage1, stage2, last_ps;

  initial begin
    tau_ps = suwquad_model_file::scalar("detector_tau_ps", TAU_PS);
    if (tau_ps <= 0.0)
      $fatal(1, "detector model: time constant must be positive");
    drive = -VDD;
    stage1 = 0.0;
    stage2 = 0.0;
    last_ps = 0.0;
    difference = 0.0;
  end

  // det_sel 0 duty of I, 1 duty of Q, 2 I xor Q; chop swaps the pair
  logic x, y, selected;

  assign x = det_sel[0] ? qp : ip;
  assign y = det_sel[1] ? qp : 1'b0;
  assign selected = x ^ y;

  real elapsed, decay;

  always @(selected or chop) begin
    elapsed = ($realtime - last_ps) / tau_ps;
    decay = $exp(-elapsed);
    stage2 = drive + ((stage2 - drive) + (stage1 - drive) * elapsed) * decay;
    stage1 = drive + (stage1 - drive) * decay;
    last_ps = $realtime;
    drive = VDD * (selected ? 1.0 : -1.0) * (chop ? -1.0 : 1.0);
    difference = stage2;
  end

  always @(det_sel or chop or rst_n)
    if (rst_n)
      assert (!$isunknown({det_sel, chop}))
        else $error("detector model: det_sel or chop unknown after reset");

  logic unused;
  assign unused = in ^ qn;

endmodule
