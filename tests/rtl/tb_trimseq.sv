// ==============================================================================
// tb_trimseq.sv  Self-checking trim search against two comparator models
// ==============================================================================

`timescale 1ns/1ps

module tb_trimseq;

  localparam real PERIOD_NS    = 50000.0;  // 20 kHz tester clock (benches/session.py)
  localparam real LAUNCH_NS    = 2500.0;   // stimulus after a rising edge
  localparam int  SEARCH_EDGES = 26;       // start edge, then 5 bits of 5 clocks
  localparam int  EDGE_LIMIT   = 40;
  localparam int  FAR_CODES    = 3;        // flipped trial at least this far from the ideal code

  localparam int  RANDOM_SEARCHES = 300;
  localparam int  FLIP_SEARCHES   = 64;
  localparam int  STATE_SEARCHES  = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim = 1'b0;
  logic       dec1;
  logic       dec2;
  logic [4:0] strap1 = 5'b10000;
  logic [4:0] strap2 = 5'b10000;
  logic [4:0] t1;
  logic [4:0] t2;
  logic       tm;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       done;

  int cases = 0;
  int failures = 0;
  bit failed = 1'b0;
  int state = 17;
  int noise_seed = 5001;
  int table_seed = 9001;

  hv_trimseq dut (.*);

  hv_cmp_model cmp1 (.clk, .code(t1), .dec(dec1));
  hv_cmp_model cmp2 (.clk, .code(t2), .dec(dec2));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---- Helpers --------------------------------------------------------------

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(state)) / 4294967296.0);
  endfunction

  function automatic bit near(int code, int target);
    return code - target <= 1 && target - code <= 1;
  endfunction

  task automatic miss(input string name, input string detail);
    failed = 1'b1;
    $display("miss: %s: %s", name, detail);
  endtask

  task automatic close_case();
    cases++;
    if (failed)
      failures++;
    failed = 1'b0;
  endtask

  task automatic launch();
    @(posedge clk);
    #(LAUNCH_NS);
  endtask

  function automatic int late_at(int channel, int trial);
    return channel == 1 ? cmp1.late_mv(trial) > 0.0 : cmp2.late_mv(trial) > 0.0;
  endfunction

  function automatic int ideal(int channel);
    return channel == 1 ? cmp1.ideal_code() : cmp2.ideal_code();
  endfunction

  // Bits whose noise-free trial lies at least FAR_CODES from the ideal code
  function automatic logic [4:0] far_bits(int channel);
    logic [4:0] far = '0;
    int         kept = 0;
    int         trial;

    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = kept | (1 << bit_index);
      if (trial - ideal(channel) >= FAR_CODES || ideal(channel) - trial >= FAR_CODES)
        far[bit_index] = 1'b1;
      if (!late_at(channel, trial))
        kept = trial;
    end
    return far;
  endfunction

  function automatic logic [4:0] pick_one(logic [4:0] bits);
    int count = $countones(bits);
    int chosen;

    if (count == 0)
      return '0;
    chosen = $unsigned($random(state)) % count;
    for (int k = 0; k < 5; k++)
      if (bits[k]) begin
        if (chosen == 0)
          return 5'b1 << k;
        chosen--;
      end
    return '0;
  endfunction

  task automatic configure(input int channel, input real offset, input real temperature,
                           input logic [4:0] flipped);
    table_seed++;
    noise_seed++;
    if (channel == 1)
      cmp1.configure(offset, temperature, table_seed, noise_seed, flipped);
    else
      cmp2.configure(offset, temperature, table_seed, noise_seed, flipped);
  endtask

  // Offset range covered by the trim of the last table drawn, at 27 C
  function automatic real span_low(int channel);
    return channel == 1 ? -cmp1.trim_mv(31) : -cmp2.trim_mv(31);
  endfunction

  function automatic real span_high(int channel);
    return channel == 1 ? -cmp1.trim_mv(0) : -cmp2.trim_mv(0);
  endfunction

  // Both comparators at random offsets over their trim span, 27 C
  task automatic place_random();
    for (int channel = 1; channel <= 2; channel++) begin
      configure(channel, 0.0, 27.0, '0);
      place(channel, uniform(span_low(channel), span_high(channel)), 27.0);
    end
  endtask

  // A fresh search run for the given number of clock edges
  task automatic search_for(input int edges);
    reset_logic();
    launch();
    trim = 1'b1;
    repeat (edges)
      @(posedge clk);
    #(LAUNCH_NS);
  endtask

  task automatic reset_logic();
    launch();
    trim  = 1'b0;
    rst_n = 1'b0;
    launch();
    rst_n = 1'b1;
  endtask

  task automatic check_follow(input string name, input string when);
    if (t1 !== strap1 || t2 !== strap2 || tm !== 1'b0)
      miss(name, $sformatf("%s: t1=%b strap1=%b t2=%b strap2=%b tm=%b",
                           when, t1, strap1, t2, strap2, tm));
  endtask

  // Raises TRIM and checks one whole search, its timing and both codes
  task automatic search(input string name, input int expect_flips1 = 0,
                        input int expect_flips2 = 0);
    int edges = 0;
    int target1 = ideal(1);
    int target2 = ideal(2);
    bit good = 1'b1;
    logic [4:0] held1;
    logic [4:0] held2;

    trim = 1'b1;
    do begin
      @(posedge clk);
      #1;
      edges++;
      if (t1 !== code1 || t2 !== code2 || tm !== !done) begin
        if (good)
          miss(name, $sformatf("edge %0d: t1=%b code1=%b t2=%b code2=%b tm=%b done=%b",
                               edges, t1, code1, t2, code2, tm, done));
        good = 1'b0;
      end
    end while (done !== 1'b1 && edges < EDGE_LIMIT);

    if (done !== 1'b1) begin
      miss(name, $sformatf("no done after %0d edges", edges));
      return;
    end
    if (edges != SEARCH_EDGES && good) begin
      miss(name, $sformatf("done after %0d edges", edges));
      good = 1'b0;
    end
    if (cmp1.flips != expect_flips1 || cmp2.flips != expect_flips2) begin
      miss(name, $sformatf("votes flipped %0d and %0d, planned %0d and %0d",
                           cmp1.flips, cmp2.flips, expect_flips1, expect_flips2));
      good = 1'b0;
    end
    if (!near(code1, target1) || !near(code2, target2)) begin
      miss(name, $sformatf("code1=%0d ideal %0d (%.3f mV), code2=%0d ideal %0d (%.3f mV)",
                           code1, target1, cmp1.offset_mv, code2, target2, cmp2.offset_mv));
      good = 1'b0;
    end

    // Result held, no new search
    held1 = code1;
    held2 = code2;
    repeat (3) begin
      @(posedge clk);
      #1;
    end
    if (good && (done !== 1'b1 || tm !== 1'b0 || code1 !== held1 || code2 !== held2 ||
                 t1 !== code1 || t2 !== code2))
      miss(name, $sformatf("after done: done=%b tm=%b code1=%b code2=%b", done, tm, code1, code2));
  endtask

  // ---- Cases ----------------------------------------------------------------

  initial begin
    string name;
    real   offset;
    real   temperature;
    int    low_code;
    int    drop;
    logic [4:0] flipped1;
    logic [4:0] flipped2;

    // Reset falls after time zero, as Icarus acts only on the edge
    #(PERIOD_NS / 4.0);
    rst_n = 1'b0;

    // Random offsets over the trim range, and a 1 mV sigma spread
    for (int n = 0; n < RANDOM_SEARCHES; n++) begin
      temperature = n % 5 == 3 ? 0.0 : n % 5 == 4 ? 70.0 : 27.0;
      for (int channel = 1; channel <= 2; channel++) begin
        configure(channel, 0.0, 27.0, '0);
        if (n % 4 == 3)
          offset = $dist_normal(state, 0, 1000000) / 1.0e6;
        else
          offset = uniform(span_low(channel), span_high(channel));
        place(channel, offset, temperature);
      end
      name = $sformatf("random %0d", n);
      reset_logic();
      search(name);
      close_case();
    end

    // Exact balance at every code, and halfway between neighbours
    for (int code = 0; code < 32; code++) begin
      for (int channel = 1; channel <= 2; channel++) begin
        configure(channel, 0.0, 27.0, '0);
        place(channel, channel == 1 ? -cmp1.trim_mv(code) : -cmp2.trim_mv(code), 27.0);
      end
      reset_logic();
      search($sformatf("balance at %0d", code));
      close_case();
    end
    for (low_code = 0; low_code < 31; low_code++) begin
      for (int channel = 1; channel <= 2; channel++) begin
        configure(channel, 0.0, 27.0, '0);
        if (channel == 1)
          offset = -(cmp1.trim_mv(low_code) + cmp1.trim_mv(low_code + 1)) / 2.0;
        else
          offset = -(cmp2.trim_mv(low_code) + cmp2.trim_mv(low_code + 1)) / 2.0;
        place(channel, offset, 27.0);
      end
      reset_logic();
      search($sformatf("balance between %0d and %0d", low_code, low_code + 1));
      close_case();
    end

    // Beyond either end of the range
    for (int side = 0; side < 2; side++) begin
      for (int channel = 1; channel <= 2; channel++) begin
        configure(channel, 0.0, 27.0, '0);
        place(channel, (side + channel) % 2 ? span_low(channel) - 2.0 : span_high(channel) + 2.0, 27.0);
      end
      reset_logic();
      search(side == 0 ? "beyond codes 31 and 0" : "beyond codes 0 and 31");
      close_case();
    end

    // Third vote inverted at bits far from balance
    for (int n = 0; n < FLIP_SEARCHES; n++) begin
      for (int channel = 1; channel <= 2; channel++) begin
        do begin
          configure(channel, 0.0, 27.0, '0);
          place(channel, uniform(span_low(channel), span_high(channel)), 27.0);
        end while (far_bits(channel) == '0);
      end
      flipped1 = n % 2 ? far_bits(1) : pick_one(far_bits(1));
      flipped2 = n % 2 ? far_bits(2) : pick_one(far_bits(2));
      name = $sformatf("third vote flipped %0d, bits %b and %b", n, flipped1, flipped2);
      reset_logic();

      // Armed only now, because the model counts clocks from the last move of
      // the code and would otherwise also flip on the previous result
      cmp1.flip_bits = flipped1;
      cmp2.flip_bits = flipped2;
      search(name, $countones(flipped1), $countones(flipped2));
      cmp1.flip_bits = '0;
      cmp2.flip_bits = '0;
      close_case();
    end

    // TRIM dropped after each edge of a search, then a new search
    for (drop = 1; drop <= SEARCH_EDGES; drop++) begin
      name = $sformatf("trim dropped after edge %0d", drop);
      place_random();
      strap1 = $random(state);
      strap2 = $random(state);
      search_for(drop);
      trim = 1'b0;
      #1;
      check_follow(name, "at the drop");
      launch();
      check_follow(name, "one edge later");
      strap1 = $random(state);
      strap2 = $random(state);
      #1;
      check_follow(name, "new straps");
      launch();
      check_follow(name, "two edges later");
      search(name);
      close_case();
    end

    // TRIM low from random flop states, then a search
    for (int n = 0; n < STATE_SEARCHES; n++) begin
      name = $sformatf("trim low from state %0d", n);
      place_random();
      launch();
      trim       = 1'b0;
      strap1     = $random(state);
      strap2     = $random(state);
      dut.trial  = $random(state);
      dut.phase  = $random(state);
      dut.dec_q  = $random(state);
      dut.votes1 = $random(state);
      dut.votes2 = $random(state);
      dut.code1  = $random(state);
      dut.code2  = $random(state);
      dut.done   = $random(state);
      #1;
      check_follow(name, "forced state");
      launch();
      check_follow(name, "one edge later");
      search(name);
      close_case();
    end

    // Reset during a search, then a new search
    for (drop = 1; drop <= SEARCH_EDGES; drop++) begin
      name = $sformatf("reset after edge %0d", drop);
      place_random();
      search_for(drop);
      rst_n = 1'b0;
      #1;
      if (code1 !== '0 || code2 !== '0 || done !== 1'b0 || tm !== 1'b0 || t1 !== '0 || t2 !== '0)
        miss(name, $sformatf("in reset: code1=%b code2=%b done=%b tm=%b t1=%b t2=%b",
                             code1, code2, done, tm, t1, t2));
      launch();
      launch();
      if (code1 !== '0 || code2 !== '0 || done !== 1'b0 || tm !== 1'b0)
        miss(name, $sformatf("held in reset: code1=%b code2=%b done=%b tm=%b",
                             code1, code2, done, tm));
      rst_n = 1'b1;
      search(name);
      close_case();
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Offset and temperature on the table just drawn
  task automatic place(input int channel, input real offset, input real temperature);
    if (channel == 1) begin
      cmp1.offset_mv = offset;
      cmp1.temp_c    = temperature;
    end else begin
      cmp2.offset_mv = offset;
      cmp2.temp_c    = temperature;
    end
  endtask

endmodule
