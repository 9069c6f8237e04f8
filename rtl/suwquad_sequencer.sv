module suwquad_sequencer #(
  parameter bit START_TRACKING = 1'b0,
  parameter int RING_START_CYCLES = 64,
  parameter int COUNT_BITS = 13,
  parameter logic [7:0] MONITOR_WINDOW = 8'd128,
  parameter int MONITOR_GAP = 512
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  restart_enable,
  input  logic                  clock_lost,
  input  logic                  t0_done,
  input  logic                  cal_done,
  input  logic                  cal_fail,
  input  logic                  zero_settled,
  input  logic                  track_locked,
  input  logic                  end_code,
  input  logic                  beat,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  run,
  output logic                  t0_start,
  output logic                  cal_start,
  output logic                  track_start,
  output logic                  track_enable,
  output logic                  count_start,
  output logic [7:0]            count_window,
  output logic                  locked,
  output logic                  lock_lost,
  output logic                  correct,
  output logic                  correct_faster,
  output logic [5:0]            correct_size,
  output logic [2:0]            phase
);

  localparam int TIMER_BITS = $clog2(((RING_START_CYCLES > MONITOR_GAP) ? RING_START_CYCLES : MONITOR_GAP) + 1);
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'({MONITOR_WINDOW, 3'b000});

  typedef enum logic [2:0] {RING_START, T0, CALIBRATE, FAILED, TRACK, LOCKED} state_t;

  state_t                state, state_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [1:0]            good, good_next;
  logic                  window_open, window_open_next;
  logic                  recalibrate, recalibrate_next;
  logic                  launch;
  logic                  t0_start_next, cal_start_next, track_start_next, count_start_next;
  logic                  locked_next, lock_lost_next;
  logic                  correct_next;

  // clock_lost comes from the ckr domain
  logic [2:0] lost_sync;
  logic       lost_event;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lost_sync <= 3'b000;
    else
      lost_sync <= {lost_sync[1:0], clock_lost};
  end

  assign lost_event = lost_sync[1] && !lost_sync[2];

  // end code from the tracking path, taken once
  logic end_seen, end_event;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      end_seen <= 1'b0;
    else
      end_seen <= end_code;
  end

  assign end_event = end_code && !end_seen;

  // count window against 8W
  logic [COUNT_BITS-1:0] error;
  logic                  window_good, window_bad;

  assign error = (count > TARGET) ? count - TARGET : TARGET - count;
  assign window_good = (error <= COUNT_BITS'(1));
  assign window_bad = (error > COUNT_BITS'(2));

  // A locked ring counts 8W within one, so a window off by two or more has slipped. The code is
  // then stepped by the error, one LSB a count, which undershoots because the pulled ring beats
  // slower than it runs free.
  logic window_slipped;

  assign window_slipped = (error >= COUNT_BITS'(2));

  always_comb begin
    state_next = state;
    timer_next = timer;
    good_next = good;
    window_open_next = window_open;
    recalibrate_next = recalibrate;
    t0_start_next = 1'b0;
    cal_start_next = 1'b0;
    track_start_next = 1'b0;
    count_start_next = 1'b0;
    locked_next = locked;
    lock_lost_next = 1'b0;
    correct_next = 1'b0;

    case (state)
      // bias and ring settle with the codes at their reset values
      RING_START: begin
        timer_next = timer - 1'b1;
        if (timer == TIMER_BITS'(1)) begin
          state_next = T0;
          t0_start_next = 1'b1;
        end
      end

      T0:
        if (t0_done) begin
          state_next = CALIBRATE;
          cal_start_next = 1'b1;
        end

      // a clock lost during the search spoils it, so the search runs once more
      CALIBRATE: begin
        if (lost_event)
          recalibrate_next = 1'b1;
        if (cal_done) begin
          recalibrate_next = 1'b0;
          if (recalibrate || lost_event) begin
            cal_start_next = 1'b1;
          end else if (cal_fail) begin
            state_next = FAILED;
          end else begin
            state_next = TRACK;
            track_start_next = 1'b1;
            good_next = 2'd0;
            count_start_next = 1'b1;
            window_open_next = 1'b1;
          end
        end
      end

      // the ring stays at the end code that the search left
      FAILED:
        if (lost_event && restart_enable) begin
          state_next = CALIBRATE;
          cal_start_next = 1'b1;
        end

      // Lock takes two windows of 8W +-1 while the tracking path holds sixteen pairs in the
      // zone. Once locked the windows are spaced out, because ckr stops while the gate is shut
      // and a forwarded clock that stops inside that gap is never seen by the watchdog.
      TRACK, LOCKED: begin
        if (window_open && count_done) begin
          if ((state == LOCKED) ? window_bad : (!zero_settled || !window_good))
            good_next = 2'd0;
          else if (good != 2'd2)
            good_next = good + 1'b1;
          correct_next = (state == LOCKED) ? window_bad : window_slipped;
          if (state == LOCKED) begin
            window_open_next = 1'b0;
            timer_next = TIMER_BITS'(MONITOR_GAP);
          end else begin
            count_start_next = 1'b1;
          end
        end

        if (beat)
          good_next = 2'd0;

        if (!window_open) begin
          timer_next = timer - 1'b1;
          if (timer == TIMER_BITS'(1) || state == TRACK) begin
            count_start_next = 1'b1;
            window_open_next = 1'b1;
          end
        end

        if (state == TRACK && track_locked && good_next == 2'd2 && !lost_event) begin
          state_next = LOCKED;
          locked_next = 1'b1;
        end

        // A beating ring or a slipped window returns tracking to pull-in, where the count steps
        // bring the code back. The search runs again only when the code has reached an end or
        // the clock was lost, and only when the register allows it.
        if (lost_event || end_event || state == LOCKED && good_next == 2'd0) begin
          locked_next = 1'b0;
          lock_lost_next = 1'b1;
          good_next = 2'd0;
          state_next = TRACK;
          if (restart_enable && (lost_event || end_event)) begin
            state_next = CALIBRATE;
            cal_start_next = 1'b1;
            count_start_next = 1'b0;
            window_open_next = 1'b0;
            correct_next = 1'b0;
          end
        end
      end

      default: state_next = RING_START;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START_TRACKING ? TRACK : RING_START;
      timer <= TIMER_BITS'(RING_START_CYCLES);
      good <= 2'd0;
      window_open <= 1'b0;
      recalibrate <= 1'b0;
      launch <= START_TRACKING;
      run <= 1'b0;
      t0_start <= 1'b0;
      cal_start <= 1'b0;
      track_start <= 1'b0;
      count_start <= 1'b0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
      correct <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      good <= good_next;
      window_open <= window_open_next | launch;
      recalibrate <= recalibrate_next;
      launch <= 1'b0;
      run <= 1'b1;
      t0_start <= t0_start_next;
      cal_start <= cal_start_next;
      track_start <= track_start_next | launch;
      count_start <= count_start_next | launch;
      locked <= locked_next;
      lock_lost <= lock_lost_next;
      correct <= correct_next;
    end
  end

  assign track_enable = (state == TRACK) || (state == LOCKED);
  assign correct_faster = (count > TARGET);
  assign correct_size = (error > COUNT_BITS'(63)) ? 6'd63 : 6'(error);
  assign count_window = MONITOR_WINDOW;
  assign phase = state;

endmodule
