`timescale 1ns / 1ps

module test_zero;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              restart = 1'b1;
  logic [2:0]        delay_preset = 3'd3;
  logic              sample = 1'b0;
  logic              late;
  logic              refollow = 1'b0;
  logic [4:0]        zero_limit = 5'd24;
  logic [3:0]        coarse_fine = 4'd12;
  logic [5:0]        coarse_blank = 6'd16;
  logic [2:0]        acquire_reversals = 3'd4;

  logic signed [5:0] zero, zero_next;
  logic [2:0]        delay;
  logic              settled, following, pinned, zero_end;

  suwquad_zero dut (
    .clk, .rst_n, .restart, .delay_preset, .sample, .late, .refollow, .zero_limit, .coarse_fine,
    .coarse_blank, .acquire_reversals, .zero, .zero_next, .delay, .settled, .following, .pinned,
    .zero_end
  );

  always #1 clk = ~clk;

  // ring crossing in fine steps against the sampler, moved by coarse_fine a delay step
  bit  use_ring = 1'b0;
  bit  forced = 1'b0;
  real crossing = 0.0;

  // the decision of a cycle is taken with the zero set at its opening edge
  assign late = use_ring ? crossing + 12.0 * (real'(delay) - 3.0) > real'(zero) : forced;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: zero %0d delay %0d settled %0b end %0b", name, $time, zero, delay,
               settled, zero_end);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic begin_run(input int preset);
    sample = 1'b0;
    restart = 1'b1;
    delay_preset = 3'(preset);
    cycles(1);
    restart = 1'b0;
    sample = 1'b1;
  endtask

  int trace[$];

  task automatic record(input int n);
    trace.delete();
    repeat (n) begin
      @(negedge clk);
      trace.push_back(int'(zero));
    end
  endtask

  function automatic bit same(input int expected[]);
    if (trace.size() < expected.size())
      return 0;
    foreach (expected[i])
      if (trace[i] != expected[i])
        return 0;
    return 1;
  endfunction

  function automatic string listed();
    string text = "";
    foreach (trace[i])
      text = {text, $sformatf(" %0d", trace[i])};
    return text;
  endfunction

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // acquisition: steps of 4, halved at each reversal, settled at the fourth reversal at step 1
    use_ring = 1'b1;
    crossing = 9.5;
    begin_run(3);
    check("restart clears the zero", zero == 0 && delay == 3'd3 && !settled);
    record(12);
    check("acquisition path 4 8 12 10 8 9 10 9 10 9", same('{4, 8, 12, 10, 8, 9, 10, 9, 10, 9}));
    if (!same('{4, 8, 12, 10, 8, 9, 10, 9, 10, 9}))
      $display("  path:%s", listed());
    begin_run(3);
    cycles(10);
    check("not settled before the fourth reversal at step 1", !settled);
    cycles(1);
    check("settled at the fourth reversal at step 1", settled);

    // settled: follows at step 1
    crossing = 13.5;
    record(4);
    check("settled zero follows at step 1", same('{11, 12, 13, 14}));
    check("stays settled while following", settled && !following);

    // a code step makes the settled zero follow with steps of 4 again
    crossing = 21.5;
    refollow = 1'b1;
    cycles(1);
    refollow = 1'b0;
    check("refollow keeps settled and raises following", settled && following && zero == 14);
    record(8);
    check("refollow path 18 22 20 21 22 21 22 21", same('{18, 22, 20, 21, 22, 21, 22, 21}));
    if (!same('{18, 22, 20, 21, 22, 21, 22, 21}))
      $display("  path:%s", listed());
    check("following until four reversals at step 1", following);
    cycles(1);
    check("following ends at the fourth reversal", !following && settled && zero == 22);
    crossing = 9.5;
    cycles(40);

    // fewer reversals when the register asks for them
    acquire_reversals = 3'd2;
    crossing = 9.5;
    begin_run(3);
    cycles(8);
    check("two reversals: not settled at the first", !settled);
    cycles(1);
    check("two reversals: settled at the second", settled);
    acquire_reversals = 3'd4;

    // samples held off are ignored
    begin_run(3);
    sample = 1'b0;
    cycles(10);
    check("no sample, no move", zero == 0 && !settled);

    // past +Z_LIMIT the delay steps down and the zero moves back by the coarse step
    crossing = 30.5;
    begin_run(3);
    cycles(6);
    check("zero reaches the limit", zero == 24 && delay == 3'd3);
    cycles(1);
    check("coarse step down", zero == 12 && delay == 3'd2 && !settled);
    cycles(16);
    check("blank holds the zero for 16 cycles", zero == 12 && delay == 3'd2);
    record(12);
    check("acquisition restarts with a step of 4 after the blank", trace[0] == 16);
    cycles(30);
    check("settles on the crossing after the coarse step", settled && (zero == 18 || zero == 19));

    // past -Z_LIMIT the delay steps up
    crossing = -41.5;
    begin_run(3);
    cycles(7);
    check("coarse step up", zero == -12 && delay == 3'd4);
    cycles(200);
    check("two coarse steps up then settled", delay == 3'd5 && settled
          && (zero == -17 || zero == -18));

    // a blank of its own length
    coarse_blank = 6'd8;
    crossing = 30.5;
    begin_run(3);
    cycles(7);
    check("coarse step with a short blank", zero == 12 && delay == 3'd2);
    cycles(8);
    check("short blank holds 8 cycles", zero == 12);
    cycles(1);
    check("short blank ends after 8 cycles", zero == 16);
    coarse_blank = 6'd16;

    // limits of the coarse range
    use_ring = 1'b0;
    forced = 1'b1;
    begin_run(0);
    cycles(40);
    check("late at delay 0 holds at +limit", zero == 24 && delay == 3'd0 && zero_end && pinned);
    refollow = 1'b1;
    cycles(1);
    refollow = 1'b0;
    cycles(1);
    check("a pinned zero does not follow", pinned && !following);
    forced = 1'b0;
    cycles(1);
    check("pinned clears when the zero moves back", !pinned && zero_end);
    cycles(3);
    check("end flag stays set while the zero moves back", zero_end && zero == 16);
    begin_run(7);
    check("restart clears the end flag", !zero_end && delay == 3'd7);
    cycles(40);
    check("early at delay 7 holds at -limit", zero == -24 && delay == 3'd7 && zero_end && pinned);

    // a lower limit
    zero_limit = 5'd10;
    forced = 1'b1;
    begin_run(3);
    cycles(2);
    check("lower limit reached", zero == 8 && delay == 3'd3);
    cycles(1);
    check("lower limit steps the delay", zero == -4 && delay == 3'd2);
    zero_limit = 5'd24;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "zero loop test failed");
    $finish;
  end

endmodule
