module suwquad_zero #(
  parameter logic [2:0] DELAY_RESET = 3'd3,
  parameter logic DELAY_LATER = 1'b1
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic [2:0]        delay_preset,
  input  logic              sample,
  input  logic              late,
  input  logic              refollow,
  input  logic [4:0]        zero_limit,
  input  logic signed [6:0] reach_low,
  input  logic signed [6:0] reach_high,
  input  logic [3:0]        coarse_fine,
  input  logic [5:0]        coarse_blank,
  input  logic [2:0]        acquire_reversals,
  output logic signed [6:0] zero,
  output logic signed [6:0] zero_next,
  output logic [2:0]        delay,
  output logic              settled,
  output logic              following,
  output logic              pinned,
  output logic              zero_end
);

  // ends of the coarse range in time
  localparam logic [2:0] EARLIEST = DELAY_LATER ? 3'd0 : 3'd7;
  localparam logic [2:0] LATEST = DELAY_LATER ? 3'd7 : 3'd0;

  logic [1:0] shift, shift_next;
  logic       moved, moved_next;
  logic       repeated, repeated_next;
  logic       reversed, reversed_next;
  logic       last_late, last_late_next;
  logic [2:0] reversals, reversals_next;
  logic [5:0] blank, blank_next;
  logic [2:0] delay_next;
  logic       settled_next, following_next, pinned_next, zero_end_next;

  // acquisition step and target
  // Until the first reversal after a restart or a coarse step, the step doubles on the third move
  // in a row, so a far crossing is reached in a few samples. After that it only halves. Decisions
  // can lag the trim by two samples, which makes a zero at step 1 on the crossing move three times
  // in a row, so a step allowed to grow there never settled.
  logic              reversal, grow;
  logic [1:0]        shift_taken;
  logic signed [7:0] step, target, cap, high, low;

  assign reversal = moved && (late != last_late);
  assign grow = moved && !reversal && repeated && !reversed && shift != 2'd3 && !settled;
  assign shift_taken = (reversal && shift != 2'd0) ? shift - 2'd1 : grow ? shift + 2'd1 : shift;
  assign step = 8'sd1 <<< shift_taken;
  assign target = late ? 8'(zero) + step : 8'(zero) - step;
  // The fine zero runs to zero_limit pairs of trim steps or to the trim's end for the present
  // crossing, whichever comes first. With the sampler's t0 off centre the trim reaches further
  // one way than the other, and a coarse step is up to 50 trim steps at the top of the fastest
  // band, so a symmetric limit of 31 left a gap between two coarse delays that no zero reached.
  assign cap = 8'(signed'({1'b0, zero_limit, 1'b0}));
  assign high = (8'(reach_high) < cap) ? 8'(reach_high) : cap;
  assign low = (8'(reach_low) > -cap) ? 8'(reach_low) : -cap;

  always_comb begin
    shift_next = shift;
    moved_next = moved;
    repeated_next = repeated;
    reversed_next = reversed;
    last_late_next = last_late;
    reversals_next = reversals;
    blank_next = (blank == '0) ? blank : blank - 6'd1;
    delay_next = delay;
    settled_next = settled;
    following_next = following;
    pinned_next = pinned;
    zero_end_next = zero_end;
    zero_next = zero;

    if (restart) begin
      zero_next = '0;
      shift_next = 2'd2;
      moved_next = 1'b0;
      repeated_next = 1'b0;
      reversed_next = 1'b0;
      reversals_next = '0;
      blank_next = '0;
      delay_next = delay_preset;
      settled_next = 1'b0;
      following_next = 1'b0;
      pinned_next = 1'b0;
      zero_end_next = 1'b0;
    end else if (refollow) begin
      // A code step moves the locked phase by several trim steps, far more than the
      // blank lets a step of 1 follow, so the zero acquires again while settled holds.
      shift_next = 2'd2;
      moved_next = 1'b0;
      repeated_next = 1'b0;
      reversals_next = '0;
      following_next = 1'b1;
    end else if (sample && blank == '0) begin
      moved_next = 1'b1;
      last_late_next = late;
      shift_next = shift_taken;
      repeated_next = moved && !reversal && !grow;
      reversed_next = reversed || reversal;
      pinned_next = 1'b0;
      if (reversal && shift == 2'd0 && reversals < acquire_reversals)
        reversals_next = reversals + 3'd1;
      if (reversals_next >= acquire_reversals) begin
        settled_next = 1'b1;
        following_next = 1'b0;
      end

      // fine zero, held at the end of the trim for one decision, then a coarse step
      if (target > high && 8'(zero) < high) begin
        zero_next = 7'(high);
      end else if (target > high) begin
        if (delay == EARLIEST) begin
          zero_next = 7'(high);
          pinned_next = 1'b1;
          zero_end_next = 1'b1;
          following_next = 1'b0;
        end else begin
          zero_next = 7'(high) - 7'(signed'({1'b0, coarse_fine}));
          delay_next = DELAY_LATER ? delay - 3'd1 : delay + 3'd1;
        end
      end else if (target < low && 8'(zero) > low) begin
        zero_next = 7'(low);
      end else if (target < low) begin
        if (delay == LATEST) begin
          zero_next = 7'(low);
          pinned_next = 1'b1;
          zero_end_next = 1'b1;
          following_next = 1'b0;
        end else begin
          zero_next = 7'(low) + 7'(signed'({1'b0, coarse_fine}));
          delay_next = DELAY_LATER ? delay + 3'd1 : delay - 3'd1;
        end
      end else begin
        zero_next = 7'(target);
      end

      // The coarse step's worth in trim steps changes with the corner, so coarse_fine is only a
      // first guess and acquisition restarts with a step of 8 once the ring has relocked.
      if (delay_next != delay) begin
        blank_next = coarse_blank;
        shift_next = 2'd3;
        moved_next = 1'b0;
        repeated_next = 1'b0;
        reversed_next = 1'b0;
        reversals_next = '0;
        settled_next = 1'b0;
        following_next = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zero <= '0;
      shift <= 2'd2;
      moved <= 1'b0;
      repeated <= 1'b0;
      reversed <= 1'b0;
      last_late <= 1'b0;
      reversals <= '0;
      blank <= '0;
      delay <= DELAY_RESET;
      settled <= 1'b0;
      following <= 1'b0;
      pinned <= 1'b0;
      zero_end <= 1'b0;
    end else begin
      zero <= zero_next;
      shift <= shift_next;
      moved <= moved_next;
      repeated <= repeated_next;
      reversed <= reversed_next;
      last_late <= last_late_next;
      reversals <= reversals_next;
      blank <= blank_next;
      delay <= delay_next;
      settled <= settled_next;
      following <= following_next;
      pinned <= pinned_next;
      zero_end <= zero_end_next;
    end
  end

endmodule
