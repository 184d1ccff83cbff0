// ==============================================================================
// hv_cmp_model.sv  Trimmed comparator model for sequencer testbenches
// ==============================================================================

`timescale 1ns/1ps

module hv_cmp_model #(
  parameter real LSB_MV     = 0.48,       // mean trim step at 27 C
  parameter real STEP_SIGMA = 0.65,       // step mismatch drawn, share of the LSB
  parameter real STEP_LEAST = 0.2,        // smallest step drawn, share of the LSB
  parameter real NOISE_MV   = 0.01,       // decision noise sigma
  parameter real SETTLE_NS  = 37300.0     // trim code to DEC: slowest 0.5 LSB step, make settle
) (
  input  logic       clk,
  input  logic [4:0] code,
  output logic       dec
);

  localparam int  MID_CODE = 16;
  localparam real KELVIN   = 273.15;
  localparam real SCALE    = 1.0e6;

  real        step_mv [1:31];             // into each code, at 27 C
  real        offset_mv = 0.0;
  real        temp_c    = 27.0;
  real        noise_mv  = 0.0;
  int         noise_state = 1;
  logic [4:0] flip_bits = '0;
  int         flips = 0;

  logic [4:0] settled;
  int         edges = 0;
  logic       flipping = 1'b0;

  // ---- Step table and threshold ---------------------------------------------

  task automatic gauss(inout int state, output real value);
    value = $dist_normal(state, 0, int'(SCALE)) / SCALE;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Steps under STEP_LEAST are drawn again because the transistor sweep is
  // monotonic, and the table is then scaled to a mean step of exactly LSB_MV.
  // Both narrow the spread, so STEP_SIGMA is drawn wider than the measured
  // 0.45 to 0.55 LSB to leave the tables at about 0.48 LSB rms.
  task automatic draw(input int seed);
    int  state = seed;
    real total = 0.0;
    real draw;
    real step;

    for (int k = 1; k < 32; k++) begin
      do begin
        gauss(state, draw);
        step = 1.0 + STEP_SIGMA * draw;
      end while (step < STEP_LEAST);
      step_mv[k] = step;
      total += step;
    end
    for (int k = 1; k < 32; k++)
      step_mv[k] = step_mv[k] * 31.0 * LSB_MV / total;
  endtask

  // Trim at a code about mid code, PTAT
  function automatic real trim_mv(int trial);
    real sum = 0.0;
    for (int k = MID_CODE + 1; k <= trial; k++)
      sum += step_mv[k];
    for (int k = trial + 1; k <= MID_CODE; k++)
      sum -= step_mv[k];
    return sum * (temp_c + KELVIN) / (27.0 + KELVIN);
  endfunction

  // Positive means a late threshold, so DEC high
  function automatic real late_mv(int trial);
    return offset_mv + trim_mv(trial);
  endfunction

  function automatic int ideal_code();
    int best = 0;
    for (int trial = 1; trial < 32; trial++)
      if (magnitude(late_mv(trial)) < magnitude(late_mv(best)))
        best = trial;
    return best;
  endfunction

  // ---- Bench set-up ---------------------------------------------------------

  task automatic configure(input real offset, input real temperature, input int table_seed,
                           input int noise_seed, input logic [4:0] flipped);
    draw(table_seed);
    offset_mv   = offset;
    temp_c      = temperature;
    noise_state = noise_seed;
    flip_bits   = flipped;
    flips       = 0;
    decide();
  endtask

  // ---- Decision -------------------------------------------------------------

  // NOISE_MV of 10 uV (0.02 LSB) makes every vote at an exact balance random.
  // The smallest step of the tables is 0.15 LSB, and a trial half that step
  // from balance still lies 3.5 sigma out, so a majority stays within one code.

  assign #(SETTLE_NS) settled = code;

  function automatic int lowest_bit(logic [4:0] value);
    for (int k = 0; k < 5; k++)
      if (value[k])
        return k;
    return -1;
  endfunction

  function automatic void decide();
    dec = ((late_mv(settled) + noise_mv) > 0.0) ^ flipping;
  endfunction

  // Clocks since the code last moved. The sequencer's flop takes its third
  // vote on the fourth rising edge after the code moves, so DEC is inverted
  // for the one clock before that edge. The bit on trial is the code's lowest
  // one.
  always @(posedge clk)
    if (edges < 1000)
      edges++;

  always @(code)
    edges = 0;

  // New noise each cycle on the falling edge, away from the sampling edge
  always @(negedge clk) begin
    gauss(noise_state, noise_mv);
    noise_mv = NOISE_MV * noise_mv;
    flipping = edges == 3 && lowest_bit(code) >= 0 && flip_bits[lowest_bit(code)];
    if (flipping)
      flips++;
    decide();
  end

  always @(settled)
    decide();

endmodule
