module suwquad_t0 #(
  parameter logic [5:0] T0_RESET = 6'd32,
  parameter int SETTLE_CYCLES = 4,
  parameter int DECISIONS = 5,
  parameter int DITHER_BITS = 4,
  parameter int DITHER_SKIP = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       bb,
  output logic       short_inputs,
  output logic [5:0] offset,
  output logic [5:0] t0,
  output logic       busy,
  output logic       done
);

  localparam int DITHER_CYCLES = 1 << DITHER_BITS;
  localparam int SUM_BITS = 6 + DITHER_BITS + 1;

  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DITHER} state_t;

  state_t              state, state_next;
  logic [4:0]          timer, timer_next;
  logic [2:0]          step, step_next;
  logic [3:0]          ones, ones_next;
  logic [5:0]          result, result_next;
  logic [SUM_BITS-1:0] sum, sum_next;
  logic [5:0]          offset_next, t0_next;
  logic                short_next, done_next;

  // bb read at an edge is the decision taken with the offset set one edge earlier
  logic [3:0] votes;
  logic       keep;
  logic [5:0] kept, stepped;

  assign votes = ones + 4'(bb);
  assign keep = (votes > 4'(DECISIONS / 2));
  assign kept = keep ? offset : result;

  always_comb begin
    if (bb)
      stepped = (offset == 6'd63) ? offset : offset + 1'b1;
    else
      stepped = (offset == 6'd0) ? offset : offset - 1'b1;
  end

  always_comb begin
    state_next = state;
    timer_next = timer;
    step_next = step;
    ones_next = ones;
    result_next = result;
    sum_next = sum;
    offset_next = offset;
    t0_next = t0;
    short_next = short_inputs;
    done_next = 1'b0;

    case (state)
      IDLE:
        if (start) begin
          state_next = SETTLE;
          short_next = 1'b1;
          timer_next = 5'(SETTLE_CYCLES);
          step_next = 3'd5;
          result_next = 6'd0;
          offset_next = 6'd32;
        end

      // decisions taken before the shorted inputs have settled are dropped
      SETTLE: begin
        timer_next = timer - 1'b1;
        ones_next = 4'd0;
        if (timer == 5'd1) begin
          state_next = SEARCH;
          timer_next = 5'(DECISIONS);
        end
      end

      // successive approximation, one majority vote a bit
      SEARCH: begin
        timer_next = timer - 1'b1;
        ones_next = votes;
        if (timer == 5'd1) begin
          ones_next = 4'd0;
          timer_next = 5'(DECISIONS);
          result_next = kept;
          if (step != 3'd0) begin
            step_next = step - 1'b1;
            offset_next = kept | (6'd1 << (step - 1'b1));
          end else begin
            state_next = DITHER;
            offset_next = kept;
            timer_next = 5'(DITHER_CYCLES + DITHER_SKIP);
            sum_next = '0;
          end
        end
      end

      // step by one on every decision and average the codes tried after the first few
      DITHER: begin
        timer_next = timer - 1'b1;
        if (timer <= 5'(DITHER_CYCLES))
          sum_next = sum + SUM_BITS'(offset);
        offset_next = stepped;
        if (timer == 5'd1) begin
          state_next = IDLE;
          short_next = 1'b0;
          done_next = 1'b1;
          t0_next = 6'((sum_next + SUM_BITS'(DITHER_CYCLES / 2)) >> DITHER_BITS);
          offset_next = t0_next;
        end
      end

      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      step <= '0;
      ones <= '0;
      result <= '0;
      sum <= '0;
      offset <= T0_RESET;
      t0 <= T0_RESET;
      short_inputs <= 1'b0;
      done <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      step <= step_next;
      ones <= ones_next;
      result <= result_next;
      sum <= sum_next;
      offset <= offset_next;
      t0 <= t0_next;
      short_inputs <= short_next;
      done <= done_next;
    end
  end

  assign busy = (state != IDLE);

endmodule
