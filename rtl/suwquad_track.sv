module suwquad_track #(
  parameter int BLANK_CYCLES = 16,
  parameter int PULL_PAIRS = 4,
  parameter int HOLD_PAIRS = 16,
  parameter int LOCK_PAIRS = 16,
  parameter int RELEASE_PAIRS = 16,
  parameter int REVERSAL_CYCLES = 128,
  parameter logic [8:0] CODE_RESET = 9'd256,
  parameter logic [5:0] ZERO_RESET = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [8:0] preset,
  input  logic       enable,
  input  logic       bb,
  input  logic [5:0] zero,
  input  logic [3:0] half_width,
  input  logic [3:0] margin,
  output logic [8:0] code,
  output logic [5:0] offset,
  output logic       locked,
  output logic       frozen,
  output logic       end_code
);

  localparam int PAIR_BITS = 5;
  localparam int BLANK_BITS = $clog2(BLANK_CYCLES + 1);
  localparam int SINCE_BITS = $clog2(REVERSAL_CYCLES + 1);

  logic                  side, side_next;
  logic                  first, first_next;
  logic [BLANK_BITS-1:0] blank, blank_next;
  logic [PAIR_BITS-1:0]  run_count, run_count_next;
  logic                  run_up, run_up_next;
  logic [PAIR_BITS-1:0]  inside_count, inside_count_next;
  logic [SINCE_BITS-1:0] since_step, since_step_next;
  logic                  stepped, stepped_next;
  logic                  last_up, last_up_next;
  logic [8:0]            code_next;
  logic                  locked_next, frozen_next, end_code_next;
  logic [5:0]            offset_next;

  // pair classification
  logic       pair_done, agree, up, same_run;
  logic [4:0] needed;
  logic       request, reversal;

  function automatic logic [5:0] trim(input logic [5:0] center, input logic [4:0] span,
                                      input logic below);
    logic [6:0] sum;
    if (below) begin
      sum = {1'b0, center} - {2'b00, span};
      trim = sum[6] ? 6'd0 : sum[5:0];
    end else begin
      sum = {1'b0, center} + {2'b00, span};
      trim = sum[6] ? 6'd63 : sum[5:0];
    end
  endfunction

  assign pair_done = enable && side && (blank == '0);
  assign agree = (first == bb);
  assign up = bb;
  assign same_run = (run_count != '0) && (run_up == up);
  assign needed = frozen ? 5'(RELEASE_PAIRS) : locked ? 5'(HOLD_PAIRS) : 5'(PULL_PAIRS);
  assign request = pair_done && agree && (same_run ? run_count + 1'b1 : 5'd1) >= needed;

  // a quick reversal is not taken: the code holds where it is and the zone widens
  assign reversal = stepped && (last_up != up) && (since_step < SINCE_BITS'(REVERSAL_CYCLES));

  always_comb begin
    side_next = side;
    first_next = first;
    blank_next = blank;
    run_count_next = run_count;
    run_up_next = run_up;
    inside_count_next = inside_count;
    since_step_next = (since_step == SINCE_BITS'(REVERSAL_CYCLES)) ? since_step : since_step + 1'b1;
    stepped_next = stepped;
    last_up_next = last_up;
    code_next = code;
    locked_next = locked;
    frozen_next = frozen;
    end_code_next = end_code;

    if (load) begin
      code_next = preset;
      side_next = 1'b0;
      blank_next = BLANK_BITS'(BLANK_CYCLES);
      run_count_next = '0;
      inside_count_next = '0;
      stepped_next = 1'b0;
      locked_next = 1'b0;
      frozen_next = 1'b0;
      end_code_next = 1'b0;
    end else if (!enable) begin
      side_next = 1'b0;
      blank_next = BLANK_BITS'(BLANK_CYCLES);
      run_count_next = '0;
      inside_count_next = '0;
    end else begin
      side_next = !side;
      if (blank != '0)
        blank_next = blank - 1'b1;
      else if (!side)
        first_next = bb;

      // dead zone
      if (pair_done && !agree) begin
        run_count_next = '0;
        if (inside_count != PAIR_BITS'(LOCK_PAIRS))
          inside_count_next = inside_count + 1'b1;
        if (inside_count + 1'b1 >= PAIR_BITS'(LOCK_PAIRS))
          locked_next = 1'b1;
      end

      // outside the zone
      if (pair_done && agree) begin
        inside_count_next = '0;
        run_up_next = up;
        run_count_next = same_run ? run_count + 1'b1 : 5'd1;
      end

      if (request) begin
        run_count_next = '0;
        if (!frozen && reversal) begin
          frozen_next = 1'b1;
        end else if (up && code == 9'd511 || !up && code == 9'd0) begin
          end_code_next = 1'b1;
        end else begin
          code_next = up ? code + 1'b1 : code - 1'b1;
          if (up && code == 9'd510 || !up && code == 9'd1)
            end_code_next = 1'b1;
          frozen_next = 1'b0;
          stepped_next = 1'b1;
          last_up_next = up;
          since_step_next = '0;
          blank_next = BLANK_BITS'(BLANK_CYCLES);
        end
      end
    end

    if (enable && !load)
      offset_next = trim(zero, frozen_next ? {1'b0, half_width} + {1'b0, margin} : {1'b0, half_width},
                         side_next);
    else
      offset_next = zero;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      side <= 1'b0;
      first <= 1'b0;
      blank <= BLANK_BITS'(BLANK_CYCLES);
      run_count <= '0;
      run_up <= 1'b0;
      inside_count <= '0;
      since_step <= SINCE_BITS'(REVERSAL_CYCLES);
      stepped <= 1'b0;
      last_up <= 1'b0;
      code <= CODE_RESET;
      offset <= ZERO_RESET;
      locked <= 1'b0;
      frozen <= 1'b0;
      end_code <= 1'b0;
    end else begin
      side <= side_next;
      first <= first_next;
      blank <= blank_next;
      run_count <= run_count_next;
      run_up <= run_up_next;
      inside_count <= inside_count_next;
      since_step <= since_step_next;
      stepped <= stepped_next;
      last_up <= last_up_next;
      code <= code_next;
      offset <= offset_next;
      locked <= locked_next;
      frozen <= frozen_next;
      end_code <= end_code_next;
    end
  end

endmodule
