module suwquad_watchdog #(
  parameter int LIMIT = 64
) (
  input  logic ckl,
  input  logic ckr,
  input  logic rst_n,
  output logic clock_lost
);

  localparam int SINCE_BITS = $clog2(LIMIT + 1);

  // A locked ring runs ckr at exactly the ckl rate, so ckl itself sampled on ckr would look
  // static. A ckl / 16 heartbeat is sampled instead. Its half period of 8 ckl cycles is longer
  // than a ckr period in every band and shorter than 64 ckr cycles.
  logic [3:0] beat;

  always_ff @(posedge ckl or negedge rst_n) begin
    if (!rst_n)
      beat <= '0;
    else
      beat <= beat + 1'b1;
  end

  // reset release on ckr
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // heartbeat synchroniser and edge
  logic [2:0]            sampled;
  logic                  heard;
  logic [SINCE_BITS-1:0] since;
  logic                  recovering;

  assign heard = sampled[2] ^ sampled[1];

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      sampled <= '0;
      since <= '0;
      clock_lost <= 1'b0;
      recovering <= 1'b0;
    end else begin
      sampled <= {sampled[1:0], beat[3]};

      if (heard)
        since <= '0;
      else if (since != SINCE_BITS'(LIMIT))
        since <= since + 1'b1;

      // clear only on the second heartbeat edge, so the ckl side sees the flag after a restart
      if (!clock_lost) begin
        clock_lost <= !heard && (since == SINCE_BITS'(LIMIT - 1));
        recovering <= 1'b0;
      end else if (heard) begin
        clock_lost <= !recovering;
        recovering <= !recovering;
      end
    end
  end

endmodule
