// =============================================================================
// lobvane_word_phase.sv      Word phase of a 2 GHz clock
// =============================================================================

module lobvane_word_phase (
  input  logic       clk_word,
  input  logic       rst_word_n,
  input  logic       clk_fast,
  input  logic       rst_fast_n,
  output logic       strobe
);

  logic       toggle;
  logic [2:0] toggle_seen;
  logic       toggle_edge;
  logic       found;
  logic [3:0] phase;

  // The clk_word toggle is sampled once after reset. Its first change seen
  // after two flops falls one or two fast cycles after a clk_word edge, so a
  // word handed over on the strobe has at least one fast cycle of set-up and of
  // hold around the next clk_word edge.
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) toggle <= 1'b0;
    else             toggle <= ~toggle;

  always_ff @(posedge clk_fast or negedge rst_fast_n)
    if (!rst_fast_n) begin
      toggle_seen <= '0;
      toggle_edge <= 1'b0;
      found       <= 1'b0;
      phase       <= '0;
    end else begin
      toggle_seen <= {toggle_seen[1:0], toggle};
      toggle_edge <= !found && (toggle_seen[2] != toggle_seen[1]);
      if (toggle_edge) begin
        found <= 1'b1;
        phase <= 4'b0100;
      end else begin
        phase <= {phase[2:0], phase[3]};
      end
    end

  assign strobe = phase[3];

endmodule
