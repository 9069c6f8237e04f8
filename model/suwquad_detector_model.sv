`timescale 1ps / 1fs

module suwquad_detector_model #(
  parameter real TAU_PS = 1000.0,
  parameter real VDD = 0.7
) (
  input  logic       ip,
  input  logic       in,
  input  logic       qp,
  input  logic       qn,
  input  logic [2:0] det_sel,
  input  logic       chop,
  input  logic       rst_n,
  output real        difference
);

  real tau_ps;

  // Offsets of each mode and chop state, in percent of the duty that the filter sees and added
  // to it, so that 1% is 1.8 degrees in a quadrature mode. Testbenches may overwrite them.
  real offset_pct[6][2];

  // two equal RC sections, solved exactly for the input held since the last event
  real drive, stage1, stage2, last_ps;

  initial begin
    tau_ps = suwquad_model_file::scalar("detector_tau_ps", TAU_PS);
    if (tau_ps <= 0.0)
      $fatal(1, "detector model: time constant must be positive");
    for (int mode = 0; mode < 6; mode++)
      for (int state = 0; state < 2; state++)
        offset_pct[mode][state] = suwquad_model_file::scalar(
            $sformatf("detector_offset_mode%0d_chop%0d_pct", mode, state), 0.0);
    drive = -VDD;
    stage1 = 0.0;
    stage2 = 0.0;
    last_ps = 0.0;
    difference = 0.0;
  end

  // modes 0 to 3 the duty of ip, in, qp and qn, 4 ip xor qp, 5 in xor qn, 6 and 7 as 4 and 5
  logic [2:0] mode;
  logic       x, y, selected;

  assign mode = det_sel[2] ? {2'b10, det_sel[0]} : det_sel;

  always_comb
    case (mode)
      3'd0: x = ip;
      3'd1: x = in;
      3'd2: x = qp;
      3'd3: x = qn;
      3'd4: x = ip;
      default: x = in;
    endcase

  assign y = (mode == 3'd4) ? qp : (mode == 3'd5) ? qn : 1'b0;

  // the chop inverts the operand ahead of the xor
  assign selected = (x ^ chop) ^ y;

  real elapsed, decay, offset_v;

  always @(selected or mode or chop) begin
    elapsed = ($realtime - last_ps) / tau_ps;
    decay = $exp(-elapsed);
    stage2 = drive + ((stage2 - drive) + (stage1 - drive) * elapsed) * decay;
    stage1 = drive + (stage1 - drive) * decay;
    last_ps = $realtime;
    drive = VDD * (selected ? 1.0 : -1.0);
    offset_v = 2.0 * VDD * 0.01 * offset_pct[mode][chop];
    difference = stage2 + offset_v;
  end

  always @(det_sel or chop or rst_n)
    if (rst_n)
      assert (!$isunknown({det_sel, chop}))
        else $error("detector model: det_sel or chop unknown after reset");

  always @(ip or in or qp or qn or rst_n)
    if (rst_n)
      assert (!$isunknown({ip, in, qp, qn}))
        else $error("detector model: an output clock is unknown after reset");

endmodule
