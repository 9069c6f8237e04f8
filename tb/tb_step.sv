`timescale 1ps / 1fs

module tb_step;

  // registers
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] BAND = 4'h1;
  localparam logic [3:0] DAC_LOW = 4'h2;
  localparam logic [3:0] DAC_HIGH = 4'h3;
  localparam logic [3:0] T0 = 4'h4;
  localparam logic [3:0] STATUS = 4'hc;
  localparam logic [7:0] PRESET_START = 8'b0000_1011;

  logic        ckin_p = 1'b0, ckin_n = 1'b1;
  logic        rst_n = 1'b1, reg_we = 1'b0;
  logic [3:0]  reg_addr = STATUS;
  logic [7:0]  reg_wdata = 8'd0, reg_rdata;
  logic        ip, in, qp, qn, ckl, bb, qpol, det;
  logic [2:0]  cnt;
  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, skew, duty_i, duty_q;
  logic [2:0]  delay;
  logic [5:0]  offset;
  logic [1:0]  det_sel;

  suwquad_analog_model dut (
    .ckin_p, .ckin_n, .ip, .in, .qp, .qn, .ckl, .cnt, .bb, .qpol, .det, .run, .band_t, .dac_u,
    .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs, .gate, .prst_n, .det_sel, .chop,
    .skew, .duty_i, .duty_q, .rst_n, .standby(1'b0)
  );

  suwquad_logic logic_top (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby(1'b0), .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .run, .band_t, .dac_u, .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs,
    .gate, .prst_n, .det_sel, .chop, .skew, .duty_i, .duty_q, .locked, .cal_fail, .clock_lost
  );

  int code;

  assign code = 32 * $countones(dac_u) + int'(dac_b);

  // trace
  int trace_file = 0;
  int ip_edges;

  always @(posedge ip)
    if (trace_file != 0) begin
      $fdisplay(trace_file, "ip %.3f", $realtime);
      ip_edges++;
    end

  always @(dut.ring.kicked)
    if (trace_file != 0)
      $fdisplay(trace_file, "kick %.3f %0d", $realtime, dut.ring.last_fall);

  always @(skip)
    if (trace_file != 0)
      $fdisplay(trace_file, "skip %.3f %0d", $realtime, skip);

  always @(code or offset or delay or locked)
    if (trace_file != 0)
      $fdisplay(trace_file, "state %.3f %0d %0d %0d %0d", $realtime, code, offset, delay, locked);

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  // forwarded clock, crossing times in ps from the transistor run's edge list
  real crossings[$];

  task automatic drive_clock();
    foreach (crossings[i]) begin
      if (crossings[i] < $realtime)
        $fatal(1, "tb_step: crossing %0d at %.3f ps is out of order", i, crossings[i]);
      #(crossings[i] - $realtime);
      ckin_p = ~ckin_p;
      ckin_n = ~ckin_n;
    end
  endtask

  // settings of the transistor run in lock
  string edges_path, trace_path;
  int    band, preset_code, t0, delay_preset, start_cycles;
  real   lock_deg, stop_ns, injection_ghz;

  // The ring restarts so that its first kick falls at the position where the transistor run
  // held the pulse, which puts it in lock on the same I crossing. rst_n starts high so that
  // its fall resets flops that the simulator starts at zero.
  task automatic preset_start();
    rst_n = 1'b0;
    repeat (8 + start_cycles) @(posedge dut.ck);
    rst_n = 1'b1;
    repeat (4) @(posedge ckl);
    write_register(BAND, {1'b0, 3'(delay_preset), 1'b0, 3'(band)});
    write_register(DAC_LOW, 8'(preset_code));
    write_register(DAC_HIGH, {7'd0, 1'(preset_code >> 8)});
    write_register(T0, 8'(t0));
    dut.ring.restart_deg = lock_deg - 180.0 * injection_ghz * 1.0e-3 * dut.ring.pulse_width_ps;
    write_register(CONTROL, PRESET_START);
  endtask

  initial begin
    int  fd;
    real value;

    if (!$value$plusargs("edges=%s", edges_path) || !$value$plusargs("trace=%s", trace_path)
        || !$value$plusargs("band=%d", band) || !$value$plusargs("code=%d", preset_code)
        || !$value$plusargs("t0=%d", t0) || !$value$plusargs("delay=%d", delay_preset)
        || !$value$plusargs("start_cycles=%d", start_cycles)
        || !$value$plusargs("lock_deg=%f", lock_deg) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "tb_step: +edges, +trace, +band, +code, +t0, +delay, +start_cycles, %s",
             "+lock_deg and +stop_ns are required");
    if (band < 0 || band > 7 || preset_code < 0 || preset_code > 511 || t0 < 0 || t0 > 63
        || delay_preset < 0 || delay_preset > 7 || start_cycles < 0 || stop_ns <= 0.0)
      $fatal(1, "tb_step: band %0d, code %0d, t0 %0d, delay %0d, start %0d or stop %g out of range",
             band, preset_code, t0, delay_preset, start_cycles, stop_ns);

    fd = $fopen(edges_path, "r");
    if (fd == 0)
      $fatal(1, "tb_step: cannot open %s", edges_path);
    while ($fscanf(fd, "%f", value) == 1)
      crossings.push_back(value);
    $fclose(fd);
    if (crossings.size() < 16)
      $fatal(1, "tb_step: %0d crossings in %s", crossings.size(), edges_path);
    if (crossings[crossings.size() - 1] < stop_ns * 1.0e3)
      $fatal(1, "tb_step: the crossings end before %g ns", stop_ns);
    injection_ghz = 2.0e3 / (crossings[2] - crossings[0]);

    ip_edges = 0;
    trace_file = $fopen(trace_path, "w");
    if (trace_file == 0)
      $fatal(1, "tb_step: cannot write %s", trace_path);

    fork
      drive_clock();
      preset_start();
    join_none
    #(stop_ns * 1.0e3);

    $fclose(trace_file);
    trace_file = 0;
    $display("model_ip_edges = %0d", ip_edges);
    $display("model_kicks = %0d", dut.ring.kicks);
    $display("model_code_end = %0d", code);
    $display("tb_step done");
    $finish;
  end

endmodule
