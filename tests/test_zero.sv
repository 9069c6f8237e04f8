`timescale 1ns / 1ps

module test_zero;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              restart = 1'b1;
  logic [2:0]        delay_preset = 3'd3;
  logic              sample = 1'b0;
  logic              late;
  logic              refollow = 1'b0;
  // zero_limit counts pairs of trim steps: 12 holds the zero within +-24; the trim's reach is
  // wider than that unless a case narrows it
  logic [4:0]        zero_limit = 5'd12;
  logic signed [6:0] reach_low = -7'sd63;
  logic signed [6:0] reach_high = 7'sd63;
  logic [3:0]        coarse_fine = 4'd12;
  logic [5:0]        coarse_blank = 6'd4;
  logic [2:0]        acquire_reversals = 3'd4;

  logic signed [6:0] zero, zero_next;
  logic [2:0]        delay;
  logic              settled, following, pinned, zero_end;

  suwquad_zero dut (
    .clk, .rst_n, .restart, .delay_preset, .sample, .late, .refollow, .zero_limit, .reach_low,
    .reach_high, .coarse_fine,
    .coarse_blank, .acquire_reversals, .zero, .zero_next, .delay, .settled, .following, .pinned,
    .zero_end
  );

  always #1 clk = ~clk;

  // ring crossing in fine steps against the sampler, moved by coarse_worth a delay step
  bit  use_ring = 1'b0;
  bit  forced = 1'b0;
  real crossing = 0.0;
  real coarse_worth = 12.0;

  // The decision of a cycle is taken with the zero set at its opening edge, or with the zero of
  // lag cycles before, as a sampler whose decision is read late.
  int                lag = 0;
  logic signed [6:0] earlier[2];
  logic signed [6:0] seen;

  always @(posedge clk) begin
    earlier[1] <= earlier[0];
    earlier[0] <= zero;
  end

  assign seen = (lag == 0) ? zero : earlier[lag - 1];
  assign late = use_ring ? crossing + coarse_worth * (real'(delay) - 3.0) > real'(seen) : forced;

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

  function automatic bit unit_steps();
    for (int i = 1; i < trace.size(); i++)
      if (trace[i] - trace[i - 1] != 1 && trace[i - 1] - trace[i] != 1)
        return 0;
    return 1;
  endfunction

  // cycles until settled, or -1
  task automatic settle_within(input int n, output int taken);
    taken = -1;
    for (int i = 1; i <= n && taken < 0; i++) begin
      cycles(1);
      if (settled)
        taken = i;
    end
  endtask

  function automatic string listed();
    string text = "";
    foreach (trace[i])
      text = {text, $sformatf(" %0d", trace[i])};
    return text;
  endfunction

  int taken;
  logic [2:0] delay_seen;

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // acquisition from below: the step grows on the third move in a row and halves at reversals
    use_ring = 1'b1;
    crossing = 9.5;
    begin_run(3);
    check("restart clears the zero", zero == 0 && delay == 3'd3 && !settled);
    record(12);
    check("path from below 4 8 16 12 8 10 9 10 9 10 9", same('{4, 8, 16, 12, 8, 10, 9, 10, 9, 10, 9}));
    if (!same('{4, 8, 16, 12, 8, 10, 9, 10, 9, 10, 9}))
      $display("  path:%s", listed());

    // the same crossing from above
    crossing = -9.5;
    begin_run(3);
    record(12);
    check("path from above -4 -8 -16 -12 -8 -10 -9 -10 -9 -10 -9",
          same('{-4, -8, -16, -12, -8, -10, -9, -10, -9, -10, -9}));
    if (!same('{-4, -8, -16, -12, -8, -10, -9, -10, -9, -10, -9}))
      $display("  path:%s", listed());

    crossing = 9.5;
    begin_run(3);
    cycles(10);
    check("not settled before the fourth reversal at step 1", !settled);
    cycles(1);
    check("settled at the fourth reversal at step 1", settled);

    // settled: follows at step 1 and never grows
    crossing = 15.5;
    record(6);
    check("settled zero follows at step 1", unit_steps() && trace[5] == 15);
    if (!unit_steps())
      $display("  path:%s", listed());
    check("stays settled while following", settled && !following);

    // a code step makes the settled zero acquire again from a step of 4, which never grows
    crossing = -6.5;
    refollow = 1'b1;
    cycles(1);
    refollow = 1'b0;
    check("refollow keeps settled and raises following", settled && following && zero == 15);
    record(7);
    check("refollow path 11 7 3 -1 -5 -9 -7", same('{11, 7, 3, -1, -5, -9, -7}));
    if (!same('{11, 7, 3, -1, -5, -9, -7}))
      $display("  path:%s", listed());
    cycles(8);
    check("following ends on the crossing", !following && settled && (zero == -6 || zero == -7));

    // a far crossing inside the range is reached in a few samples
    crossing = 22.5;
    begin_run(3);
    record(5);
    check("far crossing path 4 8 16 24 20", same('{4, 8, 16, 24, 20}));
    if (!same('{4, 8, 16, 24, 20}))
      $display("  path:%s", listed());
    cycles(10);
    check("far crossing settled at 3", settled && delay == 3'd3 && (zero == 22 || zero == 23));

    // Decisions read two samples late: the step must not grow again on the crossing. From above,
    // the late decisions carry the zero past -limit, so it settles one coarse step up.
    lag = 2;
    crossing = 9.5;
    begin_run(3);
    settle_within(40, taken);
    check("two samples late: settled above", taken > 0 && delay == 3'd3 && zero >= 8 && zero <= 11);
    crossing = -9.5;
    begin_run(3);
    settle_within(60, taken);
    check("two samples late: settled below", taken > 0 && delay == 3'd4 && zero >= 1 && zero <= 4);
    lag = 0;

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

    // a step past the limit stops at the limit first, without a coarse step
    zero_limit = 5'd10;
    crossing = 19.5;
    begin_run(3);
    record(5);
    check("clamped path 4 8 16 20 16", same('{4, 8, 16, 20, 16}));
    if (!same('{4, 8, 16, 20, 16}))
      $display("  path:%s", listed());
    cycles(10);
    check("settled inside the limit with no coarse step", settled && delay == 3'd3
          && (zero == 19 || zero == 20));
    zero_limit = 5'd12;

    // past +limit the delay steps down and the zero moves back by coarse_fine
    crossing = 30.5;
    begin_run(3);
    cycles(4);
    check("zero reaches the limit", zero == 24 && delay == 3'd3);
    cycles(1);
    check("coarse step down", zero == 12 && delay == 3'd2 && !settled);
    cycles(4);
    check("blank holds the zero for 4 cycles", zero == 12 && delay == 3'd2);
    record(3);
    check("acquisition restarts with a step of 8 after the blank", same('{20, 16, 18}));
    if (!same('{20, 16, 18}))
      $display("  path:%s", listed());
    settle_within(12, taken);
    check("settles on the crossing after the coarse step", taken > 0 && delay == 3'd2
          && (zero == 18 || zero == 19));

    // past -limit the delay steps up
    crossing = -30.5;
    begin_run(3);
    cycles(5);
    check("coarse step up", zero == -12 && delay == 3'd4 && !settled);
    cycles(4);
    record(3);
    check("restart path after the step up -20 -16 -18", same('{-20, -16, -18}));
    if (!same('{-20, -16, -18}))
      $display("  path:%s", listed());
    settle_within(12, taken);
    check("settles after the coarse step up", taken > 0 && delay == 3'd4
          && (zero == -18 || zero == -19));

    // A coarse step worth 30 fine steps, against the 12 that coarse_fine assumes: the restart
    // still reaches the crossing, in either direction.
    coarse_worth = 30.0;
    crossing = 36.5;
    begin_run(3);
    cycles(5);
    check("step worth 30: coarse step down", delay == 3'd2 && zero == 12);
    settle_within(20, taken);
    check("step worth 30: settled once after the step down", taken > 0 && delay == 3'd2
          && (zero == 6 || zero == 7));
    crossing = -36.5;
    begin_run(3);
    cycles(5);
    check("step worth 30: coarse step up", delay == 3'd4 && zero == -12);
    settle_within(20, taken);
    check("step worth 30: settled once after the step up", taken > 0 && delay == 3'd4
          && (zero == -6 || zero == -7));
    coarse_worth = 12.0;

    // two coarse steps, then settled
    crossing = -41.5;
    begin_run(3);
    delay_seen = delay;
    settle_within(60, taken);
    check("two coarse steps up then settled", taken > 0 && delay == 3'd5
          && (zero == -17 || zero == -18));

    // a blank of its own length
    coarse_blank = 6'd8;
    crossing = 30.5;
    begin_run(3);
    cycles(5);
    check("coarse step with a longer blank", zero == 12 && delay == 3'd2);
    cycles(8);
    check("longer blank holds 8 cycles", zero == 12);
    cycles(1);
    check("longer blank ends after 8 cycles", zero == 20);
    coarse_blank = 6'd4;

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
    check("pinned clears when the zero moves back", !pinned && zero_end && zero < 24);
    cycles(3);
    check("end flag stays set while the zero moves back", zero_end && zero < 20);
    begin_run(7);
    check("restart clears the end flag", !zero_end && delay == 3'd7);
    cycles(40);
    check("early at delay 7 holds at -limit", zero == -24 && delay == 3'd7 && zero_end && pinned);

    // a lower limit
    zero_limit = 5'd5;
    forced = 1'b1;
    begin_run(3);
    cycles(2);
    check("lower limit not reached", zero == 8 && delay == 3'd3);
    cycles(1);
    check("lower limit holds the zero at the limit", zero == 10 && delay == 3'd3);
    cycles(1);
    check("lower limit steps the delay", zero == -2 && delay == 3'd2);
    zero_limit = 5'd12;

    // The trim's reach on the present crossing limits the zero before zero_limit does: with a
    // reach of 15 upward the zero is held at 15 and then steps the delay; with a wide limit and
    // reach the zero runs past 31.
    reach_high = 7'sd15;
    forced = 1'b1;
    begin_run(3);
    cycles(3);
    check("upward reach holds the zero at 15", zero == 15 && delay == 3'd3);
    cycles(1);
    check("upward reach steps the delay", zero == 3 && delay == 3'd2);
    forced = 1'b0;
    reach_high = 7'sd63;
    reach_low = -7'sd9;
    forced = 1'b0;
    begin_run(3);
    cycles(3);
    check("downward reach holds the zero at -9", zero == -9 && delay == 3'd3);
    cycles(1);
    check("downward reach steps the delay", zero == 3 && delay == 3'd4);
    reach_low = -7'sd63;
    zero_limit = 5'd31;
    crossing = 45.5;
    use_ring = 1'b1;
    begin_run(3);
    settle_within(40, taken);
    check("a zero of 45 inside the reach settles at delay 3", taken > 0 && delay == 3'd3
          && (zero == 45 || zero == 46));
    zero_limit = 5'd12;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "zero loop test failed");
    $finish;
  end

endmodule
