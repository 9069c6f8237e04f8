`timescale 1ns / 1ps

module test_spacing;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       det = 1'b0;
  logic [5:0] settle = 6'd8;
  logic [2:0] det_sel;
  logic       chop, busy, done;
  logic [4:0] duty_ip, duty_in, duty_qp, duty_qn;
  logic [5:0] skew;

  suwquad_spacing dut (
    .clk, .rst_n, .start, .det, .settle, .det_sel, .chop, .duty_ip, .duty_in, .duty_qp, .duty_qn,
    .skew, .busy, .done
  );

  always #1 clk = ~clk;

  // Detector: each mode measures its code against a threshold in codes, with an offset in codes
  // for each chop state. A decision taken before the codes have stood for the settle count reads
  // the wrong sign, so an early decision spoils the result.
  real threshold[6];
  real offset[6][2];

  logic [4:0] codes[4];
  assign codes = '{duty_ip, duty_in, duty_qp, duty_qn};

  logic [31:0] state, last_state;
  int          age = 0;

  assign state = {det_sel, chop, duty_ip, duty_in, duty_qp, duty_qn, skew, 1'b0};

  // chop high measures the inverted quantity, with its own offset
  function automatic bit raw_decision();
    real code, measured;
    int  mode;
    mode = int'(det_sel[2] ? {2'b10, det_sel[0]} : det_sel);
    code = (mode >= 4) ? real'(skew) : real'(codes[mode]);
    measured = code - threshold[mode];
    return chop ? (-measured + offset[mode][1] > 0.0) : (measured + offset[mode][0] > 0.0);
  endfunction

  // age in cycles of the outputs at each falling edge, where det is set for the next rising edge
  bit spoiled = 1'b0;

  always @(negedge clk) begin
    age = (state != last_state) ? 0 : age + 1;
    last_state = state;
    spoiled = busy && age < int'((settle == 6'd0) ? 6'd1 : settle) - 1;
    det <= spoiled ? !raw_decision() : raw_decision();
  end

  // every decision is logged with its mode and chop, and the codes that must not move
  int          decisions = 0, early = 0;
  logic [3:0]  order[$];
  int          moved = 0;

  always @(posedge clk)
    if (busy && dut.timer == 6'd1) begin
      decisions++;
      early += int'(spoiled);
      if (dut.position == 3'd0)
        order.push_back({det_sel, chop});
    end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Codes that a search ends on, the last one that does not read above. With the chop low that
  // is the highest code at or below its edge, and with it high the highest code below it.
  function automatic int clamped(int code, int top);
    return (code < 0) ? 0 : (code > top) ? top : code;
  endfunction

  function automatic int search_low(int mode, int top);
    return clamped(int'($floor(threshold[mode] - offset[mode][0])), top);
  endfunction

  function automatic int search_high(int mode, int top);
    return clamped(int'($ceil(threshold[mode] + offset[mode][1])) - 1, top);
  endfunction

  // the searches' mean plus half a step, to the nearest code and a tie to the even one
  function automatic int nearest_even(real value);
    int below = int'($floor(value));
    if (value - real'(below) == 0.5)
      return below + (below % 2);
    return int'($floor(value + 0.5));
  endfunction

  function automatic int expected_duty(int mode);
    return clamped(nearest_even(real'(search_low(mode, 31) + search_high(mode, 31)) / 2.0 + 0.5),
                   31);
  endfunction

  function automatic int expected_skew();
    return clamped(nearest_even(real'(search_low(4, 63) + search_high(4, 63) + search_low(5, 63)
                                      + search_high(5, 63)) / 4.0 + 0.5), 63);
  endfunction

  bit skew_started;

  task automatic calibrate(input string name, input logic [5:0] settle_value, input real span,
                           input real offset_span);
    int    cycle = 0, expected_cycles;
    logic  [4:0] kept[4];
    string where;
    settle = settle_value;
    for (int mode = 0; mode < 6; mode++) begin
      threshold[mode] = ((mode >= 4) ? 32.0 : 16.0) + span * ($urandom_range(2000) / 1000.0 - 1.0);
      for (int state = 0; state < 2; state++)
        offset[mode][state] = offset_span * ($urandom_range(2000) / 1000.0 - 1.0);
    end
    decisions = 0;
    early = 0;
    moved = 0;
    skew_started = 1'b0;
    order.delete();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check({name, ": busy after start"}, busy && !done);

    // a second start while busy is ignored
    repeat (20) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    while (busy && cycle < 10000) begin
      @(negedge clk);
      cycle++;
      if (det_sel[2] && !skew_started) begin
        skew_started = 1'b1;
        kept = codes;
      end
      if (det_sel[2] && codes != kept)
        moved++;
    end
    expected_cycles = 64 * int'((settle_value == 6'd0) ? 6'd1 : settle_value);
    check($sformatf("%s: done after %0d cycles, expected %0d", name, cycle + 21, expected_cycles),
          done && !busy && cycle + 21 == expected_cycles);
    check($sformatf("%s: %0d decisions, %0d of them early", name, decisions, early),
          decisions == 64 && early == 0);
    check($sformatf("%s: left at det_sel %0d chop %b", name, det_sel, chop),
          det_sel == 3'd5 && chop);
    where = "";
    foreach (order[i])
      where = {where, $sformatf(" %0d%0d", order[i][3:1], order[i][0])};
    check($sformatf("%s: searches ended in mode and chop%s", name, where),
          where == " 00 01 10 11 20 21 30 31 40 41 50 51");
    check($sformatf("%s: duty codes moved %0d times during the skew search", name, moved),
          moved == 0);

    for (int mode = 0; mode < 4; mode++)
      check($sformatf("%s: duty %0d code %0d, expected %0d (threshold %.2f, offsets %.2f %.2f)",
                      name, mode, codes[mode], expected_duty(mode), threshold[mode],
                      offset[mode][0], offset[mode][1]),
            int'(codes[mode]) == expected_duty(mode));
    check($sformatf("%s: skew %0d, expected %0d (thresholds %.2f %.2f)", name, skew,
                    expected_skew(), threshold[4], threshold[5]),
          int'(skew) == expected_skew());

    // within one code of the mean edge where the offsets of the two chop states agree
    if (offset_span == 0.0)
      for (int mode = 0; mode < 4; mode++)
        check($sformatf("%s: duty %0d code %0d against threshold %.2f", name, mode, codes[mode],
                        threshold[mode]),
              threshold[mode] < 0.0 || threshold[mode] > 31.0
              || (real'(codes[mode]) - threshold[mode] <= 1.0
                  && threshold[mode] - real'(codes[mode]) <= 1.0));
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("reset values", det_sel == 3'd0 && !chop && duty_ip == 5'd16 && duty_in == 5'd16
          && duty_qp == 5'd16 && duty_qn == 5'd16 && skew == 6'd32 && !busy && !done);

    calibrate("no offsets", 6'd8, 12.0, 0.0);
    for (int trial = 0; trial < 8; trial++)
      calibrate($sformatf("trial %0d", trial), 6'(3 + trial), 12.0, 3.0);
    calibrate("settle 0 acts as 1", 6'd0, 10.0, 2.0);
    calibrate("thresholds past the ends", 6'd4, 40.0, 0.0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "phase-spacing calibration test failed");
    $finish;
  end

endmodule
