`timescale 1ns / 1ps

module test_t0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       bb = 1'b0;
  logic       short_inputs, busy, done;
  logic [5:0] offset, t0;

  suwquad_t0 dut (.clk, .rst_n, .start, .bb, .short_inputs, .offset, .t0, .busy, .done);

  always #1 clk = ~clk;

  // sampler: with its inputs shorted bb is 1 while the trim code lies below the split,
  // and decisions are random until the short has been on for two cycles
  real split = 32.0;
  real sigma = 0.0;
  int  shorted = 0;

  // twelve uniform draws make a unit normal closely enough
  function automatic real normal();
    real sum = -6.0;
    for (int i = 0; i < 12; i++)
      sum += $urandom_range(1000) / 1000.0;
    return sum;
  endfunction

  always @(posedge clk)
    shorted <= short_inputs ? shorted + 1 : 0;

  always @(negedge clk) begin
    if (shorted < 2)
      bb <= 1'($urandom);
    else
      bb <= (real'(offset) < split + sigma * normal());
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: t0 %0d offset %0d short %0b", name, t0, offset, short_inputs);
    end
  endtask

  int longest = 0;

  task automatic calibrate(input string name, input real split_value, input real sigma_value,
                           input real tolerance);
    int cycle = 0;
    bit short_held = 1'b1;
    split = split_value;
    sigma = sigma_value;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) begin
      @(negedge clk);
      cycle++;
      if (!done && !short_inputs) short_held = 1'b0;
    end
    if (cycle + 1 > longest) longest = cycle + 1;
    $display("%s: split %.2f sigma %.2f, t0 %0d after %0d cycles", name, split_value,
             sigma_value, t0, cycle + 1);
    check({name, ": short_inputs held while busy"}, short_held);
    check({name, ": t0 near the split"}, (real'(t0) - split_value) <= tolerance && (split_value - real'(t0)) <= tolerance);
    @(negedge clk);
    check({name, ": short released, offset at t0"}, !short_inputs && offset == t0 && !busy);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    check("reset value", t0 == 6'd32 && offset == 6'd32 && !short_inputs);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    calibrate("middle", 37.4, 0.0, 1.0);
    calibrate("half step", 12.5, 0.0, 0.5);
    calibrate("bottom", 0.3, 0.0, 1.0);
    calibrate("below the range", -4.0, 0.0, 4.0);
    check("below the range: t0 0", t0 == 6'd0);
    calibrate("top", 62.6, 0.0, 1.0);
    calibrate("above the range", 70.0, 0.0, 7.0);
    check("above the range: t0 63", t0 == 6'd63);
    calibrate("noise 0.5", 20.2, 0.5, 1.0);
    calibrate("noise 1.0", 45.8, 1.0, 1.0);
    calibrate("noise 1.0 at a carry", 31.7, 1.0, 1.0);
    for (int i = 0; i < 20; i++)
      calibrate($sformatf("noise 0.7 seed %0d", i), 3.0 + 2.9 * i, 0.7, 1.0);
    check("within 60 cycles", longest <= 60);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "t0 test failed");
    $finish;
  end

endmodule
