`timescale 1ns / 1fs

module test_watchdog;

  logic ckl = 1'b0;
  logic ckr = 1'b0;
  logic rst_n = 1'b0;
  logic clock_lost;

  suwquad_watchdog dut (.ckl, .ckr, .rst_n, .clock_lost);

  // both clocks can stop at either level and restart at another period
  real ckl_period = 2.0;
  real ckr_period = 2.0;
  bit  ckl_running = 1'b1;
  bit  ckr_running = 1'b1;

  initial begin
    forever begin
      if (!ckl_running) @(posedge ckl_running);
      #(ckl_period / 2.0);
      if (ckl_running) ckl = ~ckl;
    end
  end

  initial begin
    #0.37;
    forever begin
      if (!ckr_running) @(posedge ckr_running);
      #(ckr_period / 2.0);
      if (ckr_running) ckr = ~ckr;
    end
  end

  // how the ckl side would see the flag
  logic [1:0] seen_sync = 2'b00;
  int         seen_cycles = 0;

  always @(posedge ckl) begin
    seen_sync <= {seen_sync[0], clock_lost};
    if (seen_sync[1]) seen_cycles <= seen_cycles + 1;
  end

  int ckr_cycles = 0;
  always @(posedge ckr) ckr_cycles++;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: clock_lost %0b", name, $time, clock_lost);
    end
  endtask

  int alarms = 0;
  always @(posedge clock_lost) alarms++;

  task automatic quiet(input string name, input real ckl_ns, input real ckr_ns, input int n);
    int earlier;
    ckl_period = ckl_ns;
    ckr_period = ckr_ns;
    earlier = alarms;
    repeat (n) @(posedge ckl);
    check({name, ": no alarm"}, alarms == earlier && !clock_lost);
  endtask

  task automatic stop_and_restart(input string name, input real ckl_ns, input real ckr_ns,
                                  input bit level, input real restart_ns);
    int stop_cycle, delay, lower;
    ckl_period = ckl_ns;
    ckr_period = ckr_ns;
    repeat (40) @(posedge ckl);
    if (level) @(posedge ckl); else @(negedge ckl);
    ckl_running = 1'b0;
    stop_cycle = ckr_cycles;
    repeat (200) begin
      @(posedge ckr);
      if (clock_lost) break;
    end
    delay = ckr_cycles - stop_cycle;
    lower = 64 - int'($ceil(8.0 * ckl_ns / ckr_ns)) - 1;
    $display("%s: clock_lost %0d ckr cycles after ckl stopped (accepted %0d to 67)", name, delay,
             lower);
    check({name, ": clock_lost within 64 ckr cycles and its heartbeat"},
          clock_lost && delay >= lower && delay <= 67);
    repeat (500) @(posedge ckr);
    check({name, ": clock_lost held while stopped"}, clock_lost);

    seen_cycles = 0;
    ckl_period = restart_ns;
    ckl_running = 1'b1;
    repeat (60) @(posedge ckl);
    check({name, ": cleared after the restart"}, !clock_lost);
    check({name, ": ckl side saw the flag for at least two cycles"}, seen_cycles >= 2);
  endtask

  initial begin
    #(5.0);
    check("low in reset", clock_lost == 1'b0);
    rst_n = 1'b1;

    // no false alarm, with ckr at the ckl rate and at both ends of its range
    quiet("ckr at the ckl rate", 2.0, 2.0, 5000);
    quiet("ckr at 1.6 GHz, ckl at 400 MHz", 2.5, 0.625, 5000);
    quiet("ckr at 125 MHz, ckl at 600 MHz", 1.6667, 8.0, 5000);
    quiet("ckr at 0.437 of ckl", 2.0, 4.571, 5000);

    stop_and_restart("ckl stops high, locked ring", 2.0, 2.0, 1'b1, 1.6667);
    stop_and_restart("ckl stops low, locked ring", 1.6667, 1.6667, 1'b0, 2.5);
    stop_and_restart("fast ring, slow ckl", 2.5, 0.625, 1'b1, 2.0);
    stop_and_restart("slow ring, fast ckl", 1.6667, 8.0, 1'b0, 2.0);

    // standby: the ring and ckr stop while ckl runs on
    ckl_period = 2.0;
    ckr_period = 2.0;
    repeat (100) @(posedge ckl);
    ckr_running = 1'b0;
    repeat (5000) @(posedge ckl);
    check("standby: no alarm with ckr stopped", !clock_lost);
    ckr_running = 1'b1;
    quiet("standby exit", 2.0, 2.0, 5000);

    // standby with the forwarded clock lost as well goes unseen until the ring restarts
    ckr_running = 1'b0;
    repeat (10) @(posedge ckl);
    ckl_running = 1'b0;
    #(10000.0);
    check("both stopped: no alarm", !clock_lost);
    ckr_running = 1'b1;
    repeat (80) @(posedge ckr);
    check("ring restarted without ckl: alarm", clock_lost);
    ckl_running = 1'b1;
    repeat (60) @(posedge ckl);
    check("both restarted: cleared", !clock_lost);

    // reset while lost
    ckl_running = 1'b0;
    repeat (100) @(posedge ckr);
    rst_n = 1'b0;
    #(1.0);
    check("reset clears the flag", !clock_lost);
    ckl_running = 1'b1;
    #(10.0);
    rst_n = 1'b1;
    quiet("after reset", 2.0, 2.0, 2000);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "watchdog test failed");
    $finish;
  end

endmodule
