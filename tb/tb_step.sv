`timescale 1ps / 1fs

// The preset codes are the logic's reset values, as in the transistor run's d_cosim library, so
// that tracking starts as reset ends and the register port stays idle. The parameters are
// integers because Verilator takes -G values as unsized numbers.
module tb_step #(
  parameter int CONTROL_RESET = 'b1011,
  parameter int BAND_RESET = 4,
  parameter int CODE_RESET = 256,
  parameter int T0_RESET = 32,
  parameter int DELAY_RESET = 3,
  parameter int LOCKED_RESET = 0
);

  // reset release of the transistor run's deck
  localparam real RELEASE_PS = 310.0;

  logic        ckin_p = 1'b0, ckin_n = 1'b1;
  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [7:0]  reg_wdata = 8'd0, reg_rdata;
  logic        ip, in, qp, qn, ckl, bb, qpol, det;
  logic [2:0]  cnt;
  logic        run, pick_edge, skip, short_inputs, gate, prst_n, chop, locked, cal_fail, clock_lost;
  logic [6:0]  band_t;
  logic [14:0] dac_u;
  logic [4:0]  dac_b, duty_ip, duty_in, duty_qp, duty_qn;
  logic [2:0]  delay, det_sel;
  logic [5:0]  offset, skew;

  suwquad_analog_model dut (
    .ckin_p, .ckin_n, .ip, .in, .qp, .qn, .ckl, .cnt, .bb, .qpol, .det, .run, .band_t, .dac_u,
    .dac_b, .pick_edge, .skip, .delay, .offset, .short_inputs, .gate, .prst_n, .det_sel, .chop,
    .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn, .rst_n, .standby(1'b0)
  );

  suwquad_logic #(
    .CONTROL_RESET(4'(CONTROL_RESET)), .BAND_RESET(3'(BAND_RESET)), .CODE_RESET(9'(CODE_RESET)),
    .T0_RESET(6'(T0_RESET)), .DELAY_RESET(3'(DELAY_RESET)), .LOCKED_RESET(1'(LOCKED_RESET))
  ) logic_top (
    .ckl, .cnt, .bb, .qpol, .det, .rst_n, .standby(1'b0), .reg_addr, .reg_wdata, .reg_we,
    .reg_rdata, .run, .band_t, .dac_u, .dac_b, .pick_edge, .skip, .delay, .offset,
    .short_inputs, .gate, .prst_n, .det_sel, .chop, .skew, .duty_ip, .duty_in, .duty_qp, .duty_qn,
    .locked, .cal_fail, .clock_lost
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

  // start of the transistor run
  string edges_path, trace_path;
  int    start_cycles;
  real   start_deg, stop_ns, injection_ghz;

  // The ring restarts so that its first kick falls where the transistor run's first pulse fell,
  // so that both pull in from the same phase. The dividers stay in reset over start_cycles
  // forwarded cycles, so that ckl rises first after the same clock edge in both runs. rst_n
  // starts high so that its fall resets flops that the simulator starts at zero.
  task automatic preset_start();
    dut.ring.restart_deg = start_deg - 180.0 * injection_ghz * 1.0e-3 * dut.ring.pulse_width_ps;
    rst_n = 1'b0;
    #(RELEASE_PS);
    repeat (start_cycles) @(negedge dut.ck);
    rst_n = 1'b1;
    register_writes();
  endtask

  // Optional writes to the lock zone (+dac_high) and pacing (+pacing) registers, in hex, once
  // the reset synchroniser has let go. The gatings before them use the reset values.
  task automatic register_writes();
    int value;
    repeat (3) @(negedge ckl);
    if ($value$plusargs("dac_high=%h", value))
      write_register(4'h3, 8'(value));
    if ($value$plusargs("pacing=%h", value))
      write_register(4'h6, 8'(value));
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ckl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ckl);
    reg_we = 1'b0;
  endtask

  initial begin
    int  fd;
    real value;

    if (!$value$plusargs("edges=%s", edges_path) || !$value$plusargs("trace=%s", trace_path)
        || !$value$plusargs("start_cycles=%d", start_cycles)
        || !$value$plusargs("start_deg=%f", start_deg) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "tb_step: +edges, +trace, +start_cycles, +start_deg and +stop_ns are required");
    if (start_cycles < 0 || stop_ns <= 0.0)
      $fatal(1, "tb_step: start %0d or stop %g out of range", start_cycles, stop_ns);

    fd = $fopen(edges_path, "r");
    if (fd == 0)
      $fatal(1, "tb_step: cannot open %s", edges_path);
    while ($fscanf(fd, "%f", value) == 1)
      crossings.push_back(value);
    $fclose(fd);
    if (crossings.size() < 16)
      $fatal(1, "tb_step: %0d crossings in %s", crossings.size(), edges_path);
    if (crossings[0] <= RELEASE_PS)
      $fatal(1, "tb_step: the first crossing at %.3f ps comes before reset ends", crossings[0]);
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
