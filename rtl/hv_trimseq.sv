// ==============================================================================
// hv_trimseq.sv  Comparator trim search and trim multiplexer
// ==============================================================================

`timescale 1ns/1ps

module hv_trimseq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       dec1,
  input  logic       dec2,
  input  logic [4:0] strap1,
  input  logic [4:0] strap2,
  output logic [4:0] t1,
  output logic [4:0] t2,
  output logic       tm,
  output logic [4:0] code1,
  output logic [4:0] code2,
  output logic       done
);

  logic [4:0] trial;          // bit under test, one-hot, zero when not searching
  logic [2:0] phase;
  logic [1:0] dec_q;
  logic [1:0] votes1;
  logic [1:0] votes2;
  logic       searching;
  logic       late1;
  logic       late2;

  // Trim multiplexer
  // TM and T1/T2 stay combinational on TRIM so that a flop lost with VOUT can
  // never hold the switch gates low or change the trim in the field.
  assign searching = |trial;
  assign tm        = trim & searching;
  assign t1        = trim ? code1 : strap1;
  assign t2        = trim ? code2 : strap2;

  // Majority of three decisions, high means a late threshold
  assign late1 = (votes1[1] & votes1[0]) | (dec_q[0] & (votes1[1] | votes1[0]));
  assign late2 = (votes2[1] & votes2[0]) | (dec_q[1] & (votes2[1] | votes2[0]));

  // Search, five clocks per bit: two to settle, then three samples
  // DEC comes from the comparators asynchronously, so it passes one flop
  // before it is sampled. The sample read on phase 2 is DEC two clocks after
  // the trial code changed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial  <= '0;
      phase  <= '0;
      dec_q  <= '0;
      votes1 <= '0;
      votes2 <= '0;
      code1  <= '0;
      code2  <= '0;
      done   <= 1'b0;
    end else begin
      dec_q <= {dec2, dec1};

      if (!trim) begin
        trial <= '0;
        phase <= '0;
        done  <= 1'b0;
      end else if (!searching && !done) begin
        trial <= 5'b10000;
        phase <= '0;
        code1 <= 5'b10000;
        code2 <= 5'b10000;
      end else if (searching) begin
        case (phase)
          3'd2: begin
            votes1[1] <= dec_q[0];
            votes2[1] <= dec_q[1];
            phase     <= phase + 3'd1;
          end
          3'd3: begin
            votes1[0] <= dec_q[0];
            votes2[0] <= dec_q[1];
            phase     <= phase + 3'd1;
          end
          3'd4: begin
            code1 <= (late1 ? code1 & ~trial : code1) | (trial >> 1);
            code2 <= (late2 ? code2 & ~trial : code2) | (trial >> 1);
            trial <= trial >> 1;
            phase <= '0;
            done  <= trial[0];
          end
          default: phase <= phase + 3'd1;
        endcase
      end
    end
  end

endmodule
