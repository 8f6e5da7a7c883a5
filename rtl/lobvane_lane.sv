// =============================================================================
// lobvane_lane.sv            Receive data path of one lane
// =============================================================================

module lobvane_lane #(
  parameter int LANE = 0
) (
  input  logic        bclk,
  input  logic        rst_n,
  input  logic [3:0]  q,
  input  logic        clk_rd,
  input  logic        rst_read_n,
  input  logic        realign,
  input  logic        hand_over,
  input  logic        clk_word,
  input  logic [3:0]  offset,
  input  logic        word_delay,
  output logic [15:0] train_word,
  output logic [15:0] word,
  output logic        frame_seen,
  output logic        end_seen,
  output logic        go_seen,
  output logic        stop_seen,
  output logic        slip
);

  import lobvane_pkg::*;

  logic [3:0]  nibble;
  logic [15:0] raw;
  logic [15:0] previous;

  lobvane_elastic elastic (
    .bclk, .rst_n, .q, .clk_rd, .rst_read_n, .realign, .nibble, .slip
  );

  lobvane_gather gather (
    .clk_rd, .clk_word, .hand_over, .nibble, .offset, .raw
  );

  // The offset is held at 0 while the engine trains, so slicer A stays on
  // the odd bits of the word.
  assign train_word = raw;

  // ===========================================================================
  // Word delay
  // ===========================================================================

  always_ff @(posedge clk_word) begin
    previous <= raw;
    word     <= word_delay ? previous : raw;
  end

  // ===========================================================================
  // Markers
  // ===========================================================================

  // The markers are compared on the delivered word itself, so they line up
  // with it without a register of their own.
  assign frame_seen = word == FRAME_WORD;
  assign end_seen   = word == END_WORD;
  assign go_seen    = word == go_word(4'(LANE));
  assign stop_seen  = word == stop_word(4'(LANE));

endmodule
