// ==============================================================================
// tb_trimseq_reset.sv  Sequencer outputs under reset with inputs held
// ==============================================================================

`timescale 1ns/1ps

// ---- One case ----------------------------------------------------------------

// Reset modes
//   0  low from time zero, declared so, so Icarus sees no falling edge
//   1  low from time zero, driven at time zero from unknown
//   2  pulsed low for 35 us from high
//   3  pulsed low for 100 ns from high
// Clock modes
//   0  running at 100 kHz
//   1  stopped low
//   2  stopped high
module tb_trimseq_reset_case #(
  parameter bit         TRIM  = 1'b0,
  parameter logic [1:0] DEC   = 2'b00,
  parameter logic [4:0] STRAP = 5'b00000,
  parameter int         CLOCK = 0,
  parameter int         RESET = 0
) ();

  localparam real HALF_PERIOD_NS = 5000.0;

  logic       clk   = CLOCK == 2;
  logic       rst_n = RESET == 0 ? 1'b0 : RESET == 1 ? 1'bx : 1'b1;
  logic [4:0] t1;
  logic [4:0] t2;
  logic       tm;
  logic [4:0] code1;
  logic [4:0] code2;
  logic       done;

  logic [5:0] unknown = '0;               // t1 t2 tm code1 code2 done

  hv_trimseq dut (
    .clk, .rst_n, .trim(TRIM), .dec1(DEC[0]), .dec2(DEC[1]),
    .strap1(STRAP), .strap2(~STRAP), .t1, .t2, .tm, .code1, .code2, .done
  );

  if (CLOCK == 0) begin : running
    always #(HALF_PERIOD_NS) clk = ~clk;
  end

  // Reset stimulus
  initial begin
    case (RESET)
      0: begin
        #60000 rst_n = 1'b1;
      end
      1: begin
        rst_n = 1'b0;
        #60000 rst_n = 1'b1;
      end
      2: begin
        #12500 rst_n = 1'b0;
        #35000 rst_n = 1'b1;
      end
      default: begin
        #20000 rst_n = 1'b0;
        #100   rst_n = 1'b1;
      end
    endcase
  end

  task automatic sample();
    unknown |= {$isunknown(t1), $isunknown(t2), $isunknown(tm),
                $isunknown(code1), $isunknown(code2), $isunknown(done)};
  endtask

  // Checks in reset, then after release, with every input still held
  initial begin
    #20050  sample();
    #1950   sample();
    #16000  sample();
    #32000  sample();
    #20000  sample();
    #20000  sample();
  end

endmodule

// ---- Every combination ---------------------------------------------------------

module tb_trimseq_reset;

  localparam logic [14:0] STRAPS = {5'b10101, 5'b10000, 5'b00000};
  localparam real         END_NS = 120000.0;

  int unknown_outputs = 0;
  int listed = 0;
  int cases = 0;

  for (genvar trim = 0; trim < 2; trim++) begin : trims
    for (genvar dec = 0; dec < 4; dec++) begin : decs
      for (genvar strap = 0; strap < 3; strap++) begin : straps
        for (genvar clock = 0; clock < 3; clock++) begin : clocks
          for (genvar reset = 0; reset < 4; reset++) begin : resets
            tb_trimseq_reset_case #(
              .TRIM(trim), .DEC(dec), .STRAP(STRAPS[5 * strap +: 5]), .CLOCK(clock), .RESET(reset)
            ) unit ();

            // A reset that is low from the first instant gives an edge-triggered
            // flop no event, so without a clock edge it keeps its unknown
            // start. Silicon resets on the level, so these cases are listed
            // apart and not counted.
            initial begin
              string level;

              #(END_NS);
              level = clock == 1 ? "low" : "high";
              cases++;
              if (unit.unknown != '0) begin
                if (reset == 0 && clock != 0) begin
                  listed++;
                  $display("listed miss: reset low from time zero with no edge, clock stopped %0s, trim %0d, dec %b, strap %b: unknown %b (t1 t2 tm code1 code2 done)",
                           level, trim, 2'(dec), STRAPS[5 * strap +: 5], unit.unknown);
                end else begin
                  unknown_outputs += $countones(unit.unknown);
                  $display("miss: reset mode %0d, clock mode %0d, trim %0d, dec %b, strap %b: unknown %b (t1 t2 tm code1 code2 done)",
                           reset, clock, trim, 2'(dec), STRAPS[5 * strap +: 5], unit.unknown);
                end
              end
            end
          end
        end
      end
    end
  end

  initial begin
    #(END_NS + 1.0);
    $display("cases = %0d", cases);
    $display("listed_misses = %0d", listed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
