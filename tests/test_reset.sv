`timescale 1ns / 1ps

module test_reset;

  logic        ckl = 1'b0;
  logic        rst_n;
  logic [2:0]  cnt = 3'd0;
  logic        bb = 1'b0, qpol = 1'b0, det = 1'b0, standby = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;

  logic [7:0]  reg_rdata;
  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, skew, duty_i, duty_q;
  logic [5:0]  offset;
  logic [2:0]  delay;
  logic [1:0]  det_sel;

  suwquad_logic dut (.*);

  // a second copy that starts tracking from its presets as soon as reset is released
  logic [7:0]  preset_rdata;
  logic [62:0] preset_outputs;

  suwquad_logic #(.CONTROL_RESET(4'b1011)) preset (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(preset_rdata),
    .run(preset_outputs[0]), .band_t(preset_outputs[7:1]), .dac_u(preset_outputs[22:8]),
    .dac_b(preset_outputs[27:23]), .pick_edge(preset_outputs[28]), .skip(preset_outputs[29]),
    .delay(preset_outputs[32:30]), .offset(preset_outputs[38:33]),
    .short_inputs(preset_outputs[39]), .gate(preset_outputs[40]), .prst_n(preset_outputs[41]),
    .det_sel(preset_outputs[43:42]), .chop(preset_outputs[44]), .skew(preset_outputs[49:45]),
    .duty_i(preset_outputs[54:50]), .duty_q(preset_outputs[59:55]),
    .locked(preset_outputs[60]), .cal_fail(preset_outputs[61]),
    .clock_lost(preset_outputs[62])
  );

  // a third copy that starts the cold-start engines as soon as reset is released
  logic [7:0]  cold_rdata;
  logic [62:0] cold_outputs;

  suwquad_logic #(.CONTROL_RESET(4'b0011)) cold (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(cold_rdata),
    .run(cold_outputs[0]), .band_t(cold_outputs[7:1]), .dac_u(cold_outputs[22:8]),
    .dac_b(cold_outputs[27:23]), .pick_edge(cold_outputs[28]), .skip(cold_outputs[29]),
    .delay(cold_outputs[32:30]), .offset(cold_outputs[38:33]),
    .short_inputs(cold_outputs[39]), .gate(cold_outputs[40]), .prst_n(cold_outputs[41]),
    .det_sel(cold_outputs[43:42]), .chop(cold_outputs[44]), .skew(cold_outputs[49:45]),
    .duty_i(cold_outputs[54:50]), .duty_q(cold_outputs[59:55]),
    .locked(cold_outputs[60]), .cal_fail(cold_outputs[61]),
    .clock_lost(cold_outputs[62])
  );

  // the preset copy sees toggling decisions, so its zero loop and gating run
  always @(negedge ckl) begin
    bb <= ~bb;
    qpol <= 1'b0;
  end

  always #0.833 ckl = ~ckl;

  int failed = 0;
  int passed = 0;

  task automatic check_known(input string when);
    logic [84:0] outputs;
    outputs = {reg_rdata, run, band_t, dac_u, dac_b, pick_edge, skip, delay, offset, short_inputs, gate,
               prst_n, det_sel, chop, skew, duty_i, duty_q, locked, cal_fail, clock_lost};
    // Each vector is checked on its own, because Icarus 13 reported an unknown in their
    // concatenation while no bit of it was x or z.
    if ($isunknown(outputs) || $isunknown(preset_rdata) || $isunknown(preset_outputs)
        || $isunknown(cold_rdata) || $isunknown(cold_outputs)) begin
      failed++;
      $display("FAIL unknown output %s: %b", when, outputs);
    end else begin
      passed++;
    end
  endtask

  // register reads after reset, and after writing ff to each writable address
  logic [7:0] reset_values[16] = '{8'h00, 8'h34, 8'h00, 8'h97, 8'h20, 8'h45, 8'h85, 8'h30,
                                   8'h70, 8'h10, 8'h9f, 8'h1c, 8'h00, 8'h00, 8'h31, 8'h00};
  logic [7:0] written[12] = '{8'h0f, 8'h77, 8'hff, 8'hff, 8'h3f, 8'hff, 8'hff, 8'hff, 8'hff,
                              8'h1f, 8'hff, 8'hff};

  // reset falls from unknown at power-up, before the first clock edge
  initial begin
    rst_n = 1'b0;
    #0.1;
    check_known("while reset is held, before any clock");
    repeat (2) @(negedge ckl);
    check_known("while reset is held");
    rst_n = 1'b1;
    repeat (4) @(negedge ckl);
    check_known("after release");
    repeat (200) @(negedge ckl);
    check_known("after 200 cycles");
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      check_known($sformatf("reading address %0d", address));
      if (reg_rdata != reset_values[address]) begin
        failed++;
        $display("FAIL address %0d reads %h after reset, not %h", address, reg_rdata,
                 reset_values[address]);
      end
    end

    // write and read back every writable field
    for (int address = 0; address < 12; address++) begin
      @(negedge ckl);
      reg_addr = 4'(address);
      reg_wdata = 8'hff;
      reg_we = 1'b1;
      @(negedge ckl);
      reg_we = 1'b0;
      #0.1;
      if (reg_rdata != written[address]) begin
        failed++;
        $display("FAIL address %0d reads %h after writing ff, not %h", address, reg_rdata,
                 written[address]);
      end
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "unknown outputs or wrong registers after reset");
    $finish;
  end

endmodule
