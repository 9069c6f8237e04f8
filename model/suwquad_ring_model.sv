`timescale 1ps / 1fs

module suwquad_ring_model #(
  parameter real BAND0_GHZ = 5.0,
  parameter real BAND_STEP = 1.19,
  parameter real DAC_SPAN = 1.29,
  parameter real LOCK_RANGE_MHZ = 55.0,
  parameter real RESPONSE_GHZ = 4.8,
  parameter real CARRY_STEP_LSB = 1.0,
  parameter real PULSE_WIDTH_PS = 12.0,
  parameter real RESTART_PHASE_DEG = 270.0
) (
  input  logic        inj,
  input  logic        inj_fall,
  input  logic        rel,
  input  logic        run,
  input  logic        standby,
  input  logic        rst_n,
  input  logic [6:0]  band_t,
  input  logic [14:0] dac_u,
  input  logic [4:0]  dac_b,
  output logic        i_clock,
  output logic        q_clock,
  output logic        en,
  output real         phase,
  output real         phase_time,
  output real         frequency
);

  localparam int MAX_POINTS = 64;
  localparam real PI = 3.14159265358979323846;

  // tables, index 0 for pulses from the rising forwarded-clock edge
  real frequency_table [8][3];
  real carry_step_lsb, pulse_width_ps, restart_deg;
  int  points [2];
  real position_table [2][MAX_POINTS];
  real shift_table [2][MAX_POINTS];

  // last kick, for testbenches
  int   kicks;
  real  last_position, last_shift, last_kick_ps;
  logic last_fall;
  event kicked;

  event retime;

  // code decode
  int band, code;

  assign band = $countones(band_t);
  assign code = 32 * $countones(dac_u) + int'(dac_b);

  // Every major carry steps by carry_step_lsb. Each 32-code segment of binary codes is tilted
  // about its middle to pay for it, so its mean stays on the line through the table points.
  function automatic real frequency_at(int band_code, int dac_code);
    real low, middle, high, base, lsb;
    low = frequency_table[band_code][0];
    middle = frequency_table[band_code][1];
    high = frequency_table[band_code][2];
    if (dac_code <= 256) begin
      lsb = (middle - low) / 256.0;
      base = low + lsb * dac_code;
    end else begin
      lsb = (high - middle) / 255.0;
      base = middle + lsb * (dac_code - 256);
    end
    return base + (carry_step_lsb - 1.0) * lsb * (0.5 - (dac_code % 32) / 31.0);
  endfunction

  function automatic real response(int edge_index, real position_deg);
    int  count, upper, lower;
    real x, x_low, x_high;
    count = points[edge_index];
    x = position_deg - 360.0 * $floor(position_deg / 360.0);
    upper = 0;
    while (upper < count && position_table[edge_index][upper] <= x)
      upper++;
    lower = (upper == 0) ? count - 1 : upper - 1;
    x_low = position_table[edge_index][lower] - ((upper == 0) ? 360.0 : 0.0);
    if (upper == count) begin
      upper = 0;
      x_high = position_table[edge_index][0] + 360.0;
    end else begin
      x_high = position_table[edge_index][upper];
    end
    return shift_table[edge_index][lower] + (shift_table[edge_index][upper]
           - shift_table[edge_index][lower]) * (x - x_low) / (x_high - x_low);
  endfunction

  function automatic real phase_at(real time_ps);
    real cycles;
    cycles = phase + frequency * 1.0e-3 * (time_ps - phase_time);
    return cycles - $floor(cycles);
  endfunction

  task automatic advance();
    phase = phase_at($realtime);
    phase_time = $realtime;
  endtask

  // parameters
  task automatic load_response(int edge_index, string name);
    real positions[$], shifts[$];
    bit  given;
    given = suwquad_model_file::read({"response_", name, "_position_deg"}, 0, positions);
    if (!given)
      return;
    void'(suwquad_model_file::read({"response_", name, "_shift_deg"}, positions.size(), shifts));
    if (positions.size() < 4 || positions.size() > MAX_POINTS)
      $fatal(1, "ring model: %0d points in the %s response, 4 to %0d allowed", positions.size(),
             name, MAX_POINTS);
    foreach (positions[i])
      if (positions[i] < 0.0 || positions[i] >= 360.0
          || (i > 0 && positions[i] <= positions[i - 1]))
        $fatal(1, "ring model: %s response positions must rise within 0 to 360 degrees", name);
    points[edge_index] = positions.size();
    foreach (positions[i]) begin
      position_table[edge_index][i] = positions[i];
      shift_table[edge_index][i] = shifts[i];
    end
  endtask

  initial begin
    real values[$];
    real low, amplitude;

    for (int b = 0; b < 8; b++) begin
      low = BAND0_GHZ / (BAND_STEP ** b);
      frequency_table[b][0] = low;
      frequency_table[b][1] = low * (1.0 + (DAC_SPAN - 1.0) * 256.0 / 511.0);
      frequency_table[b][2] = low * DAC_SPAN;
      if (suwquad_model_file::read($sformatf("frequency_band%0d_ghz", b), 3, values))
        foreach (values[i])
          frequency_table[b][i] = values[i];
      if (!(frequency_table[b][0] > 0.0 && frequency_table[b][0] < frequency_table[b][1]
            && frequency_table[b][1] < frequency_table[b][2]))
        $fatal(1, "ring model: band %0d frequencies must be positive and rise with the code", b);
    end
    carry_step_lsb = suwquad_model_file::scalar("carry_step_lsb", CARRY_STEP_LSB);
    pulse_width_ps = suwquad_model_file::scalar("pulse_width_ps", PULSE_WIDTH_PS);

    // default response, a sine of the given lock range until a measured table is loaded
    amplitude = 180.0 * LOCK_RANGE_MHZ * 1.0e-3 / RESPONSE_GHZ;
    for (int e = 0; e < 2; e++) begin
      points[e] = 24;
      for (int i = 0; i < 24; i++) begin
        position_table[e][i] = 15.0 * i;
        shift_table[e][i] = -amplitude * $sin(4.0 * PI * i / 24.0);
      end
    end
    load_response(0, "rise");
    load_response(1, "fall");

    kicks = 0;
    restart_deg = RESTART_PHASE_DEG;
    en = 1'b0;
    phase = RESTART_PHASE_DEG / 360.0;
    phase_time = 0.0;
    frequency = 0.0;
  end

  // release latch, transparent while rel is high
  always @(posedge rel) begin
    if (run != en) begin
      advance();
      en = run;
      phase = restart_deg / 360.0;
      phase = phase - $floor(phase);
      frequency = en ? frequency_at(band, code) : 0.0;
      ->retime;
    end
  end

  always @(band_t or dac_u or dac_b) begin
    if (en) begin
      advance();
      frequency = frequency_at(band, code);
      ->retime;
    end
  end

  // injection kick at the pulse centre
  always @(posedge inj) begin
    #(pulse_width_ps / 2.0);
    if (en) begin
      advance();
      last_fall = inj_fall;
      last_position = 360.0 * phase;
      last_shift = response(inj_fall ? 1 : 0, last_position);
      phase = phase + last_shift / 360.0;
      phase = phase - $floor(phase);
      last_kick_ps = $realtime;
      kicks++;
      ->kicked;
      ->retime;
    end
  end

  // output edges at every quarter cycle, rescheduled whenever the phase or frequency moves
  real quarter_position;
  int  quarter;

  always begin
    if (!en || frequency <= 0.0) begin
      quarter = int'($floor(4.0 * phase + 1.0e-4)) % 4;
      i_clock = (quarter < 2);
      q_clock = (quarter == 1 || quarter == 2);
      @(retime);
    end else begin
      quarter_position = 4.0 * phase_at($realtime);
      quarter = int'($floor(quarter_position + 1.0e-4));
      i_clock = (quarter % 4 < 2);
      q_clock = (quarter % 4 == 1 || quarter % 4 == 2);
      fork
        #((real'(quarter + 1) - quarter_position) / (4.0e-3 * frequency));
        @(retime);
      join_any
      disable fork;
    end
  end

  // input checks
  always @(band_t or dac_u or dac_b or run or standby or rst_n) begin
    if (rst_n) begin
      assert (!$isunknown({band_t, dac_u, dac_b, run, standby}))
        else $error("ring model: band, DAC, run or standby unknown after reset");
      assert (((band_t + 7'd1) & band_t) == 7'd0)
        else $error("ring model: band_t %b is not a thermometer code", band_t);
      assert (((dac_u + 15'd1) & dac_u) == 15'd0)
        else $error("ring model: dac_u %b is not a thermometer code", dac_u);
    end
  end

endmodule
