`timescale 1ns / 1ps

module test_reset;

  logic        ckl = 1'b0;
  logic        rst_n;
  logic [2:0]  cnt = 3'd0;
  logic        bb = 1'b0, det = 1'b0, standby = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;

  logic [7:0]  reg_rdata;
  logic        run, pick_edge, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, skew, duty_i, duty_q;
  logic [5:0]  offset;
  logic [1:0]  det_sel;

  suwquad_logic dut (.*);

  always #0.833 ckl = ~ckl;

  int failed = 0;
  int passed = 0;

  task automatic check_known(input string when);
    logic [80:0] outputs;
    outputs = {reg_rdata, run, band_t, dac_u, dac_b, pick_edge, offset, short_inputs, gate,
               prst_n, det_sel, chop, skew, duty_i, duty_q, locked, cal_fail, clock_lost};
    if ($isunknown(outputs)) begin
      failed++;
      $display("FAIL unknown output %s: %b", when, outputs);
    end else begin
      passed++;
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
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      check_known($sformatf("reading address %0d", address));
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
