// ==============================================================================
// tb_cmp_model.sv  Checks of the comparator model's table and timing
// ==============================================================================

`timescale 1ns/1ps

module tb_cmp_model;

  localparam real LSB_MV    = 0.48;
  localparam real SETTLE_NS = 37300.0;  // the model's default, from make settle
  localparam int  TABLES    = 200;

  logic       clk = 1'b0;
  logic [4:0] code = 5'd16;
  logic       dec;

  int  cases = 0;
  int  failures = 0;
  real spread = 0.0;
  real least = 10.0;

  hv_cmp_model model (.clk, .code, .dec);

  always #5000 clk = ~clk;

  task automatic check(input bit good, input string detail);
    cases++;
    if (!good) begin
      failures++;
      $display("miss: %s", detail);
    end
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    real total;
    real ratio;
    real step;
    bit  monotonic;
    bit  balanced;

    // Tables: monotonic, mean step of one LSB, spread of the steps
    for (int seed = 1; seed <= TABLES; seed++) begin
      model.configure(0.0, 27.0, seed, seed, '0);
      total = 0.0;
      monotonic = 1'b1;
      for (int k = 1; k < 32; k++) begin
        step = model.trim_mv(k) - model.trim_mv(k - 1);
        total += step;
        spread += (step / LSB_MV - 1.0) ** 2;
        if (step / LSB_MV < least)
          least = step / LSB_MV;
        if (step <= 0.0)
          monotonic = 1'b0;
      end
      check(monotonic, $sformatf("table %0d not monotonic", seed));
      check(magnitude(total / 31.0 - LSB_MV) < 1.0e-9, $sformatf("table %0d mean step %.6f mV", seed, total / 31.0));

      // Exact balance at every code is its own ideal code
      balanced = 1'b1;
      for (int target = 0; target < 32; target++) begin
        model.offset_mv = -model.trim_mv(target);
        if (model.ideal_code() != target)
          balanced = 1'b0;
      end
      check(balanced, $sformatf("table %0d: a balance is not its own ideal code", seed));
    end

    // PTAT trim
    model.configure(0.0, 27.0, 3, 3, '0);
    total = model.trim_mv(31);
    model.temp_c = 70.0;
    ratio = model.trim_mv(31) / total;
    check(magnitude(ratio - (70.0 + 273.15) / (27.0 + 273.15)) < 1.0e-9,
          $sformatf("trim ratio 70 C to 27 C %.6f", ratio));

    // DEC after a code step, held for the settling time
    model.configure(0.0, 27.0, 4, 4, '0);
    @(posedge clk);
    #100;
    code = 5'd4;
    #(SETTLE_NS + 1000.0);
    check(dec === 1'b0, "early code: dec not low");
    code = 5'd28;
    #(SETTLE_NS - 1000.0);
    check(dec === 1'b0, "dec moved before the settling time");
    #2000;
    check(dec === 1'b1, "dec not high after the settling time");

    // Third vote inverted once, in the clock before the fourth rising edge
    model.configure(0.0, 27.0, 5, 5, 5'b00100);
    model.offset_mv = 3.0;
    @(posedge clk);
    #100;
    code = 5'b10100;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count >= 2)
        check(dec === (edge_count == 4 ? 1'b0 : 1'b1),
              $sformatf("edge %0d after the code step: dec %b", edge_count, dec));
    end
    check(model.flips == 1, $sformatf("%0d votes flipped, one planned", model.flips));

    spread = $sqrt(spread / (31.0 * TABLES));
    check(spread >= 0.45 && spread <= 0.55, $sformatf("step sigma %.3f LSB", spread));
    check(least > 0.1, $sformatf("least step %.3f LSB", least));
    $display("step_sigma_lsb = %.3f", spread);
    $display("step_least_lsb = %.3f", least);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
