// =============================================================================
// lobvane_trim_cal.sv        Offset trim search of one slicer
// =============================================================================

module lobvane_trim_cal #(
  parameter bit SLICER_B = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] raw,
  input  logic        sample,
  input  logic        decide,
  input  logic [4:0]  cal_count,
  input  logic [3:0]  retry,
  output logic [6:0]  code,
  output logic        done,
  output logic        cal_fail
);

  typedef enum logic [2:0] {
    IDLE,
    LOW_END,
    HIGH_END,
    BISECT,
    FINISHED
  } phase_t;

  localparam logic [6:0] CODE_LOW  = 7'h41;   // -63
  localparam logic [6:0] CODE_HIGH = 7'h3F;   // +63

  phase_t     phase;
  logic [7:0] ones;
  logic [3:0] attempts;
  logic [6:0] low;
  logic [6:0] high;
  logic [7:0] low_ones;
  logic [7:0] high_ones;

  // ---------------------------------------------------------------------------
  // Decisions of this slicer
  // ---------------------------------------------------------------------------

  logic [7:0] decisions;
  logic [3:0] word_ones;
  logic [7:0] half;
  logic [4:0] words;

  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      decisions[bit_index] = SLICER_B ? raw[2 * bit_index] : raw[2 * bit_index + 1];
    end

    word_ones = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      word_ones = word_ones + {3'b000, decisions[bit_index]};
    end

    words = (cal_count == 5'd0) ? 5'd1 : cal_count;
    half  = {1'b0, words, 2'b00};
  end

  // ---------------------------------------------------------------------------
  // Next bisection point
  // ---------------------------------------------------------------------------

  logic       below_half;
  logic [6:0] next_low;
  logic [6:0] next_high;
  logic [7:0] next_low_ones;
  logic [7:0] next_high_ones;
  logic [6:0] middle;
  logic       take_high;

  assign below_half     = ones <= half;
  assign next_low       = below_half ? low  : code;
  assign next_high      = below_half ? code : high;
  assign next_low_ones  = below_half ? low_ones : ones;
  assign next_high_ones = below_half ? ones : high_ones;
  assign middle         = 7'(({next_low[6], next_low} + {next_high[6], next_high}) >> 1);

  // tie goes to the code with at most half ones
  assign take_high = (half - next_high_ones) <= (next_low_ones - half);

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      code      <= '0;
      ones      <= '0;
      attempts  <= '0;
      low       <= CODE_LOW;
      high      <= CODE_HIGH;
      low_ones  <= '0;
      high_ones <= '0;
      done      <= 1'b0;
      cal_fail  <= 1'b0;
    end else if (start) begin
      phase    <= LOW_END;
      code     <= CODE_LOW;
      ones     <= '0;
      attempts <= '0;
      done     <= 1'b0;
      cal_fail <= 1'b0;
    end else if (decide) begin
      ones <= '0;

      case (phase)
        LOW_END: begin
          if (!below_half) begin
            low_ones <= ones;
            code     <= CODE_HIGH;
            phase    <= HIGH_END;
          end else if (attempts >= retry) begin
            cal_fail <= 1'b1;
            done     <= 1'b1;
            phase    <= FINISHED;
          end else begin
            attempts <= attempts + 4'd1;
          end
        end

        HIGH_END: begin
          if (below_half) begin
            high_ones <= ones;
            low       <= CODE_LOW;
            high      <= CODE_HIGH;
            code      <= '0;
            phase     <= BISECT;
          end else if (attempts >= retry) begin
            cal_fail <= 1'b1;
            done     <= 1'b1;
            phase    <= FINISHED;
          end else begin
            attempts <= attempts + 4'd1;
            code     <= CODE_LOW;
            phase    <= LOW_END;
          end
        end

        BISECT: begin
          low       <= next_low;
          high      <= next_high;
          low_ones  <= next_low_ones;
          high_ones <= next_high_ones;
          if (next_high - next_low == 7'd1) begin
            code  <= take_high ? next_high : next_low;
            done  <= 1'b1;
            phase <= FINISHED;
          end else begin
            code <= middle;
          end
        end

        default: ;
      endcase
    end else if (sample && (phase == LOW_END || phase == HIGH_END || phase == BISECT)) begin
      ones <= ones + {4'b0000, word_ones};
    end
  end

endmodule
