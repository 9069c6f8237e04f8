`timescale 1ns / 1fs

// ring and prescaler, frequency linear in the code within each band
module ring_model #(
  parameter real STAGE_DELAY = 0.02
) (
  input  logic       gate,
  input  logic       prst_n,
  input  logic [2:0] band,
  input  logic [8:0] code,
  output logic [2:0] cnt
);

  real middle = 4.0;
  real band_step = 1.19;
  real forced = 0.0;
  bit  running = 1'b1;
  logic ring = 1'b0;

  function automatic real frequency(input int band_value, input int code_value);
    return middle / (band_step ** band_value) * (0.875 + 0.25 * code_value / 512.0);
  endfunction

  initial begin
    cnt = 3'd0;
    #($urandom_range(1000) * 0.001);
    forever begin
      if (!running)
        @(posedge running);
      #(0.5 / ((forced > 0.0) ? forced : frequency(int'(band), int'(code))));
      ring = ~ring;
    end
  end

  always @(posedge ring)
    if (gate && prst_n) begin
      #(STAGE_DELAY);
      if (prst_n) cnt[0] = ~cnt[0];
    end

  always @(posedge cnt[0])
    if (prst_n) begin
      #(STAGE_DELAY);
      if (prst_n) cnt[1] = ~cnt[1];
    end

  always @(posedge cnt[1])
    if (prst_n) begin
      #(STAGE_DELAY);
      if (prst_n) cnt[2] = ~cnt[2];
    end

  always @(negedge prst_n)
    cnt = 3'd0;

endmodule

module test_freqcal;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         period = 2.0;

  always begin
    #(period / 2.0);
    clk = ~clk;
  end

  // count engine, shared between the testbench and the calibration
  logic        direct_start = 1'b0;
  logic [7:0]  direct_window = 8'd16;
  logic        count_start, count_done, count_busy, gate, prst_n;
  logic [7:0]  count_window;
  logic [12:0] count;
  logic [2:0]  cnt;

  logic        cal_start = 1'b0;
  logic        cal_count_start, skip, busy, done, cal_fail;
  logic [7:0]  cal_window;
  logic [2:0]  band;
  logic [8:0]  code;
  logic [12:0] last_count;

  assign count_start = direct_start | cal_count_start;
  assign count_window = cal_count_start ? cal_window : direct_window;

  suwquad_count counter (
    .clk, .rst_n, .start(count_start), .window(count_window), .cnt,
    .gate, .prst_n, .busy(count_busy), .done(count_done), .count
  );

  suwquad_freqcal dut (
    .clk, .rst_n, .start(cal_start), .count_done, .count,
    .count_start(cal_count_start), .count_window(cal_window), .skip, .band, .code, .busy,
    .done, .cal_fail, .last_count
  );

  ring_model ring (.gate, .prst_n, .band, .code, .cnt);

  int passed = 0;
  int failed = 0;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: band %0d code %0d count %0d cal_fail %0b", name, band, code,
               last_count, cal_fail);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  // gate and skip watch, one record per window
  int gate_cycles = 0;
  int clear_cycles = 0;
  int skip_misses = 0;
  int windows = 0;
  int last_gate_cycles = 0;
  int last_clear_cycles = 0;
  int shut_cycles = 0;
  int last_shut_cycles = 0;
  bit in_window = 1'b0;
  logic cleared = 1'b0;

  always @(posedge clk) begin
    cleared <= !prst_n;
    if (!prst_n) begin
      in_window <= 1'b1;
      clear_cycles <= cleared ? clear_cycles + 1 : 1;
      gate_cycles <= 0;
      shut_cycles <= 0;
    end else if (in_window && count_done) begin
      in_window <= 1'b0;
      windows <= windows + 1;
      last_gate_cycles <= gate_cycles;
      last_clear_cycles <= clear_cycles;
      last_shut_cycles <= shut_cycles;
      clear_cycles <= 0;
    end else if (in_window && gate) begin
      gate_cycles <= gate_cycles + 1;
    end else if (in_window) begin
      shut_cycles <= shut_cycles + 1;
    end
    if (in_window && busy && !skip)
      skip_misses <= skip_misses + 1;
  end

  task automatic measure(input int window, output int value);
    @(negedge clk);
    direct_window = 8'(window);
    direct_start = 1'b1;
    @(negedge clk);
    direct_start = 1'b0;
    @(posedge count_done);
    @(negedge clk);
    value = int'(count);
    @(negedge clk);
  endtask

  task automatic window_case(input string name, input real ring_ghz, input real ckl_ghz,
                             input int window);
    int value;
    real expected;
    bit ok = 1'b1;
    bit timing = 1'b1;
    ring.forced = ring_ghz;
    period = 1.0 / ckl_ghz;
    cycles(4);
    expected = ring_ghz / ckl_ghz * window;
    for (int i = 0; i < 8; i++) begin
      measure(window, value);
      if (magnitude(real'(value) - expected) > 1.0) begin
        ok = 1'b0;
        $display("%s: count %0d", name, value);
      end
      if (last_gate_cycles != window || last_clear_cycles != 1 || last_shut_cycles != 3)
        timing = 1'b0;
    end
    check($sformatf("%s: count within one of %.2f", name, expected), ok);
    check($sformatf("%s: clear 1, shut 1, open %0d, shut 2 before the read", name, window),
          timing);
    ring.forced = 0.0;
  endtask

  // behavioural answer for one target
  function automatic real ideal_code(input int band_value, input real target);
    return (target / (ring.middle / (ring.band_step ** band_value)) - 0.875) * 512.0 / 0.25;
  endfunction

  real period_values[3] = '{2.5, 2.0, 1.6667};
  int  band_cycles, dac_cycles;
  int worst_band_cycles = 0;
  int worst_dac_cycles = 0;

  task automatic calibrate();
    int cycle = 0;
    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    band_cycles = 0;
    while (!done) begin
      @(negedge clk);
      cycle++;
      if (band_cycles == 0 && int'(dut.state) == 4)
        band_cycles = cycle + 1;
    end
    dac_cycles = cycle + 1 - band_cycles;
    if (band_cycles > worst_band_cycles) worst_band_cycles = band_cycles;
    if (dac_cycles > worst_dac_cycles) worst_dac_cycles = dac_cycles;
    cycles(2);
  endtask

  // one target: the kept band must be the nearer middle unless the two are within 1.5%,
  // and the code must sit within 2 LSB of the best code of that band
  int dac_misses = 0;
  int band_misses = 0;
  real worst_error = 0.0;

  task automatic target_case(input string name, input real middle, input bit quiet);
    real target, best, error, nearer_distance, distance;
    int nearer;
    ring.middle = middle;
    target = 8.0 / period;
    calibrate();

    nearer = 0;
    nearer_distance = 1.0e9;
    for (int b = 0; b < 8; b++) begin
      distance = magnitude($ln(ring.frequency(b, 256) / target));
      if (distance < nearer_distance) begin
        nearer_distance = distance;
        nearer = b;
      end
    end
    distance = magnitude($ln(ring.frequency(int'(band), 256) / target));

    best = ideal_code(int'(band), target);
    if (best < 0.0) best = 0.0;
    if (best > 511.0) best = 511.0;
    error = magnitude(real'(code) - $floor(best + 0.5));
    if (error > worst_error) worst_error = error;

    if (!(int'(band) == nearer || distance - nearer_distance < 0.015)) band_misses++;
    if (error > 2.0) dac_misses++;
    if (!quiet || int'(band) != nearer && distance - nearer_distance >= 0.015 || error > 2.0 ||
        cal_fail)
      $display("%s: band %0d (nearer %0d) code %0d best %.1f count %0d cal_fail %0b, %0d + %0d cycles",
               name, band, nearer, code, best, last_count, cal_fail, band_cycles, dac_cycles);
    check({name, ": no cal_fail"}, !cal_fail);
    check({name, ": nearer band"}, int'(band) == nearer || distance - nearer_distance < 0.015);
    check({name, ": code within 2 LSB"}, error <= 2.0);
  endtask

  initial begin
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    // window counts and timing
    check("free running between windows", gate && prst_n && !count_busy);
    window_case("exactly 8 per cycle", 4.0, 0.5, 16);
    window_case("7.3 per cycle", 3.65, 0.5, 100);
    window_case("fastest ring at 400 MHz", 13.0, 0.4, 128);
    window_case("slowest ring at 600 MHz", 2.2, 0.6, 16);
    window_case("one cycle window", 4.8, 0.6, 1);

    period = 2.0;
    ring.forced = 0.0;

    // top of band 0, code near 500
    target_case("top of band 0", 4.0 / (0.875 + 0.25 * 500 / 512.0), 1'b0);
    check("top of band 0: band 0", band == 3'd0);

    // 3% either side of band 4's middle
    target_case("3% above band 4 middle", 4.0 * (1.19 ** 4) * 1.03, 1'b0);
    check("3% above: band 4", band == 3'd4);
    target_case("3% below band 4 middle", 4.0 * (1.19 ** 4) * 0.97, 1'b0);
    check("3% below: band 4", band == 3'd4);

    // above every band: band 0 at full scale is still slow
    ring.middle = 4.0 / 1.2;
    calibrate();
    $display("above every band: band %0d code %0d count %0d cal_fail %0b, %0d + %0d cycles",
             band, code, last_count, cal_fail, band_cycles, dac_cycles);
    check("above every band: cal_fail, band 0, code 511",
          cal_fail && band == 3'd0 && code == 9'd511);

    // below every band: band 7 at zero is still fast
    ring.middle = 4.0 * (1.19 ** 7) / 0.8;
    calibrate();
    $display("below every band: band %0d code %0d count %0d cal_fail %0b, %0d + %0d cycles",
             band, code, last_count, cal_fail, band_cycles, dac_cycles);
    check("below every band: cal_fail, band 7, code 0", cal_fail && band == 3'd7 && code == 9'd0);

    // just inside the ends: reachable at the end codes
    target_case("band 0 at code 509", 4.0 / (0.875 + 0.25 * 509 / 512.0), 1'b0);
    target_case("band 7 at code 2", 4.0 * (1.19 ** 7) / (0.875 + 0.25 * 2 / 512.0), 1'b0);

    // sweep from the top of band 0 to the bottom of band 7, at three logic clocks
    foreach (period_values[p]) begin
      period = period_values[p];
      for (int i = 0; i <= 80; i++) begin
        real top, bottom, middle;
        top = 8.0 / period / (0.875 + 0.25 * 500 / 512.0);
        bottom = 8.0 / period * (1.19 ** 7) / (0.875 + 0.25 * 12 / 512.0);
        middle = top * ((bottom / top) ** (i / 80.0));
        target_case($sformatf("sweep %.3f ns %0d", period, i), middle, 1'b1);
      end
    end
    $display("sweep: %0d band misses, %0d code misses, worst code error %.0f LSB",
             band_misses, dac_misses, worst_error);
    $display("longest band search %0d cycles, longest DAC search %0d cycles",
             worst_band_cycles, worst_dac_cycles);
    check("skip high through every calibration window", skip_misses == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "frequency calibration test failed");
    $finish;
  end

endmodule
