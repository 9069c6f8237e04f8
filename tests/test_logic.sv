`timescale 1ns / 1fs

// forwarded clock, ring, prescaler and sampler around the logic's analog controls
module analog_model #(
  parameter real FORWARDED_GHZ = 2.0,
  parameter real MIDDLE_GHZ = 6.5,
  parameter real START_PHASE = 45.0,
  parameter real APERTURE = 3.0,
  parameter real SAMPLER_T0 = 27.3,
  parameter logic [15:0] SEED = 16'hace1
) (
  input  logic        run,
  input  logic [6:0]  band_t,
  input  logic [14:0] dac_u,
  input  logic [4:0]  dac_b,
  input  logic        skip,
  input  logic [2:0]  delay,
  input  logic [5:0]  offset,
  input  logic        short_inputs,
  input  logic        gate,
  input  logic        prst_n,
  output logic        ckl,
  output logic [2:0]  cnt,
  output logic        bb,
  output logic        qpol
);

  // The half lock range is 25 MHz and a fine trim step 0.35 degree. A coarse delay step is 11
  // fine steps in the sampler, against the 12 that the logic assumes.
  localparam real BAND_STEP = 1.19;
  localparam real HALF_RANGE_GHZ = 0.025;
  localparam real DEG_PER_STEP = 0.35;
  localparam real COARSE_TRUE = 11.0;
  localparam real STAGE_DELAY = 0.02;
  localparam real PI = 3.14159265358979;

  // the forwarded clock can be stopped and restarted at another rate
  real forwarded_ghz = FORWARDED_GHZ;
  bit  stopped = 1'b0;

  function automatic real frequency(input int band_value, input int code_value);
    return MIDDLE_GHZ / (BAND_STEP ** band_value) * (0.875 + 0.25 * code_value / 512.0);
  endfunction

  // code at which the ring runs free at the injection rate
  function automatic real right_code(input int band_value);
    return (2.0 * forwarded_ghz / frequency(band_value, 256) - 0.875) * 2048.0;
  endfunction

  int band, code;

  assign band = $countones(band_t);
  assign code = 32 * $countones(dac_u) + int'(dac_b);

  initial begin
    ckl = 1'b0;
    forever begin
      #(2.0 / forwarded_ghz);
      if (!stopped) ckl = ~ckl;
    end
  end

  // ring edges at the mean rate of the present ckl cycle, free running while ckl is stopped
  real  ring_ghz = 2.0 * FORWARDED_GHZ;
  logic ring = 1'b0;

  initial begin
    forever begin
      if (!run)
        @(posedge run);
      #(0.5 / ring_ghz);
      ring = ~ring;
    end
  end

  // prescaler, each stage toggling on the rising edge of the one before
  initial cnt = 3'd0;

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

  // Ring phase in degrees, the I crossing against the injection and positive later. An ungated
  // pulse pulls it towards the nearest crossing with the sine of its distance, so it locks at
  // asin(-error / half range). A gated cycle lets it run free.
  real         phase = START_PHASE;
  real         period, error_ghz, phase_start, offset_phase, noise, crossing, zero_applied;
  int          crossing_index;
  bit          rising = 1'b1;
  logic [15:0] lfsr = SEED;

  initial begin
    bb = 1'b0;
    qpol = 1'b0;
  end

  always @(negedge ckl) begin
    if (run) begin
      period = 4.0 / forwarded_ghz;
      error_ghz = frequency(band, code) - 2.0 * forwarded_ghz;
      phase_start = phase;
      for (int pulse = 0; pulse < 8; pulse++) begin
        offset_phase = phase - 180.0 * $floor(phase / 180.0 + 0.5);
        phase = phase - 360.0 * period / 8.0
                * (error_ghz + (skip ? 0.0 : HALF_RANGE_GHZ * $sin(offset_phase * PI / 180.0)));
      end
      ring_ghz = (8.0 - (phase - phase_start) / 360.0) / period;

      // sampler, with qpol 0 on a rising I crossing
      crossing_index = int'($floor(phase / 180.0 + 0.5));
      offset_phase = phase - 180.0 * real'(crossing_index);
      rising = (crossing_index % 2 == 0);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      noise = (real'(lfsr) / 65535.0 - 0.5) * 0.6;
      crossing = offset_phase / DEG_PER_STEP - APERTURE + COARSE_TRUE * real'(delay) + noise;
      zero_applied = rising ? SAMPLER_T0 - real'(offset) : real'(offset) - SAMPLER_T0;
      if (short_inputs)
        bb <= noise < SAMPLER_T0 - real'(offset);
      else
        bb <= rising ? crossing < zero_applied : crossing > zero_applied;
      qpol <= !rising;
    end
  end

endmodule

// one cold start from reset, with the start bit set and no presets
module cold_case #(
  parameter real FORWARDED_GHZ = 2.0,
  parameter bit  EXPECT_FAIL = 1'b0,
  parameter real START_PHASE = 45.0,
  parameter logic [15:0] SEED = 16'hace1,
  parameter int  ALLOWED_CYCLES = 2000,
  parameter int  LIMIT_CYCLES = 6000,
  parameter int  HOLD_CYCLES = 1500
) (
  output logic done,
  output logic pass
);

  logic        ckl, bb, qpol;
  logic        rst_n = 1'b0;
  logic [2:0]  cnt, delay;
  logic        run, skip, short_inputs, gate, prst_n, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b;
  logic [5:0]  offset;
  logic [7:0]  reg_rdata;

  suwquad_logic #(.CONTROL_RESET(4'b0011)) dut (
    .ckl, .cnt, .bb, .qpol, .det(1'b0), .rst_n, .standby(1'b0),
    .reg_addr(4'hc), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata,
    .run, .band_t, .dac_u, .dac_b, .pick_edge(), .skip, .delay, .offset, .short_inputs, .gate,
    .prst_n, .det_sel(), .chop(), .skew(), .duty_ip(), .duty_in(), .duty_qp(), .duty_qn(), .locked,
    .cal_fail, .clock_lost
  );

  analog_model #(.FORWARDED_GHZ(FORWARDED_GHZ), .START_PHASE(START_PHASE), .SEED(SEED)) model (
    .run, .band_t, .dac_u, .dac_b, .skip, .delay, .offset, .short_inputs, .gate, .prst_n,
    .ckl, .cnt, .bb, .qpol
  );

  // event stamps in ckl cycles from reset release
  int cycle = 0;
  int at_t0_start = -1, at_t0_done = -1, at_band_done = -1, at_cal_done = -1;
  int at_settled = -1, at_track_locked = -1, at_locked = -1, at_cal_fail = -1;
  int code_changes = 0, slips = 0, skip_misses = 0, lost_cycles = 0, unlocked_cycles = 0;
  int code_locked;
  logic qpol_locked;
  real right;

  initial begin
    done = 1'b0;
    pass = 1'b0;
    repeat (4) @(negedge ckl);
    rst_n = 1'b1;
    while (cycle < LIMIT_CYCLES) begin
      @(negedge ckl);
      cycle++;
      if (at_t0_start < 0 && dut.t0_start) at_t0_start = cycle;
      if (at_t0_done < 0 && dut.t0_done) at_t0_done = cycle;
      if (at_band_done < 0 && int'(dut.freqcal.state) == 4) at_band_done = cycle;
      if (at_cal_done < 0 && dut.cal_done) at_cal_done = cycle;
      if (at_settled < 0 && at_cal_done >= 0 && dut.settled) at_settled = cycle;
      if (at_track_locked < 0 && dut.track_locked) at_track_locked = cycle;
      if (at_cal_fail < 0 && cal_fail) at_cal_fail = cycle;
      if (dut.cal_busy && !skip) skip_misses++;
      if (clock_lost) lost_cycles++;
      if (at_locked < 0 && locked) begin
        at_locked = cycle;
        code_locked = model.code;
        qpol_locked = qpol;
      end else if (at_locked >= 0) begin
        if (model.code != code_locked) code_changes++;
        if (qpol != qpol_locked) slips++;
        if (!locked) unlocked_cycles++;
      end
      if (at_locked >= 0 && cycle >= at_locked + HOLD_CYCLES) break;
      if (EXPECT_FAIL && at_cal_fail >= 0 && cycle >= at_cal_fail + HOLD_CYCLES) break;
    end

    right = model.right_code(model.band);
    if (EXPECT_FAIL) begin
      pass = at_cal_fail >= 0 && at_locked < 0 && run && dut.sequencer.phase == 3'd3
             && (model.code == 0 || model.code == 511) && lost_cycles == 0 && skip_misses == 0;
      $display("%s %.2f GHz outside every band: cal_fail at %0d cycles, band %0d code %0d (right code %.0f), locked %0b",
               pass ? "pass" : "MISS", FORWARDED_GHZ, at_cal_fail, model.band, model.code, right,
               locked);
    end else begin
      pass = at_locked >= 0 && at_locked <= ALLOWED_CYCLES && code_changes == 0 && slips == 0
             && unlocked_cycles == 0 && at_cal_fail < 0 && lost_cycles == 0 && skip_misses == 0
             && real'(model.code) - right <= 1.0 && right - real'(model.code) <= 1.0
             && (dut.t0_found == 6'd27 || dut.t0_found == 6'd28);
      $display("%s %.1f GHz: ring start %0d, t0 %0d, band search %0d, DAC search %0d, zero settling %0d, pull-in %0d, qualification %0d, total %0d cycles; band %0d code %0d (right code %.1f), t0 %0d, %0d code changes and %0d slips in %0d cycles after lock",
               pass ? "pass" : "MISS", FORWARDED_GHZ, at_t0_start, at_t0_done - at_t0_start,
               at_band_done - at_t0_done, at_cal_done - at_band_done, at_settled - at_cal_done,
               at_track_locked - at_settled, at_locked - at_track_locked, at_locked, model.band,
               model.code, right, dut.t0_found, code_changes, slips, HOLD_CYCLES);
    end
    if (skip_misses != 0 || lost_cycles != 0)
      $display("  %0d calibration cycles without skip, %0d cycles with clock_lost", skip_misses,
               lost_cycles);
    done = 1'b1;
  end

endmodule

// a forwarded clock that stops after lock and comes back at another rate, with restart enabled
module clock_case #(
  parameter real FIRST_GHZ = 2.0,
  parameter real SECOND_GHZ = 2.4,
  parameter int  LIMIT_CYCLES = 3000
) (
  output logic done,
  output logic pass
);

  logic        ckl, bb, qpol;
  logic        rst_n = 1'b0;
  logic [2:0]  cnt, delay;
  logic        run, skip, short_inputs, gate, prst_n, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b;
  logic [5:0]  offset;
  logic [3:0]  reg_addr = 4'hc;
  logic [7:0]  reg_wdata = 8'd0, reg_rdata;
  logic        reg_we = 1'b0;

  suwquad_logic #(.CONTROL_RESET(4'b0011)) dut (
    .ckl, .cnt, .bb, .qpol, .det(1'b0), .rst_n, .standby(1'b0),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .run, .band_t, .dac_u, .dac_b, .pick_edge(), .skip, .delay, .offset, .short_inputs, .gate,
    .prst_n, .det_sel(), .chop(), .skew(), .duty_ip(), .duty_in(), .duty_qp(), .duty_qn(), .locked,
    .cal_fail, .clock_lost
  );

  analog_model #(.FORWARDED_GHZ(FIRST_GHZ)) model (
    .run, .band_t, .dac_u, .dac_b, .skip, .delay, .offset, .short_inputs, .gate, .prst_n,
    .ckl, .cnt, .bb, .qpol
  );

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    #0.01;
    data = reg_rdata;
  endtask

  int  first_lock = -1, relock = -1, cycle = 0;
  real stopped_at, lost_ns = -1.0;
  bit  lost_unlocked = 1'b0;
  string level;
  real right;
  logic [7:0] status_lost, status_cleared, t0_view, count_low, count_high, engines_view;

  initial begin
    done = 1'b0;
    pass = 1'b0;
    repeat (4) @(negedge ckl);
    rst_n = 1'b1;
    while (cycle < LIMIT_CYCLES && !locked) begin
      @(negedge ckl);
      cycle++;
    end
    first_lock = locked ? cycle : -1;

    // restart enabled, then the clock stops in the gap between two monitor windows
    write(4'hf, 8'h80);
    @(posedge dut.count_done);
    repeat (20) @(negedge ckl);
    model.stopped = 1'b1;
    stopped_at = $realtime;
    while ($realtime - stopped_at < 400.0) begin
      #0.1;
      if (lost_ns < 0.0 && clock_lost) begin
        lost_ns = $realtime - stopped_at;
        lost_unlocked = !locked;
      end
    end

    // back at the second rate
    model.forwarded_ghz = SECOND_GHZ;
    model.stopped = 1'b0;
    cycle = 0;
    repeat (20) @(negedge ckl);
    while (cycle < LIMIT_CYCLES && !locked) begin
      @(negedge ckl);
      cycle++;
    end
    relock = locked ? cycle + 20 : -1;
    right = model.right_code(model.band);

    read(4'hc, status_lost);
    write(4'hf, 8'h81);
    read(4'hf, t0_view);
    write(4'hf, 8'h82);
    read(4'hf, count_low);
    write(4'hf, 8'h83);
    read(4'hf, count_high);
    write(4'hf, 8'h84);
    read(4'hf, engines_view);
    write(4'hc, 8'h00);
    read(4'hc, status_cleared);

    level = lost_unlocked ? "low" : "high";
    pass = first_lock >= 0 && lost_ns > 0.0 && lost_unlocked && relock >= 0 && !clock_lost
           && real'(model.code) - right <= 1.0 && right - real'(model.code) <= 1.0
           && t0_view == {2'd0, dut.t0_found}
           && {count_high[4:0], count_low} >= 13'd1023 && {count_high[4:0], count_low} <= 13'd1025
           && engines_view == {1'b1, 1'b0, 3'd5, 3'(model.band)}
           && status_lost[7] && status_lost[0] && status_lost[2:1] == 2'b00
           && !status_cleared[7] && status_cleared[0];
    $display("%s clock stopped after lock at %.1f GHz and restarted at %.1f GHz: first lock at %0d cycles, clock_lost %.0f ns after the stop with locked %s, relocked %0d cycles after the restart, band %0d code %0d (right code %.1f), last count %0d, status %h then %h",
             pass ? "pass" : "MISS", FIRST_GHZ, SECOND_GHZ, first_lock, lost_ns,
             level, relock, model.band, model.code, right,
             {count_high[4:0], count_low}, status_lost, status_cleared);
    done = 1'b1;
  end

endmodule

module test_logic;

  // 1.6, 2.0 and 2.4 GHz, forwarded clocks above and below every band, and a stopped clock
  localparam int CASES = 6;
  localparam real CLOCKS[CASES-1] = '{1.6, 2.0, 2.4, 3.8, 0.8};
  localparam bit FAILS[CASES-1] = '{0, 0, 0, 1, 1};
  localparam real PHASES[CASES-1] = '{45.0, -135.0, 80.0, 45.0, 45.0};
  localparam logic [15:0] SEEDS[CASES-1] = '{16'hace1, 16'h3a5c, 16'h51f7, 16'hace1, 16'hace1};

  logic [CASES-1:0] done, pass;

  for (genvar i = 0; i < CASES - 1; i++) begin : starts
    cold_case #(
      .FORWARDED_GHZ(CLOCKS[i]), .EXPECT_FAIL(FAILS[i]), .START_PHASE(PHASES[i]), .SEED(SEEDS[i])
    ) start (
      .done(done[i]), .pass(pass[i])
    );
  end

  clock_case restart (.done(done[CASES-1]), .pass(pass[CASES-1]));

  initial begin
    wait (&done);
    $display("%0d passed, %0d failed", $countones(pass), CASES - $countones(pass));
    if (!(&pass))
      $fatal(1, "cold start test failed");
    $finish;
  end

endmodule

// the preset path against the top as it was before the engines, on the same inputs
module preset_case #(
  parameter real FORWARDED_GHZ = 2.4,
  parameter logic [2:0] BAND_RESET = 3'd2,
  parameter logic [8:0] CODE_RESET = 9'd352,
  parameter logic [5:0] T0_RESET = 6'd27,
  parameter logic [2:0] DELAY_RESET = 3'd3,
  parameter bit  FLIPPED = 1'b0,
  parameter real START_PHASE = 45.0,
  parameter int  CYCLES = 4000,
  parameter int  RESET_AT = 2500
) (
  output logic done,
  output logic pass
);

  logic        ckl, bb, qpol;
  logic        rst_n = 1'b0;
  logic [2:0]  cnt;
  logic [3:0]  reg_addr = 4'd0;

  localparam int WIDTH = 63;

  // The reference has one duty code a pair, a 2-bit select and a 5-bit skew, so the present
  // trims sit in vectors of their own and are held to the reference's at the mid codes.
  localparam logic [WIDTH-1:0] TRIM_BITS = {3'b000, 18'h3ffff, 42'd0};

  logic [WIDTH-1:0] present, reference;
  logic [7:0]       present_rdata, reference_rdata;
  logic [2:0]       present_select;
  logic [5:0]       present_skew;
  logic [4:0]       present_ip, present_in, present_qp, present_qn;
  logic [32:0]      present_trims, expected_trims;

  assign {present[59:45], present[43:42]} = 17'd0;
  assign present_trims = {present_select, present[44], present_skew, present_ip, present_in,
                          present_qp, present_qn};
  assign expected_trims = {1'b0, reference[43:42], reference[44], 6'(reference[49:45]) + 6'd16,
                           reference[54:50], reference[54:50], reference[59:55],
                           reference[59:55]};

  // addresses 7 to 9 hold other fields than the reference's, and nothing writes them here
  function automatic logic [7:0] expected_read(logic [3:0] address, logic [7:0] reference_read);
    case (address)
      4'h7: return 8'h00;
      4'h8: return 8'h10;
      4'h9: return 8'h31;
      default: return reference_read;
    endcase
  endfunction

  // run, band_t, dac_u, dac_b, pick_edge, skip, delay, offset, short_inputs, gate, prst_n, locked
  suwquad_logic #(
    .CONTROL_RESET(4'b1011), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .T0_RESET(T0_RESET), .DELAY_RESET(DELAY_RESET), .BB_ABOVE(!FLIPPED), .CODE_FASTER(!FLIPPED),
    .TRIM_RISING_EARLIER(!FLIPPED), .DELAY_LATER(!FLIPPED)
  ) dut (
    .ckl, .cnt, .bb, .qpol, .det(1'b0), .rst_n, .standby(1'b0),
    .reg_addr, .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(present_rdata),
    .run(present[0]), .band_t(present[7:1]), .dac_u(present[22:8]), .dac_b(present[27:23]),
    .pick_edge(present[28]), .skip(present[29]), .delay(present[32:30]),
    .offset(present[38:33]), .short_inputs(present[39]), .gate(present[40]),
    .prst_n(present[41]), .det_sel(present_select), .chop(present[44]), .skew(present_skew),
    .duty_ip(present_ip), .duty_in(present_in), .duty_qp(present_qp), .duty_qn(present_qn),
    .locked(present[60]), .cal_fail(present[61]), .clock_lost(present[62])
  );

  reference_logic #(
    .CONTROL_RESET(4'b1011), .BAND_RESET(BAND_RESET), .CODE_RESET(CODE_RESET),
    .T0_RESET(T0_RESET), .DELAY_RESET(DELAY_RESET), .BB_ABOVE(!FLIPPED), .CODE_FASTER(!FLIPPED),
    .TRIM_RISING_EARLIER(!FLIPPED), .DELAY_LATER(!FLIPPED)
  ) reference_top (
    .ckl, .cnt, .bb, .qpol, .det(1'b0), .rst_n, .standby(1'b0),
    .reg_addr, .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reference_rdata),
    .run(reference[0]), .band_t(reference[7:1]), .dac_u(reference[22:8]),
    .dac_b(reference[27:23]), .pick_edge(reference[28]), .skip(reference[29]),
    .delay(reference[32:30]), .offset(reference[38:33]), .short_inputs(reference[39]),
    .gate(reference[40]), .prst_n(reference[41]), .det_sel(reference[43:42]),
    .chop(reference[44]), .skew(reference[49:45]), .duty_i(reference[54:50]),
    .duty_q(reference[59:55]), .locked(reference[60]), .cal_fail(reference[61]),
    .clock_lost(reference[62])
  );

  // a flipped top runs against the unflipped model, so its loop hunts instead of locking
  analog_model #(.FORWARDED_GHZ(FORWARDED_GHZ), .START_PHASE(START_PHASE)) model (
    .run(present[0]), .band_t(present[7:1]), .dac_u(present[22:8]), .dac_b(present[27:23]),
    .skip(present[29]), .delay(present[32:30]), .offset(present[38:33]),
    .short_inputs(present[39]), .gate(present[40]), .prst_n(present[41]),
    .ckl, .cnt, .bb, .qpol
  );

  string sign_note = FLIPPED ? ", signs flipped" : "";
  int    cycle = 0, mismatches = 0, read_mismatches = 0, locked_at = -1, code_changes = 0;
  int    last_code;

  task automatic compare();
    if ((present & ~TRIM_BITS) !== (reference & ~TRIM_BITS) || present_trims !== expected_trims)
    begin
      mismatches++;
      if (mismatches <= 4)
        $display("  cycle %0d: outputs %h and trims %h, reference %h", cycle, present,
                 present_trims, reference);
    end
    if (present_rdata !== expected_read(reg_addr, reference_rdata)) begin
      read_mismatches++;
      if (read_mismatches <= 4)
        $display("  cycle %0d: address %0d reads %h, reference %h", cycle, reg_addr,
                 present_rdata, reference_rdata);
    end
  endtask

  initial begin
    done = 1'b0;
    pass = 1'b0;
    repeat (4) begin
      @(negedge ckl);
      compare();
    end
    rst_n = 1'b1;
    while (cycle < CYCLES) begin
      @(negedge ckl);
      cycle++;
      compare();
      if (locked_at < 0 && present[60]) locked_at = cycle;
      if (cycle > 1 && model.code != last_code) code_changes++;
      last_code = model.code;
      reg_addr = 4'(cycle);

      // reset in the middle of a ckl cycle, held for three cycles
      if (cycle == RESET_AT) begin
        #(1.0 / FORWARDED_GHZ);
        rst_n = 1'b0;
        #0.01;
        compare();
        repeat (3) @(negedge ckl);
        compare();
        rst_n = 1'b1;
      end
    end
    pass = mismatches == 0 && read_mismatches == 0;
    $display("%s preset path at %.1f GHz, band %0d code %0d t0 %0d delay %0d%s: %0d cycles, %0d output and %0d read mismatches, locked at %0d, %0d code changes",
             pass ? "pass" : "MISS", FORWARDED_GHZ, BAND_RESET, CODE_RESET, T0_RESET, DELAY_RESET,
             sign_note, cycle, mismatches, read_mismatches, locked_at, code_changes);
    done = 1'b1;
  end

endmodule

module test_preset;

  localparam int CASES = 4;
  localparam real CLOCKS[CASES] = '{2.4, 2.4, 1.6, 2.0};
  localparam logic [2:0] BANDS[CASES] = '{3'd2, 3'd2, 3'd4, 3'd3};
  localparam logic [8:0] CODES[CASES] = '{9'd352, 9'd346, 9'd232, 9'd334};
  localparam bit FLIPS[CASES] = '{0, 0, 0, 1};
  localparam real PHASES[CASES] = '{45.0, -135.0, 60.0, 45.0};

  logic [CASES-1:0] done, pass;

  for (genvar i = 0; i < CASES; i++) begin : starts
    preset_case #(
      .FORWARDED_GHZ(CLOCKS[i]), .BAND_RESET(BANDS[i]), .CODE_RESET(CODES[i]),
      .FLIPPED(FLIPS[i]), .START_PHASE(PHASES[i])
    ) start (
      .done(done[i]), .pass(pass[i])
    );
  end

  initial begin
    wait (&done);
    $display("%0d passed, %0d failed", $countones(pass), CASES - $countones(pass));
    if (!(&pass))
      $fatal(1, "preset path differs from the reference");
    $finish;
  end

endmodule
