module suwquad_spacing (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       det,
  input  logic [5:0] settle,
  output logic [2:0] det_sel,
  output logic       chop,
  output logic [4:0] duty_ip,
  output logic [4:0] duty_in,
  output logic [4:0] duty_qp,
  output logic [4:0] duty_qn,
  output logic [5:0] skew,
  output logic       busy,
  output logic       done
);

  localparam logic [5:0] DUTY_MID = 6'd16;
  localparam logic [5:0] SKEW_MID = 6'd32;

  // det_sel is the mode: 0 to 3 the duty of ip, in, qp and qn, 4 and 5 the two quadratures
  logic [2:0]      mode, mode_next;
  logic            chop_next, busy_next, done_next;
  logic [3:0][4:0] duty, duty_next;
  logic [5:0]      skew_next;
  logic [5:0]      trial, trial_next, first, first_next, timer, timer_next;
  logic [2:0]      position, position_next;
  logic [7:0]      sum, sum_next;
  logic            launch;

  // a setting of 0 waits one cycle
  logic [5:0] settle_cycles;
  assign settle_cycles = (settle == 6'd0) ? 6'd1 : settle;

  // decision on the present bit, with det turned back while chopped
  logic       above;
  logic [5:0] decided;

  assign above = det ^ chop;
  assign decided = above ? trial & ~(6'd1 << position) : trial;

  // Means of the searches, rounded to the nearest code. A search ends on the last code below
  // its edge, half a step low on average, so half a step is added back. Searches that agree
  // leave the mean exactly between two codes, and such a tie goes to the even code, because
  // rounding every tie up would bias the trims by half a step.
  logic [6:0] duty_sum;
  logic [5:0] duty_half, duty_mean;
  logic [8:0] skew_sum;
  logic [6:0] skew_quarter, skew_mean;
  logic       duty_up, skew_up;

  assign duty_sum = 7'(first) + 7'(decided);
  assign duty_half = 6'(duty_sum >> 1);
  assign duty_up = duty_sum[0] | duty_half[0];
  assign duty_mean = duty_half + 6'(duty_up);
  assign skew_sum = 9'(sum) + 9'(decided) + 9'd2;
  assign skew_quarter = 7'(skew_sum >> 2);
  assign skew_up = skew_sum[1] & (skew_sum[0] | skew_quarter[0]);
  assign skew_mean = skew_quarter + 7'(skew_up);

  always_comb begin
    mode_next = mode;
    chop_next = chop;
    busy_next = busy;
    done_next = done;
    duty_next = duty;
    skew_next = skew;
    trial_next = trial;
    first_next = first;
    timer_next = timer;
    position_next = position;
    sum_next = sum;
    launch = 1'b0;

    if (!busy) begin
      if (start) begin
        busy_next = 1'b1;
        done_next = 1'b0;
        mode_next = 3'd0;
        chop_next = 1'b0;
        sum_next = 8'd0;
        launch = 1'b1;
      end
    end else if (timer != 6'd1) begin
      timer_next = timer - 1'b1;
    end else if (position != 3'd0) begin
      trial_next = decided | (6'd1 << (position - 1'b1));
      position_next = position - 1'b1;
      timer_next = settle_cycles;
    end else if (!mode[2]) begin
      // duty: chop low, then chop high, then the next output
      if (!chop) begin
        first_next = decided;
        chop_next = 1'b1;
      end else begin
        duty_next[mode[1:0]] = (duty_mean > 6'd31) ? 5'd31 : duty_mean[4:0];
        chop_next = 1'b0;
        mode_next = mode + 1'b1;
      end
      launch = 1'b1;
    end else begin
      // quadrature: ip xor qp, then in xor qn, each with chop low and high
      sum_next = sum + 8'(decided);
      if (!chop) begin
        chop_next = 1'b1;
        launch = 1'b1;
      end else if (mode == 3'd4) begin
        chop_next = 1'b0;
        mode_next = 3'd5;
        launch = 1'b1;
      end else begin
        skew_next = (skew_mean > 7'd63) ? 6'd63 : skew_mean[5:0];
        busy_next = 1'b0;
        done_next = 1'b1;
      end
    end

    // a search starts from its top bit
    if (launch) begin
      trial_next = mode_next[2] ? SKEW_MID : DUTY_MID;
      position_next = mode_next[2] ? 3'd5 : 3'd4;
      timer_next = settle_cycles;
    end

    // the code under search follows the trial, and the others keep their values
    if (busy_next) begin
      if (mode_next[2])
        skew_next = trial_next;
      else
        duty_next[mode_next[1:0]] = trial_next[4:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= 3'd0;
      chop <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      duty <= {4{DUTY_MID[4:0]}};
      skew <= SKEW_MID;
      trial <= DUTY_MID;
      first <= 6'd0;
      timer <= 6'd1;
      position <= 3'd0;
      sum <= 8'd0;
    end else begin
      mode <= mode_next;
      chop <= chop_next;
      busy <= busy_next;
      done <= done_next;
      duty <= duty_next;
      skew <= skew_next;
      trial <= trial_next;
      first <= first_next;
      timer <= timer_next;
      position <= position_next;
      sum <= sum_next;
    end
  end

  assign det_sel = mode;
  assign duty_ip = duty[0];
  assign duty_in = duty[1];
  assign duty_qp = duty[2];
  assign duty_qn = duty[3];

endmodule
