// =============================================================================
// lobvane_gather.sv          Bit-aligned nibbles to one clk_word word
// =============================================================================

module lobvane_gather (
  input  logic        clk_rd,
  input  logic        clk_word,
  input  logic        hand_over,
  input  logic [3:0]  nibble,
  input  logic [3:0]  offset,
  output logic [15:0] raw
);

  logic [3:0]  previous;
  logic [7:0]  window;
  logic [3:0]  shifted;
  logic [27:0] shift;
  logic [15:0] held;

  // ===========================================================================
  // Bit offset
  // ===========================================================================

  // The offset is a clk_word register read in clk_rd. It changes only while
  // framing searches, and the search waits for the words to settle after
  // every step, so no synchroniser is used.
  assign window  = {nibble, previous};
  assign shifted = window[3'd4 - {1'b0, offset[1:0]} +: 4];

  // ===========================================================================
  // Gather and hand-over
  // ===========================================================================

  // Data registers have no reset, since a cell without one is half the count.
  always_ff @(posedge clk_rd) begin
    previous <= nibble;
    shift    <= {shifted, shift[27:4]};
    if (hand_over)
      case (offset[3:2])
        2'd0:    held <= shift[27:12];
        2'd1:    held <= shift[23:8];
        2'd2:    held <= shift[19:4];
        default: held <= shift[15:0];
      endcase
  end

  always_ff @(posedge clk_word) raw <= held;

endmodule
