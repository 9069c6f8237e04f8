module suwquad_count #(
  parameter int COUNT_BITS = 13,
  parameter int SETTLE_CYCLES = 2
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [7:0]            window,
  input  logic [2:0]            cnt,
  output logic                  gate,
  output logic                  prst_n,
  output logic                  busy,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int RING_BITS = COUNT_BITS - 3;

  typedef enum logic [2:0] {STOP, ARM, OPEN, SETTLE, FREE} state_t;

  state_t                 state, state_next;
  logic                   measure, measure_next;
  logic [7:0]             timer, timer_next;
  logic [7:0]             length, length_next;
  logic                   gate_next, prst_n_next, done_next;
  logic [COUNT_BITS-1:0]  count_next;

  // The ring-side counter is the only logic on ckr (cnt[2]). Its bits and cnt[2:0] are read
  // only after the gate has been shut for SETTLE_CYCLES, when they are static, so the path
  // into count is a multicycle path without a synchroniser. prst_n is released only while
  // the gate is shut, so the counter's reset never ends near a ckr edge.
  logic                 ckr;
  logic [RING_BITS-1:0] edges;

  assign ckr = cnt[2];

  always_ff @(posedge ckr or negedge prst_n) begin
    if (!prst_n)
      edges <= '0;
    else
      edges <= edges + 1'b1;
  end

  // window sequence
  always_comb begin
    state_next = state;
    measure_next = measure;
    timer_next = timer;
    length_next = length;
    done_next = 1'b0;
    count_next = count;

    case (state)
      STOP: state_next = ARM;

      ARM: begin
        if (measure)
          state_next = OPEN;
        else
          state_next = FREE;
        timer_next = length;
      end

      OPEN: begin
        timer_next = timer - 1'b1;
        if (timer == 8'd1) begin
          state_next = SETTLE;
          timer_next = 8'(SETTLE_CYCLES);
        end
      end

      SETTLE: begin
        timer_next = timer - 1'b1;
        if (timer == 8'd1) begin
          state_next = FREE;
          measure_next = 1'b0;
          done_next = 1'b1;
          // the stages toggle on the rising edge of the stage before, so the prescaler
          // counts down from zero and ckr rises on the first ring edge of every eight
          count_next = {edges, 3'b000} - {{RING_BITS{1'b0}}, cnt};
        end
      end

      default: ;
    endcase

    // a start while a window is open abandons it and begins again
    if (start) begin
      state_next = STOP;
      measure_next = 1'b1;
      length_next = (window == 8'd0) ? 8'd1 : window;
      done_next = 1'b0;
      count_next = count;
    end

    // the prescaler runs free between windows, because the watchdog counts on ckr
    gate_next = (state_next == OPEN) || (state_next == FREE);
    prst_n_next = (state_next != STOP);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STOP;
      measure <= 1'b0;
      timer <= '0;
      length <= 8'd16;
      gate <= 1'b0;
      prst_n <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      state <= state_next;
      measure <= measure_next;
      timer <= timer_next;
      length <= length_next;
      gate <= gate_next;
      prst_n <= prst_n_next;
      done <= done_next;
      count <= count_next;
    end
  end

  assign busy = measure;

endmodule
