// ==============================================================================
// tb_trim_low.sv  Trim multiplexer from arbitrary flop states
// ==============================================================================

`timescale 1ns/1ps

module tb_trim_low;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim = 1'b0;
  logic       dec1 = 1'b0;
  logic       dec2 = 1'b0;
  logic [4:0] strap1;
  logic [4:0] strap2;
  logic [4:0] t1;
  logic [4:0] t2;
  logic       tm;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       done;

  int seed = 7;
  int cases = 0;
  int failures = 0;

  hv_trimseq dut (.*);

  // Flops are loaded with random values, as after a supply dip without reset,
  // and must never reach T1, T2 or TM while TRIM is low.
  initial begin
    void'($urandom(seed));
    for (int n = 0; n < 2000; n++) begin
      strap1 = $urandom;
      strap2 = $urandom;
      dut.trial  = $urandom;
      dut.phase  = $urandom;
      dut.dec_q  = $urandom;
      dut.votes1 = $urandom;
      dut.votes2 = $urandom;
      dut.code1  = $urandom;
      dut.code2  = $urandom;
      dut.done   = $urandom;
      dec1 = $urandom;
      dec2 = $urandom;
      #1;
      cases++;
      if (t1 !== strap1 || t2 !== strap2 || tm !== 1'b0) begin
        failures++;
        if (failures <= 5)
          $display("miss: strap1=%b t1=%b strap2=%b t2=%b tm=%b", strap1, t1, strap2, t2, tm);
      end
      clk = 1'b1;
      #1;
      clk = 1'b0;
      #1;
      cases++;
      if (t1 !== strap1 || t2 !== strap2 || tm !== 1'b0)
        failures++;
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
