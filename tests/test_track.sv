`timescale 1ns / 1ps

module test_track;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       enable = 1'b0;
  logic       bb = 1'b0;
  logic [8:0] preset = 9'd256;
  logic [5:0] zero = 6'd32;
  logic [3:0] half_width = 4'd2;
  logic [3:0] margin = 4'd4;

  logic [8:0] code;
  logic [5:0] offset;
  logic       locked, frozen, end_code;

  suwquad_track dut (
    .clk, .rst_n, .load, .preset, .enable, .bb, .zero, .half_width, .margin,
    .code, .offset, .locked, .frozen, .end_code
  );

  always #1 clk = ~clk;

  // sampler: forced decisions, or a ring lag in trim steps that each code step
  // reduces by gain
  bit use_phase = 1'b0;
  bit forced = 1'b0;
  int lag = 0;
  int gain = 1;
  int base = 256;

  always @(negedge clk) begin
    if (use_phase)
      bb <= (lag - gain * (int'(code) - base)) > (int'(offset) - int'(zero));
    else
      bb <= forced;
  end

  int changes = 0;
  logic [8:0] previous = 9'd0;
  always @(negedge clk) begin
    if (code != previous)
      changes++;
    previous = code;
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: code %0d offset %0d locked %0b frozen %0b end %0b", name,
               $time, code, offset, locked, frozen, end_code);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic start(input int code_value);
    enable = 1'b0;
    preset = 9'(code_value);
    load = 1'b1;
    cycles(1);
    load = 1'b0;
    enable = 1'b1;
    previous = code;
    changes = 0;
  endtask

  bit seen_upper, seen_lower, seen_other;

  task automatic watch_offsets(input int n, input int upper, input int lower);
    seen_upper = 0;
    seen_lower = 0;
    seen_other = 0;
    repeat (n) begin
      @(negedge clk);
      if (int'(offset) == upper) seen_upper = 1;
      else if (int'(offset) == lower) seen_lower = 1;
      else seen_other = 1;
    end
  endtask

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // persistent late steps up every 24 cycles
    forced = 1'b1;
    start(256);
    cycles(23);
    check("no step before 16 blank and 4 pairs", code == 9'd256);
    cycles(1);
    check("first step up", code == 9'd257);
    cycles(72);
    check("three more steps up", code == 9'd260);

    // early decisions inside the blanking after a step are ignored
    forced = 1'b0;
    cycles(16);
    forced = 1'b1;
    cycles(8);
    check("blanked decisions ignored", code == 9'd261 && !frozen);

    // persistent early steps down
    forced = 1'b0;
    start(256);
    cycles(96);
    check("four steps down", code == 9'd252);

    // inside the zone the code holds and lock is set after 16 pairs
    use_phase = 1'b1;
    lag = 0;
    gain = 1;
    base = 256;
    start(256);
    watch_offsets(16, 34, 30);
    check("offset alternates at zero +- d", seen_upper && seen_lower && !seen_other);
    cycles(31);
    check("not locked before 16 pairs", !locked);
    cycles(1);
    check("locked after 16 pairs", locked);
    cycles(1000);
    check("code holds inside the zone", code == 9'd256 && changes == 0 && locked);

    // once locked a step needs 16 pairs
    use_phase = 1'b0;
    forced = 1'b1;
    cycles(31);
    check("locked: no step after 15 pairs", code == 9'd256);
    cycles(1);
    check("locked: step after 16 pairs", code == 9'd257);

    // a step wider than the zone reverses at once and freezes
    use_phase = 1'b1;
    lag = 3;
    gain = 6;
    base = 256;
    start(256);
    cycles(24);
    check("step toward the zone", code == 9'd257);
    cycles(24);
    check("quick reversal freezes", frozen && code == 9'd257);
    watch_offsets(16, 38, 26);
    check("frozen offset at zero +- (d + w)", seen_upper && seen_lower && !seen_other);
    cycles(4000);
    check("frozen code holds", code == 9'd257 && changes == 1 && frozen);
    check("frozen hold sets locked", locked);

    // drift past the wide zone releases the freeze with one step
    lag = 13;
    cycles(31);
    check("still frozen after 15 wide pairs", frozen && code == 9'd257);
    cycles(1);
    check("released by 16 wide pairs", !frozen && code == 9'd258);
    cycles(2000);
    check("holds after release", code == 9'd258 && !frozen);

    // slow reversals are followed both ways
    lag = 0;
    gain = 1;
    base = 256;
    start(256);
    lag = 5;
    cycles(2000);
    check("drift up followed", code == 9'd259 && !frozen);
    lag = -2;
    cycles(4000);
    check("drift down followed after a long hold", code == 9'd255 && !frozen);

    // end codes saturate and flag loss of lock
    use_phase = 1'b0;
    forced = 1'b1;
    start(509);
    cycles(48);
    check("reaches 511", code == 9'd511 && end_code);
    cycles(500);
    check("saturates at 511", code == 9'd511);
    forced = 1'b0;
    start(2);
    check("end flag cleared by load", !end_code);
    cycles(48);
    check("reaches 0", code == 9'd0 && end_code);
    cycles(500);
    check("saturates at 0", code == 9'd0);

    // trim saturates at its own ends
    zero = 6'd62;
    half_width = 4'd4;
    use_phase = 1'b1;
    lag = 0;
    start(256);
    watch_offsets(16, 63, 58);
    check("trim clipped at 63", seen_upper && seen_lower && !seen_other);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tracking filter test failed");
    $finish;
  end

endmodule
