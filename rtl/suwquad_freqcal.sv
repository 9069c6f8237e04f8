module suwquad_freqcal #(
  parameter int COUNT_BITS = 13,
  parameter logic [2:0] BAND_RESET = 3'd4,
  parameter logic [8:0] CODE_RESET = 9'd256
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  count_start,
  output logic [7:0]            count_window,
  output logic                  skip,
  output logic [2:0]            band,
  output logic [8:0]            code,
  output logic                  busy,
  output logic                  done,
  output logic                  cal_fail,
  output logic [COUNT_BITS-1:0] last_count
);

  localparam logic [7:0] BAND_WINDOW = 8'd16;
  localparam int BAND_BITS = 10;
  localparam int WIDE = 2 * BAND_BITS + 1;
  localparam logic [8:0] MIDDLE = 9'd256;

  typedef enum logic [2:0] {IDLE, BAND_SEARCH, BAND_ZERO, CHOOSE, DAC_SEARCH, DAC_END} state_t;

  state_t                state, state_next;
  logic [3:0]            step, step_next;
  logic [2:0]            kept, kept_next;
  logic [8:0]            base, base_next;
  logic [BAND_BITS-1:0]  fast_count, fast_count_next, slow_count, slow_count_next;
  logic                  fast_valid, fast_valid_next, slow_valid, slow_valid_next;
  logic [2:0]            band_next;
  logic [8:0]            code_next;
  logic                  count_start_next, done_next, cal_fail_next, skip_next;
  logic [7:0]            count_window_next;
  logic [COUNT_BITS-1:0] last_count_next;

  function automatic logic [7:0] window_for(input logic [3:0] bit_index);
    case (bit_index)
      4'd4: window_for = 8'd32;
      4'd3: window_for = 8'd64;
      4'd2: window_for = 8'd128;
      default: window_for = 8'd16;
    endcase
  endfunction

  // count against 8W
  logic [COUNT_BITS-1:0] target;
  logic                  slow, fast;

  assign target = COUNT_BITS'({count_window, 3'b000});
  assign slow = (count < target);
  assign fast = (count > target);

  // a band window counts under 1024 for any ring below 64 times ckl
  logic [BAND_BITS-1:0] band_count;

  assign band_count = (count > COUNT_BITS'(1023)) ? '1 : BAND_BITS'(count);

  // Nearer band middle, as a fraction of each band's own frequency, so the fast band is kept
  // when (fast - 8W) / fast <= (8W - slow) / slow, that is 2 fast slow <= 8W (fast + slow).
  logic [2*BAND_BITS-1:0] raw_product;
  logic [WIDE-1:0]        product, weighted_sum;
  logic                   keep_fast;

  assign raw_product = fast_count * slow_count;
  assign product = {raw_product, 1'b0};
  assign weighted_sum = (WIDE'(fast_count) + WIDE'(slow_count)) * (WIDE'(BAND_WINDOW) << 3);
  assign keep_fast = fast_valid && (!slow_valid || product <= weighted_sum);

  // dac trial
  logic [8:0] increment, trial;

  assign increment = 9'd1 << step;
  assign trial = base + increment;

  always_comb begin
    state_next = state;
    step_next = step;
    kept_next = kept;
    base_next = base;
    fast_count_next = fast_count;
    slow_count_next = slow_count;
    fast_valid_next = fast_valid;
    slow_valid_next = slow_valid;
    band_next = band;
    code_next = code;
    count_start_next = 1'b0;
    count_window_next = count_window;
    done_next = 1'b0;
    cal_fail_next = cal_fail;
    skip_next = skip;
    last_count_next = last_count;

    case (state)
      IDLE:
        if (start) begin
          state_next = BAND_SEARCH;
          step_next = 4'd2;
          kept_next = 3'd0;
          fast_valid_next = 1'b0;
          slow_valid_next = 1'b0;
          cal_fail_next = 1'b0;
          skip_next = 1'b1;
          band_next = 3'd4;
          code_next = MIDDLE;
          count_window_next = BAND_WINDOW;
          count_start_next = 1'b1;
        end

      // band 0 is the fastest
      BAND_SEARCH:
        if (count_done) begin
          last_count_next = count;
          if (slow) begin
            slow_count_next = band_count;
            slow_valid_next = 1'b1;
          end else begin
            kept_next = band;
            fast_count_next = band_count;
            fast_valid_next = 1'b1;
          end

          if (step != 4'd0) begin
            step_next = step - 1'b1;
            band_next = kept_next | (3'd1 << (step - 1'b1));
            count_start_next = 1'b1;
          end else if (!fast_valid_next) begin
            state_next = BAND_ZERO;
            band_next = 3'd0;
            count_start_next = 1'b1;
          end else begin
            state_next = CHOOSE;
          end
        end

      // every trial was slow, so band 0 has no count yet
      BAND_ZERO:
        if (count_done) begin
          last_count_next = count;
          state_next = CHOOSE;
          if (!slow) begin
            fast_count_next = band_count;
            fast_valid_next = 1'b1;
          end
        end

      CHOOSE: begin
        state_next = DAC_SEARCH;
        band_next = keep_fast ? kept : kept + 3'(fast_valid);
        step_next = 4'd8;
        base_next = 9'd0;
        code_next = MIDDLE;
        count_window_next = window_for(4'd8);
        count_start_next = 1'b1;
      end

      // successive approximation from bit 8 to bit 2. A count of exactly 8W says only that
      // the trial is within one count of the target, so the search then moves to the middle
      // of that interval instead of betting on a side it cannot resolve.
      DAC_SEARCH:
        if (count_done) begin
          last_count_next = count;
          if (slow)
            base_next = trial;
          else if (!fast)
            base_next = base + (increment >> 1);

          if (step != 4'd2) begin
            step_next = step - 1'b1;
            code_next = base_next + (increment >> 1);
            count_window_next = window_for(step - 1'b1);
            count_start_next = 1'b1;
          end else if (base_next == 9'd508 || base_next == 9'd0) begin
            state_next = DAC_END;
            code_next = (base_next == 9'd0) ? 9'd0 : 9'd511;
            count_window_next = 8'd128;
            count_start_next = 1'b1;
          end else begin
            state_next = IDLE;
            code_next = base_next + 9'd2;
            skip_next = 1'b0;
            done_next = 1'b1;
          end
        end

      // an end code still more than two counts off means no band reaches the target
      DAC_END:
        if (count_done) begin
          last_count_next = count;
          cal_fail_next = (code == 9'd0) ? (count > target + COUNT_BITS'(2)) : (count + COUNT_BITS'(2) < target);
          state_next = IDLE;
          skip_next = 1'b0;
          done_next = 1'b1;
        end

      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= '0;
      kept <= '0;
      base <= '0;
      fast_count <= '0;
      slow_count <= '0;
      fast_valid <= 1'b0;
      slow_valid <= 1'b0;
      band <= BAND_RESET;
      code <= CODE_RESET;
      count_start <= 1'b0;
      count_window <= 8'd16;
      done <= 1'b0;
      cal_fail <= 1'b0;
      skip <= 1'b0;
      last_count <= '0;
    end else begin
      state <= state_next;
      step <= step_next;
      kept <= kept_next;
      base <= base_next;
      fast_count <= fast_count_next;
      slow_count <= slow_count_next;
      fast_valid <= fast_valid_next;
      slow_valid <= slow_valid_next;
      band <= band_next;
      code <= code_next;
      count_start <= count_start_next;
      count_window <= count_window_next;
      done <= done_next;
      cal_fail <= cal_fail_next;
      skip <= skip_next;
      last_count <= last_count_next;
    end
  end

  assign busy = (state != IDLE);

endmodule
