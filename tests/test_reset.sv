`timescale 1ns / 1ps

module test_reset;

  logic        ckl = 1'b0;
  logic        rst_n;
  logic [2:0]  cnt = 3'd0;
  logic        bb = 1'b0, qpol = 1'b0, det, standby = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;

  logic [7:0]  reg_rdata;
  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, duty_ip, duty_in, duty_qp, duty_qn;
  logic [5:0]  offset, skew;
  logic [2:0]  delay, det_sel;

  suwquad_logic dut (.*);

  // det follows the chop, so every search of a calibration ends at its top code
  assign det = chop;

  // a second copy that starts tracking from its presets as soon as reset is released
  logic [7:0]  preset_rdata;
  logic [74:0] preset_outputs;

  suwquad_logic #(.CONTROL_RESET(4'b1011)) preset (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(preset_rdata),
    .run(preset_outputs[0]), .band_t(preset_outputs[7:1]), .dac_u(preset_outputs[22:8]),
    .dac_b(preset_outputs[27:23]), .pick_edge(preset_outputs[28]), .skip(preset_outputs[29]),
    .delay(preset_outputs[32:30]), .offset(preset_outputs[38:33]),
    .short_inputs(preset_outputs[39]), .gate(preset_outputs[40]), .prst_n(preset_outputs[41]),
    .det_sel(preset_outputs[44:42]), .chop(preset_outputs[45]), .skew(preset_outputs[51:46]),
    .duty_ip(preset_outputs[56:52]), .duty_in(preset_outputs[61:57]), .duty_qp(preset_outputs[66:62]),
    .duty_qn(preset_outputs[71:67]), .locked(preset_outputs[72]), .cal_fail(preset_outputs[73]),
    .clock_lost(preset_outputs[74])
  );

  // a third copy that starts the cold-start engines as soon as reset is released
  logic [7:0]  cold_rdata;
  logic [74:0] cold_outputs;

  suwquad_logic #(.CONTROL_RESET(4'b0011)) cold (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(cold_rdata),
    .run(cold_outputs[0]), .band_t(cold_outputs[7:1]), .dac_u(cold_outputs[22:8]),
    .dac_b(cold_outputs[27:23]), .pick_edge(cold_outputs[28]), .skip(cold_outputs[29]),
    .delay(cold_outputs[32:30]), .offset(cold_outputs[38:33]),
    .short_inputs(cold_outputs[39]), .gate(cold_outputs[40]), .prst_n(cold_outputs[41]),
    .det_sel(cold_outputs[44:42]), .chop(cold_outputs[45]), .skew(cold_outputs[51:46]),
    .duty_ip(cold_outputs[56:52]), .duty_in(cold_outputs[61:57]), .duty_qp(cold_outputs[66:62]),
    .duty_qn(cold_outputs[71:67]), .locked(cold_outputs[72]), .cal_fail(cold_outputs[73]),
    .clock_lost(cold_outputs[74])
  );

  // a fourth copy that starts from its presets in the locked state
  logic [7:0]  locked_rdata;
  logic [74:0] locked_outputs;

  suwquad_logic #(.CONTROL_RESET(4'b1011), .LOCKED_RESET(1'b1)) preset_locked (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata(locked_rdata),
    .run(locked_outputs[0]), .band_t(locked_outputs[7:1]), .dac_u(locked_outputs[22:8]),
    .dac_b(locked_outputs[27:23]), .pick_edge(locked_outputs[28]), .skip(locked_outputs[29]),
    .delay(locked_outputs[32:30]), .offset(locked_outputs[38:33]),
    .short_inputs(locked_outputs[39]), .gate(locked_outputs[40]), .prst_n(locked_outputs[41]),
    .det_sel(locked_outputs[44:42]), .chop(locked_outputs[45]), .skew(locked_outputs[51:46]),
    .duty_ip(locked_outputs[56:52]), .duty_in(locked_outputs[61:57]),
    .duty_qp(locked_outputs[66:62]), .duty_qn(locked_outputs[71:67]),
    .locked(locked_outputs[72]), .cal_fail(locked_outputs[73]), .clock_lost(locked_outputs[74])
  );

  // its gatings: every lock_period (8) cycles, each half a cycle long (4 pulses)
  int  locked_gatings = 0;
  real locked_skip_rose = 0.0, locked_skip_longest = 0.0, locked_skip_shortest = 1.0e9;

  always @(locked_outputs[29])
    if (rst_n && locked_outputs[29]) begin
      locked_gatings++;
      locked_skip_rose = $realtime;
    end else if (rst_n && locked_gatings > 0) begin
      if ($realtime - locked_skip_rose > locked_skip_longest)
        locked_skip_longest = $realtime - locked_skip_rose;
      if ($realtime - locked_skip_rose < locked_skip_shortest)
        locked_skip_shortest = $realtime - locked_skip_rose;
    end

  // the preset copy sees toggling decisions, so its zero loop and gating run
  always @(negedge ckl) begin
    bb <= ~bb;
    qpol <= 1'b0;
  end

  always #0.833 ckl = ~ckl;

  int failed = 0;
  int passed = 0;

  task automatic check_known(input string when);
    logic [82:0] outputs;
    outputs = {reg_rdata, run, band_t, dac_u, dac_b, pick_edge, skip, delay, offset, short_inputs, gate,
               prst_n, det_sel, chop, skew, duty_ip, duty_in, duty_qp, duty_qn, locked, cal_fail,
               clock_lost};
    // Each vector is checked on its own, because Icarus 13 reported an unknown in their
    // concatenation while no bit of it was x or z.
    if ($isunknown(outputs) || $isunknown(preset_rdata) || $isunknown(preset_outputs)
        || $isunknown(cold_rdata) || $isunknown(cold_outputs) || $isunknown(locked_rdata)
        || $isunknown(locked_outputs)) begin
      failed++;
      $display("FAIL unknown output %s: %b", when, outputs);
    end else begin
      passed++;
    end
  endtask

  // register reads after reset, and after writing ff to each writable address
  logic [7:0] reset_values[16] = '{8'h00, 8'h34, 8'h00, 8'h97, 8'h20, 8'h45, 8'h85, 8'h00,
                                   8'h10, 8'h31, 8'h9f, 8'h1c, 8'h00, 8'h00, 8'h31, 8'h00};

  // ff at address 7 requests a calibration, so it reads busy, and select 7 reads 0 at address 8
  logic [7:0] written[12] = '{8'h0f, 8'h77, 8'hff, 8'hff, 8'h3f, 8'hff, 8'hff, 8'h6f, 8'h00,
                              8'h77, 8'hff, 8'hff};

  // the four duty codes and the skew after the calibration, and a settle count of 42
  logic [7:0] calibrated[6] = '{8'h1f, 8'h1f, 8'h1f, 8'h1f, 8'h3f, 8'h2a};

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
    #0.1;
  endtask

  task automatic expect_read(input logic [3:0] address, input logic [7:0] expected,
                             input string when);
    reg_addr = address;
    #0.1;
    if (reg_rdata != expected) begin
      failed++;
      $display("FAIL address %0d reads %h %s, not %h", address, reg_rdata, when, expected);
    end
  endtask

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
    if (!locked_outputs[72] || preset_outputs[72]) begin
      failed++;
      $display("FAIL locked %b with the locked preset and %b without it after release",
               locked_outputs[72], preset_outputs[72]);
    end
    repeat (200) @(negedge ckl);
    check_known("after 200 cycles");
    if (!locked_outputs[72] || locked_gatings < 24 || locked_gatings > 26
        || locked_skip_shortest < 0.8 || locked_skip_longest > 0.87) begin
      failed++;
      $display("FAIL the locked preset: locked %b, %0d gatings in 204 cycles, skip high %.3f to %.3f ns",
               locked_outputs[72], locked_gatings, locked_skip_shortest, locked_skip_longest);
    end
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

    // the calibration that address 7 requested, then manual values and back
    reg_addr = 4'h7;
    #0.1;
    for (int cycle = 0; cycle < 2000 && reg_rdata[6]; cycle++) begin
      @(negedge ckl);
      reg_addr = 4'h7;
      #0.1;
    end
    expect_read(4'h7, 8'haf, "after the calibration");
    check_known("after the calibration");
    if ({det_sel, chop} != 4'b1011) begin
      failed++;
      $display("FAIL det_sel %0d chop %b after the calibration, not 5 and 1", det_sel, chop);
    end
    for (int select = 0; select < 6; select++) begin
      write_register(4'h7, 8'(select));
      if (select == 5)
        write_register(4'h8, 8'h2a);
      expect_read(4'h8, calibrated[select], $sformatf("with select %0d after the calibration",
                                                      select));
      write_register(4'h7, 8'h08 | 8'(select));
      write_register(4'h8, 8'hea);
      expect_read(4'h8, (select == 4 || select == 5) ? 8'h2a : 8'h0a,
                  $sformatf("with select %0d and manual values", select));
    end
    if ({duty_ip, duty_in, duty_qp, duty_qn, skew} != {5'd10, 5'd10, 5'd10, 5'd10, 6'd42}) begin
      failed++;
      $display("FAIL manual codes %0d %0d %0d %0d and skew %0d, not 10 and 42", duty_ip, duty_in,
               duty_qp, duty_qn, skew);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "unknown outputs or wrong registers after reset");
    $finish;
  end

endmodule
