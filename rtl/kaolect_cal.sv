module kaolect_cal #(
  parameter int SETTLE_CYCLES = 40,
  parameter int BIT_CYCLES    = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reversed,
  output logic [3:0] code_a,
  output logic [3:0] code_b,
  output logic       side,
  output logic       sample_en,
  output logic       done
);

  localparam int LONGEST     = SETTLE_CYCLES > BIT_CYCLES ? SETTLE_CYCLES : BIT_CYCLES;
  localparam int COUNT_WIDTH = LONGEST > 2 ? $clog2(LONGEST) : 1;

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    HOLD
  } phase_t;

  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0]             probe;
  logic                   settled;
  logic                   bit_end;
  logic                   clock_enable;
  logic                   gated_clk;

  // clock gate
  // done is cleared by the asynchronous reset, so a new field brings the clock back
  // on its first low phase.
  always_latch begin
    if (!clk) clock_enable = !done;
  end

  assign gated_clk = clk & clock_enable;

  // sequence
  assign settled = count == COUNT_WIDTH'(SETTLE_CYCLES - 1);
  assign bit_end = count == COUNT_WIDTH'(BIT_CYCLES - 1);

  // The decision for a bit is reversed as sampled at the last edge of its
  // BIT_CYCLES cycles. The first cycle after a code or side change may still
  // show the previous decision, so only the last edge counts. Only the code bit
  // under test samples reversed, so that flop is the synchroniser, with a whole
  // clock period to resolve.
  //
  // Both codes go to mid-scale on the first clock after reset, so the rail
  // settles at the first trial code rather than at the power-on code 0, whose
  // early turn-off holds the rail about 4% low at tt.
  //
  // The sides take turns bit by bit (a3 b3 a2 b2 a1 b1 a0 b0). Each code
  // always holds its kept bits and its next trial bit, so the side that is not
  // sampled sits at the middle of its remaining range, within a code or two of
  // its result by the last bits.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= SETTLE;
      count     <= '0;
      probe     <= 4'b1000;
      code_a    <= 4'b0000;
      code_b    <= 4'b0000;
      side      <= 1'b0;
      sample_en <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (phase)
        SETTLE: begin
          code_a <= 4'b1000;
          code_b <= 4'b1000;
          if (settled) begin
            count     <= '0;
            phase     <= SEARCH;
            sample_en <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        SEARCH: begin
          if (bit_end) begin
            count <= '0;
            side  <= !side;
            if (!side) begin
              code_a <= (code_a & ~(reversed ? probe : 4'b0000)) | (probe >> 1);
            end else begin
              code_b <= (code_b & ~(reversed ? probe : 4'b0000)) | (probe >> 1);
              probe  <= probe >> 1;
              if (probe[0]) begin
                phase     <= HOLD;
                sample_en <= 1'b0;
                done      <= 1'b1;
              end
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
