// =============================================================================
// lobvane_gather.sv          Four nibbles on clk_rd to one clk_word word
// =============================================================================

module lobvane_gather (
  input  logic        clk_rd,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [3:0]  nibble,
  output logic [15:0] raw
);

  logic        rst_read_n;
  logic        rst_word_n;
  logic        hand_over;
  logic [15:0] shift;
  logic [15:0] held;

  lobvane_reset_sync reset_read (.clk(clk_rd),   .rst_n, .rst_sync_n(rst_read_n));
  lobvane_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(rst_word_n));

  lobvane_word_phase word_phase (
    .clk_word, .rst_word_n, .clk_fast(clk_rd), .rst_fast_n(rst_read_n), .strobe(hand_over)
  );

  // ===========================================================================
  // Gather and hand-over
  // ===========================================================================

  always_ff @(posedge clk_rd or negedge rst_read_n)
    if (!rst_read_n) begin
      shift <= '0;
      held  <= '0;
    end else begin
      shift <= {nibble, shift[15:4]};
      if (hand_over) held <= shift;
    end

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) raw <= '0;
    else             raw <= held;

endmodule
